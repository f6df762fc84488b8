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
cap_mim_m3_1 arrays sized by kT/C, and both switches are transmission gates. vetsample has no
logic, so it has no RTL flow. The datasheet (doc/datasheet.md) is the reference manual for
integrating it, and model/vetsample.sv is its real-number SystemVerilog model.

```
            20 kOhm         stage 1                        stage 2                      output
  source --/\/\/-- vin --> SF1 (pfet, body=source) - TG1 -+- SF2 (nfet) - TG2 -+- SF3 (pfet, body=source) --> vout -- 0.5 pF
                               | vbp1              phi1  | C1    | vbn2  phi2  | C2      | vbp3
  iref --> bias (mirror, fast line filters, en) ---------+-------+-------------+---------+
  clk, en --> clocks (en gate, non-overlap latch, matched true and complement paths) --> phi1 phi1_b phi2 phi2_b
```

## Results

The extracted and model figures come from the whole CI run of commit 0f12521 (`bash .ci/run` in
a fresh clone with an empty HOME, 1559 s on 8 cores), which ran `signoff run` on every
configuration in signoff/. All three configurations ended SIGNOFF PASS. signoff/pending holds
only the stretch row sfdr, which is unmet and gates nothing. Every bench that instantiates vetsample simulated the flat extraction of the drawn top
cell, and the noise bench and the model bench's block simulations the extractions of the blocks
alone. The levels bench, which no row uses, was not run. The schematic figures come from `signoff sim` of each bench
at each corner on the cells of commit 51b42f5, which have the same devices as this release. That
run put back the output follower's estimated loads, so the schematic carried the estimated wire
loads of stage 1, the output follower and the top level and the n-well estimates of SF1 and SF3.
Only the three small wire loads of the bias block were already gone with its drawing. The noise
figure is an estimate from .noise plus the kT/C of both hold capacitors. The linearity, sine and
model figures are referred to the input (their deviation is divided by the fitted gain when that
gain is below one), so they read directly against half an LSB of the input window.

| Row | Limit | Worst | Where | Range over corners | Schematic, worst | Status |
|---|---|---|---|---|---|---|
| power | at most 150 uW | 119.85 | tt | | 115.9 | met on the extraction |
| linearity | at most 3 mV | 2.014 | ff_hot | 0.969 to 2.014 | 2.484 (ff_hot) | met on the extraction |
| settling | at most 3 mV | 1.592 | ss_cold | 0.942 to 1.592 | 1.200 (ss_cold) | met on the extraction |
| noise | at most 600 uV | 443.9 | tt, 105 C | 395.1 to 443.9 | 472.2 (105 C) | met on the extraction (estimate) |
| offset_sigma | at most 4 mV | 3.329 | tt, sigma of 30 samples | | 3.14 | met on the extraction |
| powerup | at most 3 mV | 1.7e-05 | ff_hot | 5.1e-08 to 1.7e-05 | 2.9e-06 | met on the extraction |
| saturation_margin | at least 50 mV | 105.8 | ss_cold | 105.8 to 245.4 | 104.0 (ff_hot) | met on the extraction |
| output_low | at least 0.3 V | 0.437 | ff_hot | 0.437 to 1.180 | 0.436 | met on the extraction |
| output_high | at most 1.55 V | 1.491 | ss_cold | 0.707 to 1.491 | 1.491 | met on the extraction |
| function_typical | at most 3.125 mV | 1.145 | tt | | 1.409 | met on the extraction |
| function | at most 3.125 mV | 1.729 | ff_hot | 0.833 to 1.729 | 1.857 (ss_hot) | met on the extraction |
| model_agreement | at most 0.5 mV | 0.230 | ff_hot | 0.035 to 0.230 | | met, model against the extraction |
| linearity_model | at most 3 mV | 2.240 | ff_hot | 0.957 to 2.240 | | met on the model |
| sfdr | at least 48 dB | 45.03 | ff_hot | 45.03 to 47.93 | | missed on the model at every corner (stretch) |
| powerdown_current | at most 100 nA | 1.708 | ff_hot | | 1.43 | met on the extraction (stretch) |
| offset | no limit | 582.4 mV | tt | 171.7 to 935.5 | | measured on the extraction (stretch) |
| gain | no limit | 0.736 V/V | tt | 0.674 to 0.776 | | measured on the extraction (stretch) |
| area_bias, area_stage1, area_stage2, area_output, area_clocks | no limit | 1188, 1730, 1575, 626, 526 um2 | bounding boxes | | | measured on the layout (stretch) |
| line_excursion | at most 8 mV | 5.406 | ff_hot | 3.464 to 5.406 | 4.19 (ff_hot) | met on the extraction |
| phase_gap | at least 0.5 ns | 2.836 | ff_hot | 2.836 to 4.493 | | met on the extraction |
| phase_gap_release | at least 0.5 ns | 2.687 | ff_hot | 2.687 to 4.097 | | met on the extraction |
| phase_skew | at most 0.1 ns | 0.072 | ss_cold | 0.031 to 0.072 | | met on the extraction |

