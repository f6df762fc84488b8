* vetsample track-and-hold
.subckt vetsample vdd vss vin clk en iref vout

xbias vdd vss iref en vbp1 vbn2 vbp3 vetsample_bias
xclocks vdd vss clk en phi1 phi1_b phi2 phi2_b vetsample_clocks
xstage1 vdd vss vin vbp1 phi1 phi1_b hold1 vetsample_stage1
xstage2 vdd vss hold1 vbn2 phi2 phi2_b hold2 vetsample_stage2
xoutput vdd vss hold2 vbp3 vout vetsample_output

* wire loads between blocks
cwire_vin vin vss 3f
cwire_hold1 hold1 vss 4f
cwire_hold2 hold2 vss 4f
cwire_vbp1 vbp1 vss 5f
cwire_vbn2 vbn2 vss 5f
cwire_vbp3 vbp3 vss 5f
cwire_phi1 phi1 vss 6f
cwire_phi1_b phi1_b vss 6f
cwire_phi2 phi2 vss 6f
cwire_phi2_b phi2_b vss 6f
cwire_vout vout vss 3f
.ends
