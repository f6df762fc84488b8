vetsample level plan bench
* the signal blocks sit in track with static phases, so the chain is read at DC at both ends
* of the input range against the level window.

.include benches/track.spice
vsource source 0 0.2

.control
dc vsource 0.2 0.6 0.4
let hold1_low_v = v(hold1)[0]
let hold1_high_v = v(hold1)[1]
let hold2_low_v = v(hold2)[0]
let hold2_high_v = v(hold2)[1]
let vout_low_v = v(vout)[0]
let vout_high_v = v(vout)[1]
let stage1_headroom_v = v(vdd)[1] - v(hold1)[1]
let output_headroom_v = v(vdd)[1] - v(vout)[1]

* cascode level sum at the top of the range
let line_v = v(vcascode)[1]
let node_v = v(xstage2.drain)[1]
let cascode_vgs_v = line_v - node_v
let follower_vds_v = node_v - v(xstage2.follow)[1]
let feed_vsd_v = v(vdd)[1] - line_v
echo "hold1_low_v = $&hold1_low_v"
echo "hold1_high_v = $&hold1_high_v"
echo "hold2_low_v = $&hold2_low_v"
echo "hold2_high_v = $&hold2_high_v"
echo "vout_low_v = $&vout_low_v"
echo "vout_high_v = $&vout_high_v"
echo "stage1_headroom_v = $&stage1_headroom_v"
echo "output_headroom_v = $&output_headroom_v"
echo "line_v = $&line_v"
echo "node_v = $&node_v"
echo "cascode_vgs_v = $&cascode_vgs_v"
echo "follower_vds_v = $&follower_vds_v"
echo "feed_vsd_v = $&feed_vsd_v"
.endc
.end
