vetsample supply rejection bench
.include cells/vetsample.spice
.include benches/harness.spice

* gain from 0.3 and 0.5 V, then 0.4 V with 20 mV peak on vdd, 7 periods in the 64 samples from 1.6 us
ven en_drive 0 {vdd}
vsource source 0 pwl(0 0.3 1.075u 0.3 1.076u 0.5 1.475u 0.5 1.476u 0.4)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout)
.control
set wr_singlescale
set wr_vecnames
let level = @vdd[dc]
alter @vdd[sin] = [ $&level 20m 1.09375meg 1.5u ]
tran 0.1n 8.05u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(source) v(vout)
.endc
.end
