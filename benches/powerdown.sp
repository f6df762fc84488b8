vetsample power-down current bench
.include cells/vetsample.spice
.include benches/harness.spice

* clock running, enable held low
ven en_drive 0 0
vsource source 0 0.4

.save v(vdd) i(vdd) v(xdut.phi1) v(xdut.phi2)
.control
tran 0.1n 2u
meas tran supply_current avg i(vdd) from=1u to=2u
meas tran phase1_high max v(xdut.phi1) from=1u to=2u
meas tran phase2_high max v(xdut.phi2) from=1u to=2u
let supply_current_na = -1e9 * supply_current
echo "supply_current_na = $&supply_current_na"
.endc
.end
