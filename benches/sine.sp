vetsample sine bench
.include cells/vetsample.spice
.include benches/harness.spice

* 400 mVpp, 7 periods in 64 samples at 10 MS/s
ven en_drive 0 {vdd}
vsource source 0 sin(0.4 0.2 1.09375meg 0.5u)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 6.95u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout)
.endc
.end
