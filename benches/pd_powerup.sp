vetsample_pd power-up bench
.include cells/vetsample_pd.spice
.include benches/pd_harness.spice

* the inputs move apart while the enable is low, and the enable rises 37 ns after a clk edge.
.param release = 1.537u
ven en_drive 0 pwl(0 0 {release} 0 {release+1n} {vdd})
vsourcep sourcep 0 pwl(0 0.2 1u 0.2 1.001u 0.6)
vsourcen sourcen 0 pwl(0 0.6 1u 0.6 1.001u 0.2)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn) v(en)
.control
set wr_singlescale
set wr_vecnames
* a 0.5 ns step limit keeps the two-channel runs inside the sign-off time
tran 0.5n 2.75u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn) v(en)

* reference run, enabled from the start
alterparam release = 1p
reset
tran 0.5n 2.75u
wrdata reference.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn) v(en)
.endc
.end
