vetsample offset bench
.include cells/vetsample.spice
.include benches/harness.spice

ven en_drive 0 {vdd}
vsource source 0 0.4

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 0.8u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout)
.endc
.end
