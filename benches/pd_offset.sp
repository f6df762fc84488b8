vetsample_pd offset bench
.include cells/vetsample_pd.spice
.include benches/pd_harness.spice

ven en_drive 0 {vdd}
vsourcep sourcep 0 0.4
vsourcen sourcen 0 0.4

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn)
.control
set wr_singlescale
set wr_vecnames
* a 0.5 ns step limit keeps the two-channel runs inside the sign-off time
tran 0.5n 0.8u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn)
.endc
.end
