* vetsample_pd bias generator
.subckt vetsample_bias_pd vdd vss iref en vbp1 vbn2 vbp3 vcascode

* enable inverter
xinvertp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static
xinvertn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static

* reference diode
* the diode is never switched, so iref always sees a defined load, also in power-down.
xreference iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit, 2 uA

* 1:4 mirror into the pfet diode
xmirror1 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit
xmirror2 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit
xmirror3 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit
xmirror4 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ nfet unit
xdiode1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA
xdiode2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pfet unit, 4 uA

* line switches and filters
* each line passes a switch into a gate capacitor. the pair filters the reference and diode
* noise, and its time constant (a few ns on the pfet lines, about 25 ns on vbn2, which hangs on
* the 2 uA reference) lets a line kicked by a full-scale step recover inside a sample.
* the vbp1 and vbp3 switches keep their W/L at the least width and length the rules allow.
* their channel capacitance hangs on en and en_b, and with those driven without ripple, as in the
* benches, a longer channel held the lines off the ripple on vdd.
xswitch2 iref en vbn2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ filter resistor, recovers inside a sample
xpark2 vbn2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds sinks off
xfilter2 vss vbn2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ line capacitor
* both channels' sinks kick vbn2 at a common-mode step, so the line gets a second capacitor, three
* times the first, with its gate on en. the rising en pushes its channel charge onto the line and
* brings the line near its level within about 60 ns, where the same capacitor on vss would leave the
* 2 uA reference still charging it 1 us after the release. en must stay quiet while it is high,
* because most of the line's capacitance hangs on it.
xboost vbn2 en vbn2 vss sky130_fd_pr__nfet_01v8 w=30 l=10 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ line capacitor on en, kick under 8 mV at ff_hot and fs_hot

xswitch1n pgate en vbp1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ filter resistor, recovers inside a sample
xswitch1p pgate en_b vbp1 vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ filter resistor
xpark1 vbp1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds sources off
xfilter1 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ line capacitor, twice the vbn2 one for supply rejection, three times slowed the release from power-down

xswitch3n pgate en vbp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ filter resistor, vout kicks this line less
xswitch3p pgate en_b vbp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ filter resistor
xpark3 vbp3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds source off
xfilter3 vdd vbp3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ line capacitor, twice the vbn2 one for supply rejection, three times slowed the release from power-down

* cascode line
* a long pfet diode near its zero-tc point sets the line, so the line rises with the slow pfet that
* lifts hold2 at ss_cold and sf_cold, and the cascode takes off the nfet's own Vgs.
* the line is parked at vdd, close to its level, and released down through the level diode, because
* its capacitor would take 6 us to charge from vss on the 1 uA feed.
xfeed vcascode pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit, 1 uA, sets only a level
xlevel level level vcascode vcascode sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ own well, 1.54 V at ss_cold, 1.39 V at fs_hot
xswitch4 level en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the level branch in power-down
xpark4 vcascode en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the line near its level
xfilter4 vss vcascode vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ line capacitor, 4 pF against the cascode's gate kick and the feed's ripple
.ends
