vetsample_pd headroom bench
.include cells/vetsample_pd.spice
.include benches/pd_harness.spice

* channel p at 0.2 V and channel n at 0.6 V, swapped from 25 ns into the stage-2 hold at 1.05 us
ven en_drive 0 {vdd}
vsourcep sourcep 0 pwl(0 0.2 1.075u 0.2 1.076u 0.6)
vsourcen sourcen 0 pwl(0 0.6 1.075u 0.6 1.076u 0.2)

* shadow current sources
* each copies the drain and gate voltages of a current source of the circuit, so its vdsat is read
* under the same bias on the schematic and on an extracted netlist, whose devices are renamed.
bstage1p_drain stage1p_drain 0 v=v(xdut.xstage1p.follow)
bstage1n_drain stage1n_drain 0 v=v(xdut.xstage1n.follow)
bstage1_gate stage1_gate 0 v=v(xdut.vbp1)
xshadow_stage1p stage1p_drain stage1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xshadow_stage1n stage1n_drain stage1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
bsinkp_drain sinkp_drain 0 v=v(xdut.xstage2p.follow)
bsinkn_drain sinkn_drain 0 v=v(xdut.xstage2n.follow)
bsink_gate sink_gate 0 v=v(xdut.vbn2)
xshadow_sinkp sinkp_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xshadow_sinkn sinkn_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
bfeed_drain feed_drain 0 v=v(xdut.vcascode)
bfeed_gate feed_gate 0 v=v(xdut.xbias.pgate)
xshadow_feed feed_drain feed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bcascodep_drain cascodep_drain 0 v=v(xdut.xstage2p.limit)
bcascodep_source cascodep_source 0 v=v(xdut.xstage2p.drain)
bcascoden_drain cascoden_drain 0 v=v(xdut.xstage2n.limit)
bcascoden_source cascoden_source 0 v=v(xdut.xstage2n.drain)
bcascode_gate cascode_gate 0 v=v(xdut.vcascode)
xshadow_cascodep cascodep_drain cascode_gate cascodep_source cascodep_source sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xshadow_cascoden cascoden_drain cascode_gate cascoden_source cascoden_source sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
boutputp_drain outputp_drain 0 v=v(voutp)
boutputn_drain outputn_drain 0 v=v(voutn)
boutput_gate output_gate 0 v=v(xdut.vbp3)
xshadow_outputp outputp_drain output_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xshadow_outputn outputn_drain output_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
bmirror_drain mirror_drain 0 v=v(xdut.xbias.pgate)
bmirror_gate mirror_gate 0 v=v(iref)
xshadow_mirror mirror_drain mirror_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.save v(vdd) v(voutp) v(voutn) v(stage1p_drain) v(stage1n_drain) v(sinkp_drain) v(sinkn_drain) v(feed_drain)
.save v(cascodep_drain) v(cascodep_source) v(cascoden_drain) v(cascoden_source) v(outputp_drain) v(outputn_drain) v(mirror_drain)
.save @m.xshadow_stage1p.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_stage1n.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xshadow_sinkp.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_sinkn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xshadow_feed.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_mirror.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xshadow_cascodep.msky130_fd_pr__nfet_01v8[vdsat] @m.xshadow_cascoden.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xshadow_outputp.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_outputn.msky130_fd_pr__pfet_01v8[vdsat]
.control
* a 0.5 ns step limit keeps the two-channel runs inside the sign-off time
tran 0.5n 1.6u

* margins of every source, both channels
let stage1p = v(vdd) - v(stage1p_drain) - abs(@m.xshadow_stage1p.msky130_fd_pr__pfet_01v8[vdsat])
let stage1n = v(vdd) - v(stage1n_drain) - abs(@m.xshadow_stage1n.msky130_fd_pr__pfet_01v8[vdsat])
let sinkp = v(sinkp_drain) - abs(@m.xshadow_sinkp.msky130_fd_pr__nfet_01v8[vdsat])
let sinkn = v(sinkn_drain) - abs(@m.xshadow_sinkn.msky130_fd_pr__nfet_01v8[vdsat])
let feed = v(vdd) - v(feed_drain) - abs(@m.xshadow_feed.msky130_fd_pr__pfet_01v8[vdsat])
let cascodep = v(cascodep_drain) - v(cascodep_source) - abs(@m.xshadow_cascodep.msky130_fd_pr__nfet_01v8[vdsat])
let cascoden = v(cascoden_drain) - v(cascoden_source) - abs(@m.xshadow_cascoden.msky130_fd_pr__nfet_01v8[vdsat])
let outputp = v(vdd) - v(outputp_drain) - abs(@m.xshadow_outputp.msky130_fd_pr__pfet_01v8[vdsat])
let outputn = v(vdd) - v(outputn_drain) - abs(@m.xshadow_outputn.msky130_fd_pr__pfet_01v8[vdsat])
let mirror = v(mirror_drain) - abs(@m.xshadow_mirror.msky130_fd_pr__nfet_01v8[vdsat])

* late in each phase of the last period at each input end
let window = (time gt 0.935u and time lt 0.949u) or (time gt 0.985u and time lt 0.999u)
let window = window or (time gt 1.535u and time lt 1.549u) or (time gt 1.585u and time lt 1.599u)
let outside = 10 * (1 - window)
let stage1_margin_mv = 1e3 * min(vecmin(stage1p + outside), vecmin(stage1n + outside))
let sink_margin_mv = 1e3 * min(vecmin(sinkp + outside), vecmin(sinkn + outside))
let feed_margin_mv = 1e3 * vecmin(feed + outside)
let cascode_margin_mv = 1e3 * min(vecmin(cascodep + outside), vecmin(cascoden + outside))
let output_margin_mv = 1e3 * min(vecmin(outputp + outside), vecmin(outputn + outside))
let mirror_margin_mv = 1e3 * vecmin(mirror + outside)
let sat_margin_mv = min(min(min(stage1_margin_mv, sink_margin_mv), min(output_margin_mv, mirror_margin_mv)), min(feed_margin_mv, cascode_margin_mv))

* held outputs 40 ns into hold, each channel at each end
meas tran voutp_low find v(voutp) at=0.991u
meas tran voutn_high find v(voutn) at=0.991u
meas tran voutp_high find v(voutp) at=1.591u
meas tran voutn_low find v(voutn) at=1.591u
let vout_min_v = min(voutp_low, voutn_low)
let vout_max_v = max(voutp_high, voutn_high)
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
