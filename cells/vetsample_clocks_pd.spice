* vetsample two-phase clock generator for both channels of vetsample_pd
.subckt vetsample_clocks_pd vdd vss clk en phi1 phi1_b phi2 phi2_b

* enable inverter
xenable_invert_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static input
xenable_invert_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static input

* late enable
* clk_gated is released a few hundred ps after clk_b_gated, so it cannot pulse
* while clk_b_gated is still rising when en comes up during clk low.
xlate_delay_n en_mid en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, release delay
xlate_delay_p en_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, release delay
xlate_invert_n en_b_late en_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static output
xlate_invert_p en_b_late en_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static output

* input gate, nor of clk and en_b
* pfets that are off in power-down with the full supply across them use l=0.25 here
* and below. at ff_hot a w=0.84 pfet leaks about 64 nA at l=0.15 and 15 pA at l=0.25.
xinput_clock_n clk_b_gated clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double width, early fall on the sampling edge
xinput_enable_n clk_b_gated en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, holds the gate low in power-down
xinput_enable_p input_stack en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double width, series pair, low leakage
xinput_clock_p clk_b_gated clk input_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double width, series pair, low leakage

* phase-2 input, nor of clk_b_gated, en_b and en_b_late
xgated_clock_n clk_gated clk_b_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load
xgated_enable_n clk_gated en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static input
xgated_late_n clk_gated en_b_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static input
xgated_late_p gated_stack1 en_b_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, rise waits for the latch, low leakage
xgated_enable_p gated_stack2 en_b gated_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, rise waits for the latch, low leakage
xgated_clock_p clk_gated clk_b_gated gated_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, rise waits for the latch

* phase-1 latch nand
xlatch1_pull_up nand1 clk_b_gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 $ two fingers, drives the larger pass gate and the phi1_b driver
xlatch1_feedback_up nand1 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load
xlatch1_feedback_down nand1 fb2 nand1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load
xlatch1_pull_down nand1_stack clk_b_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load

* phase-2 latch nand
xlatch2_pull_up nand2 clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 $ two fingers, drives the larger pass gate and the phi2_b driver
xlatch2_feedback_up nand2 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load
xlatch2_feedback_down nand2 fb1 nand2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load
xlatch2_pull_down nand2_stack clk_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load

* phase-1 feedback delay
* only the fall of delay1 sets the gap. the always-on pair in series with the
* pull-down discharges the gate capacitor at a near-constant saturation current, so the
* gap moves little over corners. two l=2.5 sections are used in place of one long
* device, whose channel transit time of about a ns the quasi-static model would miss.
xdelay1_reset delay1 nand1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, fast reset, low leakage
xdelay1_limit_top delay1 vdd chain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel current limit, sets the gap
xdelay1_limit_bottom chain1 vdd tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel current limit, sets the gap
xdelay1_pull_down tail1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load on nand1
xdelay1_capacitor vss delay1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor, sets the gap
xdelay1_invert_n fb1 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load
xdelay1_invert_p fb1 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double width, raises the trip point on the slow ramp

* phase-2 feedback delay
xdelay2_reset delay2 nand2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, fast reset, low leakage
xdelay2_limit_top delay2 vdd chain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel current limit, sets the gap
xdelay2_limit_bottom chain2 vdd tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel current limit, sets the gap
xdelay2_pull_down tail2 nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load on nand2
xdelay2_capacitor vss delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor, sets the gap
xdelay2_invert_n fb2 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, light load
xdelay2_invert_p fb2 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double width, raises the trip point on the slow ramp

* phase-1 outputs
* both outputs are two stages from nand1, after "A New Charge Pump for Reducing the
* Timing Mismatch of Current-Steering Charge Pumps" (title in translation from Korean).
* the always-on pass gate stands in for the first inverter of the complement path, so
* phi1 and phi1_b cross together.
* each output stage carries two channels' switches and about 40 fF of route and coupling.
* the finger counts were balanced on the extraction, so that each phase crosses its complement
* within about 20 ps at tt, ss_cold and ff_hot. the latch pull-ups are doubled because a slow
* nand edge left the pass-gate path 100 ps behind the inverter path at ss_cold.
xpass1_n pass1 vdd nand1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=4 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 $ four fingers, carries the gate load of the phi1 stage
xpass1_p pass1 vss nand1 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=6 ad=0.7308 as=0.9744 pd=6.78 ps=9.04 $ six fingers, carries the gate load of the phi1 stage
xinverse1_n inverse1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double width, sets the phi1_b rise against the phi1 fall
xinverse1_p inverse1 nand1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 nf=4 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 $ four fingers, sets the phi1_b fall against the phi1 rise, low leakage
xphi1_n phi1 pass1 vss vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 nf=2 ad=0.2088 as=0.4176 pd=2.02 ps=4.04 $ two narrow fingers, phi1 falls with phi1_b rising
xphi1_p phi1 pass1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.25 nf=8 ad=0.9744 as=1.218 pd=9.04 ps=11.3 $ eight fingers, two tg1 nfets and the long phase routes, low leakage
xphi1_b_n phi1_b inverse1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 $ two fingers, phi1_b falls with phi1 rising
xphi1_b_p phi1_b inverse1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=4 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 $ four fingers, two tg1 pfets and the long phase routes

* phase-2 outputs
xpass2_n pass2 vdd nand2 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=4 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 $ four fingers, carries the gate load of the phi2 stage
xpass2_p pass2 vss nand2 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=6 ad=0.7308 as=0.9744 pd=6.78 ps=9.04 $ six fingers, carries the gate load of the phi2 stage
xinverse2_n inverse2 nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double width, sets the phi2_b rise against the phi2 fall
xinverse2_p inverse2 nand2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 nf=4 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 $ four fingers, sets the phi2_b fall against the phi2 rise, low leakage
xphi2_n phi2 pass2 vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.15 nf=3 ad=0.3944 as=0.3944 pd=3.88 ps=3.88 $ three narrow fingers, phi2 falls with phi2_b rising
xphi2_p phi2 pass2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.25 nf=12 ad=1.4616 as=1.7052 pd=13.56 ps=15.82 $ twelve fingers, phi2 carries the most route and coupling, low leakage
xphi2_b_n phi2_b inverse2 vss vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 nf=2 ad=0.2204 as=0.4408 pd=2.1 ps=4.2 $ two narrow fingers, phi2_b falls with phi2 rising
xphi2_b_p phi2_b inverse2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.16 l=0.15 nf=4 ad=0.4582 as=0.6873 pd=4.32 ps=6.48 $ four narrow fingers, two tg2 pfets and the long phase routes

.ends
