vetsample settling bench
.include cells/vetsample.spice
.include benches/harness.spice

* full-scale steps 25 ns into the stage-2 holds of the samples at 0.8 and 1.3 us
ven en_drive 0 {vdd}
vsource source 0 pwl(0 0.2 0.875u 0.2 0.876u 0.6 1.375u 0.6 1.376u 0.2)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout) v(xdut.vbp1) v(xdut.vbn2) v(xdut.vbp3)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1.95u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout) v(xdut.vbp1) v(xdut.vbn2) v(xdut.vbp3)
.endc
.end
