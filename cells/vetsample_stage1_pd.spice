* vetsample first stage, pseudo-differential version
.subckt vetsample_stage1_pd vdd vss vin vbp1 phi1 phi1_b hold1

* source, eight units
* 32 uA sets the follower's gm, which with the switch sets the tracking delay at the sampling edge.
xsource1 follow vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xsource2 follow vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xsource3 follow vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xsource4 follow vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xsource5 follow vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xsource6 follow vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xsource7 follow vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xsource8 follow vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA

* follower
* it sits in its own n-well tied to its output, so it has no body effect.
* the follower is a little shorter than in the single-ended stage, which lowers hold1 by about
* 35 mV at the top of the range at ss_cold. the sources then sit further from triode and TG1's pfet
* further from its well, so channel p at 0.6 V couples less of the supply ripple than it did,
* and the difference of the two channels carries less of it.
xfollower vss vin follow follow sky130_fd_pr__pfet_01v8 w=120 l=0.17 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ 20.4 um2 for offset, lowers the top of the level window

* track switch
* two fingers each, hold1 on the shared middle diffusion. the pfet's hold1 junction sits in the
* vdd well and couples supply ripple onto the held sample, so it is kept to half a finger pair.
xswitchn hold1 phi1 follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ helps at the low end
xswitchp hold1 phi1_b follow vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries 0.8 to 1.5 V, fast track

* hold capacitor, two units
* C1 is kept small because its charging time adds to the delay at the sampling edge, which the
* sine row sees as an error. The SF2 gate adds to it, and kT/C stays inside the noise row.
xhold1 hold1 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF unit
xhold2 hold1 vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF unit

* wire loads
.ends
