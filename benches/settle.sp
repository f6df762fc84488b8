vetsample settling bench
.include cells/vetsample.spice
.include benches/harness.spice

* full-scale steps 25 ns into the stage-2 holds of the samples at 0.8 and 1.4 us
* six samples a level, so that each reference read has no step inside its own hold
ven en_drive 0 {vdd}
vsource source 0 pwl(0 0.2 0.875u 0.2 0.876u 0.6 1.475u 0.6 1.476u 0.2)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout) v(xdut.vbp1) v(xdut.vbn2) v(xdut.vbp3)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2.15u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout) v(xdut.vbp1) v(xdut.vbn2) v(xdut.vbp3)
.endc
.end
