* vetsample signal blocks in track
* both switches are closed by static phases. The deck that includes this defines vsource.

vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 2u
rsource source vin 20k
vphi phi 0 {vdd}
vphi_b phi_b 0 0
cload vout 0 0.5p

xbias vdd 0 iref en vbp1 vbn2 vbp3 vcascode vetsample_bias
xstage1 vdd 0 vin vbp1 phi phi_b hold1 vetsample_stage1
xstage2 vdd 0 hold1 vbn2 vbp1 vcascode phi phi_b hold2 vetsample_stage2
xoutput vdd 0 hold2 vbp3 vout vetsample_output
