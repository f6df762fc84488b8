vetsample output follower: a staircase on hold2 that steps as stage 2 starts to track, into 0.5 pF
.include header.spice
.include cells.spice
.include fixture.spice
.include stimulus.spice

xoutput vdd 0 hold2 vbp3 vout vetsample_output
cload vout 0 0.5p

.save v(vdd) v(phi1) v(phi2) v(hold2) v(vout)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 4.7u
wrdata waves.txt v(vdd) v(phi1) v(phi2) v(hold2) v(vout)
.endc
.end
