vetsample offset sensitivity bench
* the held output in track at 0.4 V, against a 1 mV threshold shift of every device of one group
* at a time. with the unit sigmas of the unit mismatch bench, each group's share of the offset
* sigma is its sensitivity times the unit sigma over the square root of its unit count.

.include benches/track.spice
vsource source 0 0.4

.control
op
let base = v(vout)

* sf1
alter @m.xstage1.xfollower.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
op
let sens_sf1 = (v(vout) - op1.base) / 1e-3
echo "sens_sf1 = $&sens_sf1"
alter @m.xstage1.xfollower.msky130_fd_pr__pfet_01v8[delvto] = 0

* source1
alter @m.xstage1.xsource1.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xstage1.xsource2.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xstage1.xsource3.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xstage1.xsource4.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xstage1.xsource5.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xstage1.xsource6.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xstage1.xsource7.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xstage1.xsource8.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
op
let sens_source1 = (v(vout) - op1.base) / 1e-3
echo "sens_source1 = $&sens_source1"
alter @m.xstage1.xsource1.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xstage1.xsource2.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xstage1.xsource3.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xstage1.xsource4.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xstage1.xsource5.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xstage1.xsource6.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xstage1.xsource7.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xstage1.xsource8.msky130_fd_pr__pfet_01v8[delvto] = 0

* sf2
alter @m.xstage2.xfollower.msky130_fd_pr__nfet_01v8[delvto] = 1e-3
op
let sens_sf2 = (v(vout) - op1.base) / 1e-3
echo "sens_sf2 = $&sens_sf2"
alter @m.xstage2.xfollower.msky130_fd_pr__nfet_01v8[delvto] = 0

* sink
alter @m.xstage2.xsink1.msky130_fd_pr__nfet_01v8[delvto] = 1e-3
alter @m.xstage2.xsink2.msky130_fd_pr__nfet_01v8[delvto] = 1e-3
alter @m.xstage2.xsink3.msky130_fd_pr__nfet_01v8[delvto] = 1e-3
alter @m.xstage2.xsink4.msky130_fd_pr__nfet_01v8[delvto] = 1e-3
op
let sens_sink = (v(vout) - op1.base) / 1e-3
echo "sens_sink = $&sens_sink"
alter @m.xstage2.xsink1.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xstage2.xsink2.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xstage2.xsink3.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xstage2.xsink4.msky130_fd_pr__nfet_01v8[delvto] = 0

* sf3
alter @m.xoutput.xfollower.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
op
let sens_sf3 = (v(vout) - op1.base) / 1e-3
echo "sens_sf3 = $&sens_sf3"
alter @m.xoutput.xfollower.msky130_fd_pr__pfet_01v8[delvto] = 0

* source3
alter @m.xoutput.xsource1.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xoutput.xsource2.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xoutput.xsource3.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
op
let sens_source3 = (v(vout) - op1.base) / 1e-3
echo "sens_source3 = $&sens_source3"
alter @m.xoutput.xsource1.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xoutput.xsource2.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xoutput.xsource3.msky130_fd_pr__pfet_01v8[delvto] = 0

* diode
alter @m.xbias.xdiode1.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
alter @m.xbias.xdiode2.msky130_fd_pr__pfet_01v8[delvto] = 1e-3
op
let sens_diode = (v(vout) - op1.base) / 1e-3
echo "sens_diode = $&sens_diode"
alter @m.xbias.xdiode1.msky130_fd_pr__pfet_01v8[delvto] = 0
alter @m.xbias.xdiode2.msky130_fd_pr__pfet_01v8[delvto] = 0

* reference
alter @m.xbias.xreference.msky130_fd_pr__nfet_01v8[delvto] = 1e-3
op
let sens_reference = (v(vout) - op1.base) / 1e-3
echo "sens_reference = $&sens_reference"
alter @m.xbias.xreference.msky130_fd_pr__nfet_01v8[delvto] = 0

* mirror
alter @m.xbias.xmirror1.msky130_fd_pr__nfet_01v8[delvto] = 1e-3
alter @m.xbias.xmirror2.msky130_fd_pr__nfet_01v8[delvto] = 1e-3
alter @m.xbias.xmirror3.msky130_fd_pr__nfet_01v8[delvto] = 1e-3
alter @m.xbias.xmirror4.msky130_fd_pr__nfet_01v8[delvto] = 1e-3
op
let sens_mirror = (v(vout) - op1.base) / 1e-3
echo "sens_mirror = $&sens_mirror"
alter @m.xbias.xmirror1.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xbias.xmirror2.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xbias.xmirror3.msky130_fd_pr__nfet_01v8[delvto] = 0
alter @m.xbias.xmirror4.msky130_fd_pr__nfet_01v8[delvto] = 0
.endc
.end