The corners are tt, ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 105 C) and ff_hot (ff,
1.89 V, 105 C), with the passives high at the slow corners and low at ff_hot. The last four rows
are the project's own. line_excursion bounds the kick of a full-scale step on the bias lines. It
is read at the settle bench's reads, and its largest value falls on vbn2 at the read whose stage-2
hold sees the step, where vout does not depend on that line. What the lines leave on the held
output is judged by the settling row. The clock rows judge the clock generator into its switch
loads. The whole circuit is 165.6 by 62.6 um (10360 um2, bounding box of the top cell).

The crossing configuration (signoff/vetsample_crossings.toml) holds the rows that missed at
sf_cold or fs_hot before they were mended, and the same run met all four on the extraction:
sine 1.500 mV (fs_hot), settling 1.600 mV (fs_hot), saturation margin 58.5 mV (fs_hot) and
highest output 1.518 V (sf_cold). The drawn-core configuration (signoff/vetsample_core.toml)
passed DRC and LVS on every block and on the top cell, caught the planted layout fault, and met
its settling row on the top cell's extraction (1.592 mV at ss_cold). doc/crossings.md records
the other crossings and the release from power-down at eight phases of clk.

### Model

The model bench fits the model at each corner from clocked simulations of the extracted blocks,
runs the whole circuit's 64-sample ramp and a 64-sample 2.34 MHz sine on the top cell's
extraction, and runs the model's own ramps and sine. In the same run it gave:

| Corner | Agreement (mV) | Model INL, 1024 samples (mV) | Transistor INL, linearity row (mV) | Model SFDR (dB) | Transistor SFDR (dB) |
|---|---|---|---|---|---|
| tt | 0.035 | 1.405 | 1.412 | 47.93 | 47.95 |
| ss_cold | 0.130 | 0.957 | 0.969 | 47.38 | 49.29 |
| ss_hot | 0.060 | 1.698 | 1.712 | 46.43 | 46.51 |
| ff_hot | 0.230 | 2.240 | 2.014 | 45.03 | 45.65 |

The second harmonic is the largest spur of both at every corner. The sfdr row is a stretch row
and gates nothing. It is missed because the static bow of the transfer (1 to 2.2 mV from its
endpoint line) gives a second harmonic of about half that size, and the level-dependent
sampling instant of stage 1 and stage 2's large steps add to it. The planted fault
stage1_nfet_only (TG1 without its pfet) moved the model's INL to 78.3 mV at tt, 66.2 mV at
ss_cold and 43.1 mV at ss_hot in the same run, so it is caught with the other three planted
faults.

### Offset sigma by device group

`make offset-split`, run on commit c2aeee5 on the schematic at tt, gives the gate-voltage sigma
of one unit of each group from 30 mismatch samples, and the held output's sensitivity to a 1 mV
threshold shift of every device of the group. A group of N independent units adds its
sensitivity times the unit sigma over the square root of N.

| Group | Units | Sensitivity | Unit sigma (mV) | Share of the offset sigma (mV) |
|---|---|---|---|---|
| pfet diode | 2 | 1.62 | 1.53 | 1.75 |
| nfet reference | 1 | 1.44 | 0.82 | 1.19 |
| nfet mirror | 4 | 2.10 | 0.82 | 0.87 |
| SF1 | 1 | 0.67 | 1.37 | 0.92 |
| output source | 3 | 0.93 | 1.53 | 0.82 |
| SF3 | 1 | 0.81 | 1.00 | 0.81 |
| SF2 | 1 | 0.74 | 0.82 | 0.61 |
| stage-1 source | 8 | 0.70 | 1.53 | 0.38 |
| stage-2 sink | 4 | 0.65 | 0.82 | 0.27 |

Their sum in quadrature is 2.82 mV against 3.14 mV measured on the schematic; each sigma from 30
samples carries about 13% of statistical spread. The bias block sets most of the offset. The
stage-1 source units add little, but they must be the pfet diode's unit to mirror its current,
and a smaller diode would raise the largest share.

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
| vetsample_bias | cells/vetsample_bias.spice | nfet reference diode, 1:4 mirror into an 8 uA pfet diode, three switchable lines through wide filter switches |
| vetsample_stage1 | cells/vetsample_stage1.spice | 21.6 um2 pfet follower (L 0.18) at 32 uA in its own well, transmission gate, C1 of two units |
| vetsample_stage2 | cells/vetsample_stage2.spice | weak-inversion nfet follower, 8 uA sink in four fingers, transmission gate, C2 of eight units |
| vetsample_output | cells/vetsample_output.spice | 36 um2 pfet follower at 12 uA in its own well |
| vetsample_clocks | cells/vetsample_clocks.spice | en gate, non-overlap latch, true and complement outputs through equal stage counts |
| vetsample | cells/vetsample.spice | top level; its drawing places and routes every block |

