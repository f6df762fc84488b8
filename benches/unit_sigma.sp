vetsample unit mismatch bench
* one unit of each matched device group at its operating current, gate tied so that the printed
* voltage moves with its threshold. run with mismatch samples for each unit's sigma.

vdd vdd 0 {vdd}

* followers with body on source, drain on ground
isf1 vdd sf1 32u
xsf1 0 0 sf1 sf1 sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
isf3 vdd sf3 12u
xsf3 0 0 sf3 sf3 sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1
isf2 vdd sf2 8u
xsf2 sf2 sf2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* current source and diode units
isource source 0 4u
xsource source source vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
isink vdd sink 2u
xsink sink sink 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.control
op
let sf1_mv = 1e3 * v(sf1)
let sf3_mv = 1e3 * v(sf3)
let sf2_mv = 1e3 * v(sf2)
let pfet_unit_mv = 1e3 * (v(vdd) - v(source))
let nfet_unit_mv = 1e3 * v(sink)
echo "sf1_mv = $&sf1_mv"
echo "sf3_mv = $&sf3_mv"
echo "sf2_mv = $&sf2_mv"
echo "pfet_unit_mv = $&pfet_unit_mv"
echo "nfet_unit_mv = $&nfet_unit_mv"
.endc
.end
