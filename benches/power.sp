vetsample supply power bench
.include cells/vetsample.spice
.include benches/harness.spice

ven en_drive 0 {vdd}
vsource source 0 sin(0.4 0.2 1.09375meg 0.5u)

.save v(vdd) i(vdd)
.control
tran 0.1n 2.5u
* 20 clock periods after the bias has settled
meas tran supply_current avg i(vdd) from=0.5u to=2.5u
let supply_power_uw = -1e6 * supply_current * v(vdd)[0]
echo "supply_power_uw = $&supply_power_uw"
.endc
.end
