vetsample whole circuit: 64 coherent samples of a 400 mVpp sine at 2.34375 MHz
.include header.spice
.include cells.spice
.include harness.spice

ven en_drive 0 {vdd}
vsource source 0 sin(0.4 0.2 2.34375Meg)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 6.95u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout)
.endc
.end
