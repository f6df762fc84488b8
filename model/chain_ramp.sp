vetsample whole circuit: 0.2 to 0.6 V over 64 samples, as in the ramp bench
.include header.spice
.include cells.spice
.include harness.spice

ven en_drive 0 {vdd}
vsource source 0 pwl(0 0.2 0.5u 0.2 6.8u 0.6)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 6.95u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout)
.endc
.end
