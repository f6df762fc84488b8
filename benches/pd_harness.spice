* vetsample_pd bench fixture

* supply and reference
vdd vdd 0 {vdd}
* the reference follows en, as the controller switches it off upstream of the pin.
giref vdd iref en_drive 0 {2u/vdd}

* clock and enable through their drivers
vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_drive clk 1k
ren en_drive en 1k

* input dividers and comparator loads, one a channel
rsourcep sourcep vinp 20k
rsourcen sourcen vinn 20k
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xdut vdd 0 vinp vinn clk en iref voutp voutn vetsample_pd
