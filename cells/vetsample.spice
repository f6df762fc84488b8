* vetsample track-and-hold
.subckt vetsample vdd vss vin clk en iref vout

xbias vdd vss iref en vbp1 vbn2 vbp3 vcascode vetsample_bias
xclocks vdd vss clk en phi1 phi1_b phi2 phi2_b vetsample_clocks
xstage1 vdd vss vin vbp1 phi1 phi1_b hold1 vetsample_stage1
xstage2 vdd vss hold1 vbn2 vbp1 vcascode phi2 phi2_b hold2 vetsample_stage2
xoutput vdd vss hold2 vbp3 vout vetsample_output

.ends