## Layout

layout/core.py draws every block as a cell of its own and the top cell vetsample from the PDK's
rules with klayout.db shapes. `make gds` writes the GDS into build/gds, and `make picture` writes
doc/layout.png from it.

![Top cell](doc/layout.png)

| Cell | Size (um) | Drawing |
|---|---|---|
| vetsample_stage1 | 69.2 x 25.0 | SF1 in its own n-well on its source, eight source units in one row with end dummies, TG1, C1 of two units in a ring of ten dummies |
| vetsample_stage2 | 63.0 x 25.0 | SF2 and the four sink units each in one row with end dummies, TG2, C2 of eight units in a ring of sixteen dummies, hold2 between vss guards |
| vetsample_output | 25.1 x 25.0 | SF3 in its own n-well on vout, three source units in one row with end dummies |
| vetsample_bias | 57.8 x 20.6 | reference in the middle of the nfet mirror row, pfet diode row, line switches, park devices and filter capacitors |
| vetsample_clocks | 60.8 x 8.7 | true and complement paths drawn as matched twins |
| vetsample | 165.6 x 62.6 | signal path left to right, bias below, clock generator above stage 1 with its four phases in a channel over a vss shield |

Every dummy finger of a follower has its gate on the follower's own source net. The hold
capacitors are cap_mim_m3_1 units whose bottom plates form one vss sheet. Their dummies have
both plates on vss, so LVS drops them as shorted devices. The top cell labels its ports and the
nets that the benches probe (hold1, hold2, the four phases and the three bias lines).

## Building and checking

The project needs the `signoff` command installed on this machine, together with ngspice, Magic,
Netgen, KLayout, Icarus Verilog (iverilog and vvp, which .ci/run installs from Debian when they
are missing) and the sky130A PDK under `$PDK_ROOT`. `signoff` is the sign-off of this
project: its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that fails is listed in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | installs the Python packages of requirements.txt, draws the layout, then runs every bench once at the typical corner, JOBS benches at a time (default the core count), and prints each bench's figures and rows as it ends |
| `make test` | what CI runs: the tests, then `signoff run` on each configuration in signoff/, then signoff/pending |
| `bash .ci/run` | installs what the checks use and runs `make test` |
| `make gds` | draws the blocks and the top cell into build/gds |
| `make picture` | writes doc/layout.png from the drawn top cell |
| `make figures` | writes the datasheet's plots from the run folders of the last `signoff run` of signoff/vetsample.toml, and prints the bow of each stage from the model's fits |
| `make crossings` | runs each block's shortest bench and the whole circuit at every crossing of the ranges, once |
| `make releases` | releases the whole circuit from power-down at eight phases of clk at tt and ss_cold |
| `make offset-split` | the unit mismatch sigmas and the offset sensitivity of each device group |

| Configuration | Kind | Judges |
|---|---|---|
| signoff/vetsample.toml | models | every row of the specification on the extraction and the model at the four locked corners, the project's clock and bias line rows, and the three circuit faults |
| signoff/vetsample_core.toml | analog | DRC and LVS of every block and of the top cell, settling on the top cell's extraction, and the layout fault |
| signoff/vetsample_crossings.toml | models | the rows that missed at sf_cold and fs_hot before they were mended |

While designing, one bench is run at one corner with
`signoff sim signoff/vetsample.toml BENCH --corner tt`.

| Folder | Contents |
|---|---|
| cells | one block a file, and the top level |
| layout | the layout script, the script that printed its clock track table, and the picture script |
| benches | ngspice decks, one a row group, the clocked fixture (harness.spice) and the tracking fixture (track.spice) |
| model | the real-number model (vetsample.sv), its testbench, the model bench (bench.py) and its block and whole-circuit decks |
| tools | tools/sampled.py, the sample, ramp, sine, settling, supply, line, offset and power-up figures, and tools/stagefit.py, the model's fits, figures and stage bows |
| tests | tests of the two tools, of the model and its bench, of the bench shadow sizes and of the layout table, their cases, and the planted faults |
| signoff | the configurations, the copy of the locked limits, the shared bench list, the crossing and analysis configurations, and the pending list |
| doc | datasheet with its plots and the script that draws them, design review, design failure notes, crossings record, layout picture |
