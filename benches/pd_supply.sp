vetsample_pd supply rejection bench
.include cells/vetsample_pd.spice
.include benches/pd_harness.spice

* gain from 0 and +0.2 V differential, then +0.4 V with 20 mV peak on vdd, 7 periods in the
* 64 samples from 1.6 us
ven en_drive 0 {vdd}
vsourcep sourcep 0 pwl(0 0.4 1.075u 0.4 1.076u 0.5 1.475u 0.5 1.476u 0.6)
vsourcen sourcen 0 pwl(0 0.4 1.075u 0.4 1.076u 0.3 1.475u 0.3 1.476u 0.2)

.save v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn)
.control
set wr_singlescale
set wr_vecnames
let level = @vdd[dc]
alter @vdd[sin] = [ $&level 20m 1.09375meg 1.5u ]
tran 0.1n 8.05u
wrdata waves.txt v(vdd) v(xdut.phi1) v(xdut.phi2) v(sourcep) v(sourcen) v(voutp) v(voutn)
.endc
.end
