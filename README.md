# vetsample

vetsample is a microwatt track-and-hold on SKY130 for the windowed flash error ADC of a digital
buck controller. It samples a 0.2 to 0.6 V input, fed through the 20 kOhm output divider, at
10 MS/s and holds it for a 0.5 pF comparator array. Offset and gain are removed by the
controller's reference trim, so the circuit is judged on what trim cannot remove: nonlinearity,
tracking delay, settling, noise, mismatch spread and recovery from power-down.

The signal path is the two-stage cascaded source-follower track-and-hold (Kumar and Kumar,
"Optimization Techniques for Source Follower Based Track-and-Hold Circuit for High Speed
Wireless Communication", section 3.5). The first stage holds while the second tracks, so the
second stage always sees a constant input and settles monotonically. The published circuit ran
at 1 GS/s into 10 pF. Here the bias currents are scaled to the rate, the hold capacitors are
cap_mim_m3_1 arrays sized by kT/C, and both switches are transmission gates.

```
            20 kOhm         stage 1                        stage 2                      output
  source --/\/\/-- vin --> SF1 (pfet, body=source) - TG1 -+- SF2 (nfet) - TG2 -+- SF3 (pfet, body=source) --> vout -- 0.5 pF
                               | vbp1              phi1  | C1    | vbn2  phi2  | C2      | vbp3
  iref --> bias (mirror, line filters, en) --------------+-------+-------------+---------+
  clk, en --> clocks (en gate, non-overlap latch, matched true and complement paths) --> phi1 phi1_b phi2 phi2_b
```

## Results

The figures below come from one whole `signoff run signoff/vetsample.toml` of the committed
cells at tt, ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff, 1.89 V, 105 C). Every transistor figure
is from the schematic with estimated wire loads, because no block is drawn yet, and the noise
figure is an estimate from .noise plus the kT/C of both hold capacitors. The rows on the model
have no figure yet, and the area rows wait for the layout (see signoff/pending). The linearity
and sine figures are referred to the input: their deviation is divided by the fitted gain
when that gain is below one, so they read directly against half an LSB of the input window.
The phase rows are the project's own rows on the clock generator bench.

| Row | Limit | Worst | Unit | Where | Range over corners | Status |
|---|---|---|---|---|---|---|
| power | at most 150 | 116.43 | uW | tt |  | met on the schematic |
| linearity | at most 3 | 2.1095 | mV | ff_hot | 0.78199 to 2.1095 | met on the schematic |
| settling | at most 3 | 2.5733 | mV | ss_cold | 1.9714 to 2.5733 | met on the schematic |
| noise | at most 600 | 444.39 | uV | tt temp=105 | 398.67 to 444.39 | met on the schematic |
| offset_sigma | at most 4 | 3.1539 | mV | tt, sigma of 30 samples |  | met on the schematic |
| powerup | at most 3 | 0.62382 | mV | ff_hot | 0.0026204 to 0.62382 | met on the schematic |
| saturation_margin | at least 50 | 68.006 | mV | ss_cold | 68.006 to 285.34 | met on the schematic |
| output_low | at least 0.3 | 0.48048 | V | ff_hot | 0.48048 to 1.207 | met on the schematic |
| output_high | at most 1.55 | 1.5224 | V | ss_cold | 0.76487 to 1.5224 | met on the schematic |
| function_typical | at most 3.125 | 2.4861 | mV | tt |  | met on the schematic |
| function | at most 3.125 | 2.8817 | mV | ff_hot | 2.3295 to 2.8817 | met on the schematic |
| model_agreement | at most 0.5 |  | mV |  |  | not measured |
| linearity_model | at most 3 |  | mV |  |  | not measured |
| sfdr | at least 48 |  | dB |  |  | not measured (stretch) |
| powerdown_current | at most 100 | 1.4042 | nA | ff_hot |  | met on the schematic (stretch) |
| offset | no limit | 622.68 | mV | tt | 222.64 to 964.52 | measured on the schematic (stretch) |
| gain | no limit | 0.75936 | V/V | tt | 0.71095 to 0.78792 | measured on the schematic (stretch) |
| area_bias | no limit |  | um2 |  |  | not measured (stretch) |
| area_stage1 | no limit |  | um2 |  |  | not measured (stretch) |
| area_stage2 | no limit |  | um2 |  |  | not measured (stretch) |
| area_output | no limit |  | um2 |  |  | not measured (stretch) |
| area_clocks | no limit |  | um2 |  |  | not measured (stretch) |
| phase_gap | at least 0.5 | 1.9828 | ns | ff_hot | 1.9828 to 2.283 | met on the schematic |
| phase_gap_release | at least 0.5 | 1.874 | ns | ff_hot | 1.874 to 2.1714 | met on the schematic |
| phase_skew | at most 0.1 | 0.025 | ns | ss_cold | 0.0143 to 0.025 | met on the schematic |

## Operation

The sampling instant is the falling edge of phi1, just after the rising edge of clk. While clk
is high, stage 1 holds on C1 and stage 2 tracks it onto C2. While clk is low, stage 2 holds,
the output follower presents C2 to the comparators, and stage 1 tracks the next input. The
comparators read vout 40 ns after phi2 falls. With en low both phases are held low, the bias
lines are parked at their rails and the circuit draws leakage only.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 105 C |
| vin | input | 0.2 to 0.6 V through a 20 kOhm divider |
| clk | input | 10 MHz, 50% duty, 1.8 V CMOS |
| en | input | high to operate, low for power-down |
| iref | input | 2 uA from vdd into the pin, switched off upstream while en is low |
| vout | output | held sample into 0.5 pF |

| Block | File | Contents |
|---|---|---|
| vetsample_bias | cells/vetsample_bias.spice | nfet reference diode, 1:4 mirror into an 8 uA pfet diode, three filtered and switchable lines |
| vetsample_stage1 | cells/vetsample_stage1.spice | 24 um2 pfet follower at 32 uA in its own well, transmission gate, C1 of two units |
| vetsample_stage2 | cells/vetsample_stage2.spice | weak-inversion nfet follower, 8 uA sink in four fingers, transmission gate, C2 of eight units |
| vetsample_output | cells/vetsample_output.spice | 36 um2 pfet follower at 12 uA in its own well |
| vetsample_clocks | cells/vetsample_clocks.spice | en gate, non-overlap latch, true and complement outputs through equal stage counts |
| vetsample | cells/vetsample.spice | top level with the estimated wire loads between blocks |

## Building and checking

The project needs the `signoff` command installed on this machine, together with ngspice and
the sky130A PDK under `$PDK_ROOT`. `signoff` is the sign-off of this project: its last line is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails
is listed in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | installs the Python packages of requirements.txt, then runs every bench once at the typical corner and prints its figures and rows |
| `make test` | what CI runs: the tests of the measurement script, then `signoff run` on each configuration in signoff/, then signoff/pending |
| `bash .ci/run` | installs what the checks use and runs `make test` |

While designing, one bench is run at one corner with
`signoff sim signoff/vetsample.toml BENCH --corner tt`.

| Folder | Contents |
|---|---|
| cells | one block a file, and the top level |
| benches | ngspice decks, one a row group, the clocked fixture (harness.spice) and the tracking fixture (track.spice) |
| tools | tools/sampled.py, the sample, ramp, sine, settling, offset and power-up figures |
| tests | tests of tools/sampled.py, their cases, and the planted faults |
| signoff | the configuration, the copy of the locked limits, and the pending list |
| doc | design review, design failure notes |
