* vetsample output follower
.subckt vetsample_output vdd vss hold2 vbp3 vout

* source, three units
* 12 uA lets vout finish its rising slew inside phi2, so little movement couples back into C2
* through the follower gate once the stage-2 switch opens.
xsource1 vout vbp3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xsource2 vout vbp3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xsource3 vout vbp3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA

* follower
* short channel keeps Vsg low at ss_cold, so vout stays under 1.55 V with the source saturated.
xfollower vss hold2 vout vout sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1 $ 36 um2 for offset

* wire loads
.ends
