vetsample_pd settling bench
.include cells/vetsample_pd.spice
.include benches/pd_harness.spice

* full-scale antiphase steps, then full-scale common-mode steps, each 25 ns into a stage-2 hold,
* six samples a level so that every reference read is undisturbed
ven en_drive 0 {vdd}
vsourcep sourcep 0 pwl(0 0.2 0.875u 0.2 0.876u 0.6 1.475u 0.6 1.476u 0.2 2.675u 0.2 2.676u 0.6 3.275u 0.6 3.276u 0.2)
vsourcen sourcen 0 pwl(0 0.6 0.875u 0.6 0.876u 0.2 1.475u 0.2 1.476u 0.6 2.075u 0.6 2.076u 0.2 2.675u 0.2 2.676u 0.6 3.275u 0.6 3.276u 0.2)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn) v(xdut.vbp1) v(xdut.vbn2) v(xdut.vbp3)
.control
set wr_singlescale
set wr_vecnames
* a 0.5 ns step limit keeps the two-channel runs inside the sign-off time
tran 0.5n 3.95u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn) v(xdut.vbp1) v(xdut.vbn2) v(xdut.vbp3)
.endc
.end
