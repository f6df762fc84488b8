* vetsample two-phase clock generator

.subckt vetsample_clocks vdd vss clk en phi1 phi1_b phi2 phi2_b

* enable inverter
* min size, static input
xm1 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, static input
xm2 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* late enable
* The phase-2 input is released a few hundred ps after the phase-1 input, so clk_gated
* cannot pulse while clk_b_gated is still rising when en comes up during clk low.
* long channel, release delay
xm3 en_mid en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel, release delay
xm4 en_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, static output
xm5 en_b_late en_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, static output
xm6 en_b_late en_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input gate, nor of clk and en_b
* min size, single pull-down on the sampling edge
xm7 clk_b_gated clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, holds the gate low in power-down
xm8 clk_b_gated en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* double width, two in series
xm9 input_stack en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* double width, two in series
xm10 clk_b_gated clk input_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase-2 input, nor of clk_b_gated, en_b and en_b_late
* min size, edge not critical
xm11 clk_gated clk_b_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, static input
xm12 clk_gated en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, static input
xm13 clk_gated en_b_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, rising edge waits for the latch
xm14 gated_stack1 en_b_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, rising edge waits for the latch
xm15 gated_stack2 en_b gated_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, rising edge waits for the latch
xm16 clk_gated clk_b_gated gated_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase-1 latch nand
* double width, pulls nand1 up on the sampling edge
xm17 nand1 clk_b_gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, light load
xm18 nand1 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, light load
xm19 nand1 fb2 nand1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, light load
xm20 nand1_stack clk_b_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase-2 latch nand
* double width, matches the phase-1 nand
xm21 nand2 clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, light load
xm22 nand2 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, light load
xm23 nand2 fb1 nand2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, light load
xm24 nand2_stack clk_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase-1 feedback delay
* The gap is set by one slow falling edge only. A long always-on nfet in series with the
* pull-down and a gate capacitor on delay1 give it, while nand1 sees only minimum gates.
* min size, fast release of phase 2
xm25 delay1 nand1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, light load on nand1
xm26 tail1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel resistor, sets the gap
xm27a delay1 vdd chain1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel resistor, sets the gap
xm27b chain1_1 vdd tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor, sets the gap
xm28 vss delay1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* min size, light load
xm29 fb1 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, light load
xm30 fb1 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase-2 feedback delay
* min size, fast release of phase 1
xm31 delay2 nand2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, light load on nand2
xm32 tail2 nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel resistor, sets the gap
xm33a delay2 vdd chain2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel resistor, sets the gap
xm33b chain2_1 vdd tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor, sets the gap
xm34 vss delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* min size, light load
xm35 fb2 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, light load
xm36 fb2 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase-1 outputs
* Both outputs are two stages from nand1. The always-on pass gate stands in for the
* inverter of the other path, so phi1 and phi1_b cross together.
* min size, matched to the inverter delay
xm37 pass1 vdd nand1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, matched to the inverter delay
xm38 pass1 vss nand1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, drives one gate
xm39 inverse1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, drives one gate
xm40 inverse1 nand1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, tg1 nfet and wire
xm41 phi1 pass1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* double width, tg1 nfet and wire
xm42 phi1 pass1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, tg1 pfet and wire
xm43 phi1_b inverse1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* double width, tg1 pfet and wire
xm44 phi1_b inverse1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase-2 outputs
* min size, matched to the inverter delay
xm45 pass2 vdd nand2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, matched to the inverter delay
xm46 pass2 vss nand2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, drives one gate
xm47 inverse2 nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min size, drives one gate
xm48 inverse2 nand2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, tg2 nfet and wire
xm49 phi2 pass2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* double width, tg2 nfet and wire
xm50 phi2 pass2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min size, tg2 pfet and wire
xm51 phi2_b inverse2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* double width, tg2 pfet and wire
xm52 phi2_b inverse2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load estimates
cw1 en_b vss 2f
cw2 en_mid vss 1f
cw3 en_b_late vss 1f
cw4 clk_b_gated vss 2f
cw5 clk_gated vss 1f
cw6 nand1 vss 2f
cw7 nand2 vss 2f
cw8 delay1 vss 1f
cw9 delay2 vss 1f
cw10 fb1 vss 2f
cw11 fb2 vss 2f
cw12 pass1 vss 1f
cw13 pass2 vss 1f
cw14 inverse1 vss 1f
cw15 inverse2 vss 1f
cw16 phi1 vss 1f
cw17 phi1_b vss 1f
cw18 phi2 vss 1f
cw19 phi2_b vss 1f

.ends
