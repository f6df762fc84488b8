vetsample noise estimate bench
* both stages are held in track with static phases, so .noise sees the continuous-time chain.
* the sampled kT/C of each hold capacitor is added in quadrature, referred to the input through
* the measured gains, because ngspice has no periodic noise analysis.

.include benches/track.spice
vsource source 0 dc 0.4 ac 1

* hold capacitance probes
* spare stages with open switches and no bias give the capacitance of each hold node at this
* corner from the current of an ac source on it.
vprobe_input probe_input 0 0.4
vprobe1 probe_hold1 0 dc 1.1 ac 1
vprobe2 probe_hold2 0 dc 0.45 ac 1
xprobe_stage1 vdd 0 probe_input vdd 0 vdd probe_hold1 vetsample_stage1
xprobe_stage2 vdd 0 probe_input 0 vdd 0 0 vdd probe_hold2 vetsample_stage2
btemperature temperature 0 v=temper

.control
op
let kelvin = v(temperature) + 273.15

ac lin 1 1meg 1meg
let gain1 = mag(v(hold1))
let gain12 = mag(v(hold2))
let gain = mag(v(vout))
let c1 = abs(imag(i(vprobe1))) / (2 * pi * 1e6)
let c2 = abs(imag(i(vprobe2))) / (2 * pi * 1e6)

noise v(vout) vsource dec 20 1k 10g
setplot noise2
let chain_uv = 1e6 * onoise_total / ac1.gain
let ktc1_uv = 1e6 * sqrt(boltz * op1.kelvin / ac1.c1) / ac1.gain1
let ktc2_uv = 1e6 * sqrt(boltz * op1.kelvin / ac1.c2) / ac1.gain12
let vn_in_est_uv = sqrt(chain_uv^2 + ktc1_uv^2 + ktc2_uv^2)
let hold1_ff = 1e15 * ac1.c1
let hold2_ff = 1e15 * ac1.c2
echo "hold1_ff = $&hold1_ff"
echo "hold2_ff = $&hold2_ff"
echo "chain_uv = $&chain_uv"
echo "ktc1_uv = $&ktc1_uv"
echo "ktc2_uv = $&ktc2_uv"
echo "vn_in_est_uv = $&vn_in_est_uv"
.endc
.end
