* vetsample pseudo-differential track-and-hold
.subckt vetsample_pd vdd vss vinp vinn clk en iref voutp voutn

* one bias block and one clock generator for both channels
xbias vdd vss iref en vbp1 vbn2 vbp3 vcascode vetsample_bias
xclocks vdd vss clk en phi1 phi1_b phi2 phi2_b vetsample_clocks

* channel p
xstage1p vdd vss vinp vbp1 phi1 phi1_b hold1p vetsample_stage1
xstage2p vdd vss hold1p vbn2 vbp1 vcascode phi2 phi2_b hold2p vetsample_stage2
xoutputp vdd vss hold2p vbp3 voutp vetsample_output

* channel n
xstage1n vdd vss vinn vbp1 phi1 phi1_b hold1n vetsample_stage1
xstage2n vdd vss hold1n vbn2 vbp1 vcascode phi2 phi2_b hold2n vetsample_stage2
xoutputn vdd vss hold2n vbp3 voutn vetsample_output

.ends
