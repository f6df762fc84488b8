vetsample_pd supply power bench
.include cells/vetsample_pd.spice
.include benches/pd_harness.spice

* antiphase 400 mVpp a side
ven en_drive 0 {vdd}
vsourcep sourcep 0 sin(0.4 0.2 1.09375meg 0.5u)
vsourcen sourcen 0 sin(0.4 -0.2 1.09375meg 0.5u)

.save v(vdd) i(vdd)
.control
* a 0.5 ns step limit keeps the two-channel runs inside the sign-off time
tran 0.5n 2.5u
* 20 clock periods after the bias has settled
meas tran supply_current avg i(vdd) from=0.5u to=2.5u
let supply_power_uw = -1e6 * supply_current * v(vdd)[0]
echo "supply_power_uw = $&supply_power_uw"
.endc
.end
