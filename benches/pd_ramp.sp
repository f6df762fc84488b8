vetsample_pd ramp bench
.include cells/vetsample_pd.spice
.include benches/pd_harness.spice

* -0.4 to +0.4 V differential over the 64 samples from 0.5 us, at 0.4 V common mode
ven en_drive 0 {vdd}
vsourcep sourcep 0 pwl(0 0.2 0.5u 0.2 6.8u 0.6)
vsourcen sourcen 0 pwl(0 0.6 0.5u 0.6 6.8u 0.2)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn)
.control
set wr_singlescale
set wr_vecnames
* a 0.5 ns step limit keeps the two-channel runs inside the sign-off time
tran 0.5n 6.95u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn)
.endc
.end
