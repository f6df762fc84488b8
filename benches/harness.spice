* vetsample bench fixture

* supply and reference
vdd vdd 0 {vdd}
* the reference follows en, as the controller switches it off upstream of the pin.
giref vdd iref en_drive 0 {2u/vdd}

* clock and enable through their drivers
vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_drive clk 1k
ren en_drive en 1k

* input divider and comparator load
rsource source vin 20k
cload vout 0 0.5p

xdut vdd 0 vin clk en iref vout vetsample
