vetsample headroom bench
.include cells/vetsample.spice
.include benches/harness.spice

* input at 0.2 V, then 0.6 V from 25 ns into the stage-2 hold at 1.05 us
ven en_drive 0 {vdd}
vsource source 0 pwl(0 0.2 1.075u 0.2 1.076u 0.6)

* shadow current sources
* each copies the drain and gate voltages of a current source of the circuit, so its vdsat is read
* under the same bias on the schematic and on an extracted netlist, whose devices are renamed.
bstage1_drain stage1_drain 0 v=v(xdut.xstage1.follow)
bstage1_gate stage1_gate 0 v=v(xdut.vbp1)
xshadow_stage1 stage1_drain stage1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
bsink_drain sink_drain 0 v=v(xdut.xstage2.follow)
bsink_gate sink_gate 0 v=v(xdut.vbn2)
xshadow_sink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
bfeed_drain feed_drain 0 v=v(xdut.vcascode)
bfeed_gate feed_gate 0 v=v(xdut.xbias.pgate)
xshadow_feed feed_drain feed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bcascode_drain cascode_drain 0 v=v(xdut.xstage2.limit)
bcascode_gate cascode_gate 0 v=v(xdut.vcascode)
bcascode_source cascode_source 0 v=v(xdut.xstage2.drain)
xshadow_cascode cascode_drain cascode_gate cascode_source cascode_source sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
boutput_drain output_drain 0 v=v(vout)
boutput_gate output_gate 0 v=v(xdut.vbp3)
xshadow_output output_drain output_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
bmirror_drain mirror_drain 0 v=v(xdut.xbias.pgate)
bmirror_gate mirror_gate 0 v=v(iref)
xshadow_mirror mirror_drain mirror_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.save v(vdd) v(vout) v(stage1_drain) v(sink_drain) v(feed_drain) v(cascode_drain) v(cascode_source) v(output_drain) v(mirror_drain)
.save @m.xshadow_stage1.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_sink.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xshadow_feed.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_cascode.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xshadow_output.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_mirror.msky130_fd_pr__nfet_01v8[vdsat]
.control
tran 0.1n 1.6u

* margins of every source
let stage1 = v(vdd) - v(stage1_drain) - abs(@m.xshadow_stage1.msky130_fd_pr__pfet_01v8[vdsat])
let sink = v(sink_drain) - abs(@m.xshadow_sink.msky130_fd_pr__nfet_01v8[vdsat])
let feed = v(vdd) - v(feed_drain) - abs(@m.xshadow_feed.msky130_fd_pr__pfet_01v8[vdsat])
let cascode = v(cascode_drain) - v(cascode_source) - abs(@m.xshadow_cascode.msky130_fd_pr__nfet_01v8[vdsat])
let output = v(vdd) - v(output_drain) - abs(@m.xshadow_output.msky130_fd_pr__pfet_01v8[vdsat])
let mirror = v(mirror_drain) - abs(@m.xshadow_mirror.msky130_fd_pr__nfet_01v8[vdsat])

* late in each phase of the last period at each input end
let window = (time gt 0.935u and time lt 0.949u) or (time gt 0.985u and time lt 0.999u)
let window = window or (time gt 1.535u and time lt 1.549u) or (time gt 1.585u and time lt 1.599u)
let outside = 10 * (1 - window)
let stage1_margin_mv = 1e3 * vecmin(stage1 + outside)
let sink_margin_mv = 1e3 * vecmin(sink + outside)
let feed_margin_mv = 1e3 * vecmin(feed + outside)
let cascode_margin_mv = 1e3 * vecmin(cascode + outside)
let output_margin_mv = 1e3 * vecmin(output + outside)
let mirror_margin_mv = 1e3 * vecmin(mirror + outside)
let sat_margin_mv = min(min(min(stage1_margin_mv, sink_margin_mv), min(output_margin_mv, mirror_margin_mv)), min(feed_margin_mv, cascode_margin_mv))

* held output 40 ns into hold
meas tran vout_low find v(vout) at=0.991u
meas tran vout_high find v(vout) at=1.591u
let vout_min_v = min(vout_low, vout_high)
let vout_max_v = max(vout_low, vout_high)
echo "stage1_margin_mv = $&stage1_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "feed_margin_mv = $&feed_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "output_margin_mv = $&output_margin_mv"
echo "mirror_margin_mv = $&mirror_margin_mv"
echo "sat_margin_mv = $&sat_margin_mv"
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
.endc
.end
