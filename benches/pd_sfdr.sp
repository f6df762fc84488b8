vetsample_pd spectrum bench
.include cells/vetsample_pd.spice
.include benches/pd_harness.spice

* antiphase 400 mVpp a side, 15 periods in 64 samples at 10 MS/s (2.34375 MHz)
ven en_drive 0 {vdd}
vsourcep sourcep 0 sin(0.4 0.2 2.34375meg 0.5u)
vsourcen sourcen 0 sin(0.4 -0.2 2.34375meg 0.5u)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn)
.control
set wr_singlescale
set wr_vecnames
* a 0.5 ns step limit keeps the two-channel runs inside the sign-off time
tran 0.5n 6.95u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn)
.endc
.end
