* vetsample second stage
.subckt vetsample_stage2 vdd vss hold1 vbn2 vbp1 phi2 phi2_b hold2

* follower and its sink
* wide and long, so it runs in weak inversion and its Vgs falls with temperature enough to close the level window.
xfollower drain hold1 follow vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion at 8 uA
xsink1 follow vbn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit, 2 uA
xsink2 follow vbn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit, 2 uA
xsink3 follow vbn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit, 2 uA
xsink4 follow vbn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit, 2 uA

* follower drain
* the follower draws from a node of its own, fed by current sources and held by a shunt diode, so
* supply ripple no longer reaches the floating hold1 through the drain overlap. a full-scale rising
* step takes its charge from the reservoir, and the 8 uA that the shunt spares must refill it before
* the switch opens, because what is left of the dip couples back into hold1.
xfeed1 drain vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xfeed2 drain vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xfeed3 drain vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xfeed4 drain vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xshunt vss vss drain drain sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ own well, weak inversion for gm at 8 uA
xreservoir vss drain vss vss sky130_fd_pr__nfet_01v8 w=24 l=16 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 3.3 pF, holds the dip of a full-scale step

* track switch
xswitchn follow phi2 hold2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries 0.2 to 0.75 V
xswitchp follow phi2_b hold2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, hold2 sits low

* hold capacitor, 8 units
xhold1 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF unit, kT/C
xhold2 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF unit, kT/C
xhold3 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF unit, kT/C
xhold4 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF unit, kT/C
xhold5 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF unit, kT/C
xhold6 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF unit, kT/C
xhold7 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF unit, kT/C
xhold8 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF unit, kT/C
.ends
