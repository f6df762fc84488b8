vetsample stage 2: a staircase on hold1 that steps while stage 2 holds, loaded by the output follower
.include header.spice
.include cells.spice
.include fixture.spice
.include stimulus.spice

xstage2 vdd 0 hold1 vbn2 vbp1 vcascode phi2 phi2_b hold2 vetsample_stage2
xload vdd 0 hold2 vbp3 vout vetsample_output
cload vout 0 0.5p

.save v(vdd) v(phi1) v(phi2) v(hold1) v(hold2)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 4.7u
wrdata waves.txt v(vdd) v(phi1) v(phi2) v(hold1) v(hold2)
.endc
.end
