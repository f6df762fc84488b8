vetsample stage 1: a clocked ramp, input steps, then a 400 mVpp sine at 2.34375 MHz, loaded by stage 2
.include header.spice
.include cells.spice
.include fixture.spice

* 0.19 to 0.61 V over 32 samples from 0.5 us, four steps while stage 1 tracks, then the sine from 4.101 us
* the sine source gives its amplitude before its delay, so the pwl is written 0.2 V low.
vramp ramp 0 pwl(0 -0.01 0.5u -0.01 3.7u 0.41 3.76u 0.41 3.761u 0.1 3.86u 0.1 3.861u 0.3 3.96u 0.3 3.961u 0.1
+ 4.06u 0.1 4.061u 0.4)
vsine source ramp sin(0 0.2 2.34375Meg 4.101u 0 90)
rsource source vin 20k

xstage1 vdd 0 vin vbp1 phi1 phi1_b hold1 vetsample_stage1
xload vdd 0 hold1 vbn2 vbp1 vcascode phi2 phi2_b hold2 vetsample_stage2

.save v(vdd) v(phi1) v(phi2) v(source) v(hold1)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 5.8u
wrdata waves.txt v(vdd) v(phi1) v(phi2) v(source) v(hold1)
.endc
.end
