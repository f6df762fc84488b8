* vetsample second stage
.subckt vetsample_stage2 vdd vss hold1 vbn2 vbp1 vcascode phi2 phi2_b hold2

* follower and its sink
* wide and long, so it runs in weak inversion and its Vgs falls with temperature enough to close the level window.
xfollower drain hold1 follow vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion at 8 uA
xsink1 follow vbn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit, 2 uA
xsink2 follow vbn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit, 2 uA
xsink3 follow vbn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit, 2 uA
xsink4 follow vbn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit, 2 uA

* follower drain
* the cascode carries the follower's own current and holds the drain node one Vgs under the line.
* its body is its source, in an isolated p-well, because with the body on vss its Vgs would not fit
* under 1.71 V with the node above the top of hold2 at ss_cold and sf_cold.
xcascode limit vcascode drain drain sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide for a low Vgs, weak inversion at 8 uA

* current limit
* the limiter units sit in triode at 8 uA and cap the follower's current near 12 uA during a
* full-scale rising step. that damps the approach of hold2, so vout has settled when the switch opens.
xlimit1 limit vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xlimit2 limit vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xlimit3 limit vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA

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
