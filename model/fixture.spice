* vetsample block characterisation fixture
* supply, enable, reference, clock, the bias block and the clock generator, as in the whole-circuit benches

vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
giref vdd iref en_drive 0 {2u/vdd}
vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_drive clk 1k

xbias vdd 0 iref en vbp1 vbn2 vbp3 vcascode vetsample_bias
xclocks vdd 0 clk en phi1 phi1_b phi2 phi2_b vetsample_clocks
