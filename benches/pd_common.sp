vetsample_pd common-mode bench
.include cells/vetsample_pd.spice
.include benches/pd_harness.spice

* six samples a level from 0.5 us: +0.2 V differential at 0.4 and 0.45 V common mode, then -0.2 V
* at 0.4 and 0.45 V, each step 25 ns into a stage-2 hold
ven en_drive 0 {vdd}
vsourcep sourcep 0 pwl(0 0.5 1.075u 0.5 1.076u 0.55 1.675u 0.55 1.676u 0.3 2.275u 0.3 2.276u 0.35)
vsourcen sourcen 0 pwl(0 0.3 1.075u 0.3 1.076u 0.35 1.675u 0.35 1.676u 0.5 2.275u 0.5 2.276u 0.55)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn)
.control
set wr_singlescale
set wr_vecnames
* a 0.5 ns step limit keeps the two-channel runs inside the sign-off time
tran 0.5n 2.95u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn)
.endc
.end
