# vetsample

vetsample is a microwatt track-and-hold on SKY130 for the windowed flash error ADC of a digital
buck controller. It samples a 0.2 to 0.6 V input, fed through the 20 kOhm output divider, at
10 MS/s and holds it for a 0.5 pF comparator array. Offset and gain are removed by the
controller's reference trim, so the circuit is judged on what trim cannot remove: nonlinearity,
tracking delay, settling, noise, mismatch spread and recovery from power-down.

The signal path is the two-stage cascaded source-follower track-and-hold (Kumar and Kumar,
"Optimization Techniques for Source Follower Based Track-and-Hold Circuit for High Speed
Wireless Communication", section 3.5). The first stage holds while the second tracks, so the
second stage sees the sample that stage 1 holds and settles monotonically. SF2 draws from a
drain node of its own rather than from vdd, so supply ripple does not reach the floating hold1
through its gate-drain overlap. An nfet cascode in an isolated p-well holds that node with SF2's own current. The published circuit ran
at 1 GS/s into 10 pF. Here the bias currents are scaled to the rate, the hold capacitors are
cap_mim_m3_1 arrays sized by kT/C, and both switches are transmission gates. vetsample has no
logic, so it has no RTL flow. The datasheet (doc/datasheet.md) is the reference manual for
integrating it, and model/vetsample.sv is its real-number SystemVerilog model.

```
            20 kOhm         stage 1                        stage 2                      output
  source --/\/\/-- vin --> SF1 (pfet, body=source) - TG1 -+- SF2 (nfet) - TG2 -+- SF3 (pfet, body=source) --> vout -- 0.5 pF
                               | vbp1              phi1  | C1    | drain node  | C2      | vbp3
                               |                         |       | (cascode on vcascode, limit on vbp1)
                               |                         |       | vbn2  phi2  |         |
  iref --> bias (mirror, fast line filters, cascode line, en) ---+-------------+---------+
  clk, en --> clocks (en gate, non-overlap latch, matched true and complement paths) --> phi1 phi1_b phi2 phi2_b
```

## Results

The extracted and model figures come from the whole CI run of commit 99eab84 (`bash .ci/run` in a
fresh clone with an empty HOME, 1484 s on 8 cores), which ran `signoff run` on every configuration
in signoff/ at once. The whole CI run of commit 927012c (1477 s), after layout and test code was
tidied without changing the GDS, read every figure the same. The drawn-core and both crossing
configurations ended SIGNOFF PASS.
signoff/vetsample.toml ended SIGNOFF OPEN, because the project's own row supply_rejection is unmet and stands in
signoff/pending with its best figure. The stretch row sfdr is unmet at ss_hot and ff_hot and is
listed there too. Every binding row of the specification is met. Every bench that instantiates
vetsample simulated the flat extraction of the drawn top cell, and the noise bench and the model
bench's block simulations the extractions of the blocks alone. The levels bench, which no row
uses, was not run in CI. The schematic figures come from `signoff sim --schematic` of each bench
at each corner on commit 2614033, whose cells are those of this release (the model bench was not
run on the schematic). Every block is
drawn, so the schematic carries no wire loads or n-well estimates. The noise figure is an
estimate from .noise plus the kT/C of both hold capacitors. The linearity, sine, supply and model
figures are referred to the input (divided by the fitted gain when that gain is below one), so
they read directly against half an LSB of the input window. The settling figures are for
full-scale steps 25 ns into a stage-2 hold.

| Row | Limit | Worst | Where | Range over corners | Schematic, worst | Status |
|---|---|---|---|---|---|---|
| power | at most 150 uW | 122.10 | tt | | 117.29 | met on the extraction |
| linearity | at most 3 mV | 1.873 | ff_hot | 0.510 to 1.873 | 2.192 (ff_hot) | met on the extraction |
| settling | at most 3 mV | 0.867 | ss_cold | 0.473 to 0.867 | 0.896 (ff_hot) | met on the extraction |
| noise | at most 600 uV | 427.3 | tt, 105 C | 381.0 to 427.3 | 458.0 (105 C) | met on the extraction (estimate) |
| offset_sigma | at most 4 mV | 3.011 | tt, sigma of 30 samples | | 3.17 | met on the extraction |
| powerup | at most 3 mV | 0.381 | ff_hot | 0.029 to 0.381 | 0.345 (ff_hot) | met on the extraction |
| saturation_margin | at least 50 mV | 76.6 | ss_cold | 76.6 to 208.7 | 77.4 (ss_cold) | met on the extraction |
| output_low | at least 0.3 V | 0.432 | ff_hot | 0.432 to 1.175 | 0.431 | met on the extraction |
| output_high | at most 1.55 V | 1.483 | ss_cold | 0.700 to 1.483 | 1.485 | met on the extraction |
| function_typical | at most 3.125 mV | 0.940 | tt | | 1.297 | met on the extraction |
| function | at most 3.125 mV | 1.637 | ff_hot | 0.535 to 1.637 | 1.730 (ss_hot) | met on the extraction |
| model_agreement | at most 0.5 mV | 0.277 | ff_hot | 0.034 to 0.277 | | met, model against the extraction |
| linearity_model | at most 3 mV | 2.148 | ff_hot | 0.468 to 2.148 | | met on the model |
| sfdr | at least 48 dB | 45.42 | ff_hot | 45.42 to 56.37 | | missed on the model at ss_hot and ff_hot (stretch) |
| powerdown_current | at most 100 nA | 1.203 | ff_hot | | | met on the extraction (stretch) |
| offset | no limit | 576.8 mV | tt | 166.2 to 929.4 | | measured on the extraction (stretch) |
| gain | no limit | 0.732 V/V | tt | 0.671 to 0.770 | | measured on the extraction (stretch) |
| area_bias, area_stage1, area_stage2, area_output, area_clocks | no limit | 2760, 1741, 1650, 626, 526 um2 | bounding boxes | | | measured on the layout (stretch) |
| power_budget | at most 125 uW | 122.10 | tt | | 117.29 | met on the extraction |
| settling_margin | at most 2 mV | 0.867 | ss_cold | 0.473 to 0.867 | 0.896 (ff_hot) | met on the extraction |
| supply_rejection | at least 30 dB | 28.46 | ss_hot | 28.46 to 29.91 | 33.25 (ss_hot) | missed on the extraction, pending |
| line_excursion | at most 8 mV | 5.547 | ff_hot | 3.446 to 5.547 | 4.329 (ff_hot) | met on the extraction |
| phase_gap | at least 0.5 ns | 2.837 | ff_hot | 2.837 to 4.493 | 1.796 (tt) | met on the extraction |
| phase_gap_release | at least 0.5 ns | 2.687 | ff_hot | 2.687 to 4.097 | 1.695 (tt) | met on the extraction |
| phase_skew | at most 0.1 ns | 0.072 | ss_cold | 0.031 to 0.072 | 0.026 (ss_hot) | met on the extraction |

The corners are tt, ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 105 C) and ff_hot (ff,
1.89 V, 105 C), with the passives high at the slow corners and low at ff_hot. The last seven rows
are the project's own. power_budget holds the power at 125 uW, so that two channels on one bias
block fit the pseudo-differential budget. It was 134.72 uW in the whole CI run of commit f3eddda,
when SF2's drain node was held by a shunt on a spare 8 uA; an nfet cascode that carries SF2's own
current now holds it. settling_margin holds the settle figure at 2 mV, so that the difference of a
pseudo-differential pair, which adds a rising and a falling error, still has room. The settle
bench holds each level for six samples, so every reference read is undisturbed. supply_rejection
is 20 mV peak of ripple at 1.09 MHz on vdd over the tone of the held output referred to the
input, with the input at 0.4 V and en and clk from clean drivers. line_excursion bounds the kick
of a full-scale step on the bias lines, read at the settle bench's reads. The clock rows judge
the clock generator into its switch loads. The whole circuit is 168.7 by 62.6 um (10556 um2,
outline of the top cell).

supply_rejection is missed by 0.1 to 1.5 dB on the extraction, while the schematic reads 33.25 to
33.59 dB. Three attempts are recorded in doc/failures.md: SF2 on a drain node of its own (from
21.4 to 24.9 dB at ff_hot), bias lines that follow the supply (short line switches, larger pfet
line capacitors, a vdd plate under the line tracks), and a two-finger TG1 whose hold1 junction in
the vdd well is halved. The cascode then raised every corner by 0.05 to 0.29 dB against the run
of commit f3eddda. Most of the remaining tone is the output source current, because vbp3 falls
about 1.5% short of the ripple through the wiring and gate capacitance that the line meets in
the stage blocks. Pfet line capacitors three times the vbn2 one reached 29.80, 30.06, 28.80 and
29.20 dB with the old drain node, but left the release from power-down at 2.99 mV at ss_cold for
one phase of clk, so the kept design uses twice.

The crossing configuration (signoff/vetsample_crossings.toml) holds the rows that missed at
sf_cold or fs_hot before they were mended, and the line row, which the kick on vbn2 came close to
at fs_hot. The same run met all five on the extraction. The least margin is the stage-2 sink's
52.9 mV at fs_hot, and the line excursion there reads 7.48 mV. The drawn-core configuration
(signoff/vetsample_core.toml) passed DRC and LVS on every block and on the top cell, caught the
planted layout fault, and met its settling row on the top cell's extraction. doc/crossings.md
records `make crossings` and `make releases` on this release's circuit.

### Model

The model bench fits the model at each corner from clocked simulations of the extracted blocks,
runs the whole circuit's 64-sample ramp and a 64-sample 2.34 MHz sine on the top cell's
extraction, and runs the model's own ramps and sine. In the same run it gave:

| Corner | Agreement (mV) | Model INL, 1024 samples (mV) | Transistor INL, linearity row (mV) | Model SFDR (dB) | Transistor SFDR (dB) |
|---|---|---|---|---|---|
| tt | 0.034 | 1.180 | 1.189 | 49.17 | 49.46 |
| ss_cold | 0.257 | 0.468 | 0.510 | 56.37 | 55.24 |
| ss_hot | 0.049 | 1.541 | 1.554 | 47.14 | 47.23 |
| ff_hot | 0.277 | 2.148 | 1.873 | 45.42 | 46.61 |

The second harmonic is the largest spur of both at every corner. The sfdr row is a stretch row
and gates nothing, and is missed at ss_hot and ff_hot. With the cascode, SF2's drain sits lower,
at 0.85 to 0.96 V, and stage 2's bow fell at tt and ss_cold and rose at ss_hot and ff_hot (0.97 to
1.08 mV at ff_hot against the run of commit f3eddda), which moved the SFDR by +0.1, +7.3, -1.0 and
-0.5 dB. Three sizings of TG1 set against stage 2's curvature were tried (doc/failures.md); the
one that did most for the second harmonic takes the stage-2 sink's margin at fs_hot under 50 mV,
so TG1 keeps its widths. The bow of each stage, from the model's fits in the same run, is in the
datasheet. The planted fault stage1_nfet_only (TG1 without its pfet) moved the model's INL to
81.4 mV at tt in the same run, so it is caught with the other three planted faults.

### Offset sigma by device group

`make offset-split`, run on commit c2aeee5 on the schematic at tt (before stage 2's drain node and
the bias line changes, and not run again since), gives the gate-voltage sigma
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

## Pseudo-differential version

vetsample_pd is a second top cell for a differential sense path. Two channels, each a stage 1, a
stage 2 and an output follower as in vetsample, share one bias block and one clock generator, and
the comparators take voutp - voutn. What the two channels have in common leaves the difference:
the even-order bow of the transfer, the charge that each switch injects in proportion to vdd, the
kick of the shared bias lines and the bias block's share of the offset. The odd-order bow, the
mismatch between the channels and the difference of their levels remain.

```
  sourcep --20k-- vinp --> stage1 --hold1p--> stage2 --hold2p--> output --> voutp -- 0.5 pF
                              vbp1 |  phi1        vbn2 |  phi2       vbp3 |
  iref --> bias_pd ---------------+-------------------+-----------------+   (one set of lines for both channels)
  clk, en --> clocks_pd ---------------> phi1 phi1_b phi2 phi2_b (both channels, equal wires)
  sourcen --20k-- vinn --> stage1 --hold1n--> stage2 --hold2n--> output --> voutn -- 0.5 pF
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 105 C |
| vinp, vinn | input | each 0.2 to 0.6 V through its own 20 kOhm divider, -0.4 to +0.4 V differential at a common mode of 0.4 V |
| clk | input | 10 MHz, 50% duty, 1.8 V CMOS |
| en | input | high to operate, low for power-down, from a quiet driver |
| iref | input | 2 uA from vdd into the pin for both channels, switched off upstream while en is low |
| voutp, voutn | output | held samples, each into 0.5 pF |

The signal blocks are the cells of vetsample. The shared blocks drive twice the single-ended load,
so both are variant cells of their own, and vetsample keeps its signed-off blocks.

| Block | File | Change against the single-ended cell |
|---|---|---|
| vetsample_bias_pd | cells/vetsample_bias_pd.spice | a second vbn2 line capacitor, three times the first, with its gate on en, so that a common-mode step of both channels kicks vbn2 by less than 8 mV and the rising en brings the line to its level within about 60 ns |
| vetsample_clocks_pd | cells/vetsample_clocks_pd.spice | larger inverter, pass-gate, latch and output devices, for phase routes of 9 to 22 fF each and 13 to 26 fF between a phase and its complement |

Most of vbn2's capacitance hangs on en, so noise on en while it is high reaches the sink line of
both channels. en presents about 2.5 pF to its driver.

signoff/vetsample_pd.toml judges every pd row on the extraction of vetsample_pd at the four
locked corners, and signoff/vetsample_pd_crossings.toml the line, settling and clock rows at
fs_hot. The extracted figures come from the whole CI run of commit 99eab84, the schematic
figures from `signoff sim signoff/vetsample_pd.toml BENCH --corner C --schematic` of each bench at
each corner on the same commit, except the offset, whose 30 mismatch samples were run on the
extraction only. The schematic carries no wire loads, and the variant clock generator was sized
on the extraction, so the schematic misses four rows that the extraction meets or misses by
less: pd_linearity, pd_sfdr, pd_supply and pd_phase_skew. Linearity, function, SFDR, common mode
and supply are referred to the differential input. Settling, power-up, offset and the output
levels are at the outputs. Settling is for full-scale steps 25 ns into a stage-2 hold, and common
mode for a 50 mV common-mode step (0.4 to 0.45 V) at +0.2 and -0.2 V differential. Every pd
bench but the supply and clock benches runs with a 0.5 ns step limit, which doc/failures.md
records with what it moved.

| Row | Limit | Worst | Where | Range over corners | Schematic, worst | Status |
|---|---|---|---|---|---|---|
| pd_power | at most 230 uW | 226.99 | tt |  | 214.09 | met on the extraction |
| pd_linearity | at most 1 mV | 0.634 | ss_cold | 0.290 to 0.634 | 1.273 (ss_cold) | met on the extraction |
| pd_function | at most 3.125 mV | 1.481 | ss_hot | 0.646 to 1.480 | 2.840 (ss_cold) | met on the extraction |
| pd_sfdr | at least 60 dB | 59.798 | ss_cold | 59.798 to 64.763 | 54.039 (ss_cold) | missed on the extraction, pending |
| pd_common_mode | at most 1 mV | 0.866 | ff_hot | 0.122 to 0.866 | 0.931 (ff_hot) | met on the extraction |
| pd_supply | at most 0.2 mV | 0.296 | ss_cold | 0.066 to 0.296 | 0.242 (ss_cold) | missed on the extraction, pending |
| pd_offset_sigma | at most 4 mV | 2.714 | tt |  | not run | met on the extraction |
| pd_settling | at most 3 mV | 1.096 | ss_hot | 0.428 to 1.096 | 0.329 (ss_hot) | met on the extraction |
| pd_powerup | at most 3 mV | 0.669 | ss_hot | 0.486 to 0.669 | 0.579 (ss_hot) | met on the extraction |
| pd_line_excursion | at most 8 mV | 6.685 | ss_hot | 4.797 to 6.686 | 3.214 (ff_hot) | met on the extraction |
| pd_saturation_margin | at least 50 mV | 76.415 | ss_cold | 76.415 to 208.65 | 77.507 (ss_cold) | met on the extraction |
| pd_output_low | at least 0.3 V | 0.432 | ff_hot | 0.432 to 1.175 | 0.431 (ff_hot) | met on the extraction |
| pd_output_high | at most 1.55 V | 1.483 | ss_cold | 0.701 to 1.483 | 1.485 (ss_cold) | met on the extraction |
| pd_phase_gap | at least 0.5 ns | 3.131 | ff_hot | 3.131 to 5.140 | 2.010 (ff_hot) | met on the extraction |
| pd_phase_gap_release | at least 0.5 ns | 2.960 | ff_hot | 2.960 to 4.206 | 1.904 (ff_hot) | met on the extraction |
| pd_phase_skew | at most 0.1 ns | 0.060 | ss_hot | 0.012 to 0.060 | 0.122 (ss_hot) | met on the extraction |
| pd_settling (fs_hot crossing) | at most 3 mV | 0.663 | fs_hot |  |  | met on the extraction |
| pd_line_excursion (fs_hot crossing) | at most 8 mV | 6.382 | fs_hot |  |  | met on the extraction |
| pd_phase_gap (fs_hot crossing) | at least 0.5 ns | 4.297 | fs_hot |  |  | met on the extraction |
| pd_phase_gap_release (fs_hot crossing) | at least 0.5 ns | 3.850 | fs_hot |  |  | met on the extraction |
| pd_phase_skew (fs_hot crossing) | at most 0.1 ns | 0.063 | fs_hot |  |  | met on the extraction |

pd_supply is missed at ss_cold, where channel p at the top of the range holds hold1 at 1.52 V under
1.71 V and its stage-1 sources carry four times channel n's output conductance. Three attempts
are recorded in doc/failures.md. The one that read best on the extraction, SF1 at L 0.17, lowers
the bottom of the range at the hot corners until the stage-2 sink keeps about 22 mV of margin at
fs_hot, so it was taken out. pd_sfdr is missed at ss_cold by the third harmonic, which the
difference keeps, and no change aimed at it has been tried. Both stand in signoff/pending.

The model's two-channel wrapper, vetsample_pd_model in model/vetsample_pd.sv, runs two chains on
shared phases with the same fitted parameters. No row judges it.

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
| vetsample_bias | cells/vetsample_bias.spice | nfet reference diode, 1:4 mirror into an 8 uA pfet diode, three switchable lines through short filter switches onto line capacitors, the pfet lines' twice the vbn2 one, and the cascode line (a long pfet diode on a 1 uA feed with a 4 pF capacitor, parked at vdd) |
| vetsample_stage1 | cells/vetsample_stage1.spice | 21.6 um2 pfet follower (L 0.18) at 32 uA in its own well, two-finger transmission gate with hold1 on the shared diffusion, C1 of two units |
| vetsample_stage2 | cells/vetsample_stage2.spice | weak-inversion nfet follower whose drain node is held by an nfet cascode in an isolated p-well, three pfet units on vbp1 in triode that cap a step's current, 8 uA sink in four fingers, transmission gate, C2 of eight units |
| vetsample_output | cells/vetsample_output.spice | 36 um2 pfet follower at 12 uA in its own well |
| vetsample_clocks | cells/vetsample_clocks.spice | en gate, non-overlap latch, true and complement outputs through equal stage counts |
| vetsample | cells/vetsample.spice | top level; its drawing places and routes every block |
| vetsample_bias_pd, vetsample_clocks_pd, vetsample_pd | cells/ | the pseudo-differential version's variant blocks and top level |

## Layout

The layout is drawn from the PDK's rules with klayout.db shapes, one file a cell:
layout/devices.py holds the device primitives and the helpers that the cells share, layout/bias.py,
stage1.py, stage2.py, output.py and clocks.py draw the blocks, layout/bias_pd.py and clocks_pd.py
the pseudo-differential version's variants with the same functions, layout/top.py the top cell
vetsample and layout/top_pd.py the top cell vetsample_pd. `make gds` runs layout/core.py, which writes every cell into build/gds, and `make
picture` writes doc/layout.png and doc/layout_pd.png from it.

![Top cell](doc/layout.png)

| Cell | Size (um) | Drawing |
|---|---|---|
| vetsample_stage1 | 69.7 x 25.0 | SF1 in its own n-well on its source, eight source units in one row with end dummies, TG1 in two fingers a device, C1 of two units in a ring of ten dummies |
| vetsample_stage2 | 66.0 x 25.0 | SF2 and the four sink units each in one row with end dummies, the cascode beside SF2 in a deep n-well pocket with its p-well on the cascode's source, the three limiter units in the vdd well that closes the pocket's ring, TG2, C2 of eight units in a ring of sixteen dummies, hold2 between vss guards |
| vetsample_output | 25.1 x 25.0 | SF3 in its own n-well on vout, three source units in one row with end dummies |
| vetsample_bias | 134.3 x 20.6 | reference in the middle of the nfet mirror row, pfet diode row, line switches, park devices, the pfet line capacitors at the two ends of the cell, the cascode line's level diode in its own well and its 4 pF capacitor at the right end |
| vetsample_clocks | 60.8 x 8.7 | true and complement paths drawn as matched twins |
| vetsample_bias_pd | 155.9 x 20.6 | vetsample_bias with the second vbn2 capacitor beside the first |
| vetsample_clocks_pd | 84.3 x 8.7 | vetsample_clocks with multi-finger inverters, pass gates, latch pull-ups and outputs |
| vetsample | 168.7 x 62.6 | signal path left to right, bias below, clock generator above stage 1 with its four phases in a channel over a vss shield, a vdd plate under the vbp1 and vbp3 tracks, vcascode on a track of its own above them, a metal-5 plane on vss over both hold arrays, the outline from 0,0 and every port on its edge |

vetsample_pd is 261.7 by 109.5 um. Channel p is placed above a horizontal axis and channel n is
its mirror image below, and the clock generator and the bias block sit on the axis, so that every
phase and every bias line forks exactly on the axis and reaches both channels over wires of the
same length, and both hold arrays lie at the same distance from it. The blocks are placed, not
redrawn. The long clock generator leaves the left third of the outline mostly to the supply,
input and phase wiring.

![Pseudo-differential top cell](doc/layout_pd.png)

Every dummy finger of a follower has its gate on the follower's own source net. The hold
capacitors are cap_mim_m3_1 units whose bottom plates form one vss sheet. Their dummies have
both plates on vss, so LVS drops them as shorted devices. The top cell labels its ports and the
nets that the benches probe (hold1, hold2, the four phases and the four bias lines).

`make lef` writes the abstracts build/lef/vetsample.lef and vetsample_pd.lef from the GDS with
Magic (layout/lef.tcl). Each has a pin for each port of its port table (seven and nine) and obstruction on li1 and metal 1 to metal 5 over the
rest of the outline. The drawn-core configuration checks it against the layout, and
tools/abstract.py, run by the unit tests, checks that every pin can be reached from the
outline's edge and that nothing else is left open. The datasheet's Integration section has the
pin table.

## Building and checking

The project needs the `signoff` command installed on this machine, together with ngspice, Magic,
Netgen, KLayout, Icarus Verilog (iverilog and vvp, which .ci/run installs from Debian when they
are missing) and the sky130A PDK under `$PDK_ROOT`. `signoff` is the sign-off of this
project: its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that fails is listed in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | installs the Python packages of requirements.txt, draws the layout, then runs every bench once at the typical corner, JOBS benches at a time (default the core count), and prints each bench's figures and rows as it ends |
| `make test` | what CI runs: the tests, then `signoff run` on every configuration in signoff/ at once, each log printed in order when all have ended, then signoff/pending |
| `bash .ci/run` | installs what the checks use and runs `make test` |
| `make gds` | draws the blocks and the top cell into build/gds |
| `make lef` | writes the abstracts of both top cells into build/lef from their GDS |
| `make picture` | writes doc/layout.png and doc/layout_pd.png from the drawn top cells |
| `make figures` | writes the datasheet's plots from the run folders of the last `signoff run` of signoff/vetsample.toml, and prints the bow of each stage from the model's fits |
| `make crossings` | runs each block's shortest bench and the whole circuit at every crossing of the ranges, once |
| `make releases` | releases the whole circuit from power-down at eight phases of clk at tt, ss_cold and sf_cold |
| `make offset-split` | the unit mismatch sigmas and the offset sensitivity of each device group |

| Configuration | Kind | Judges |
|---|---|---|
| signoff/vetsample.toml | models | every row of the specification on the extraction and the model at the four locked corners, the project's settling margin, supply rejection, clock and bias line rows, and the three circuit faults |
| signoff/vetsample_core.toml | analog | DRC and LVS of every block and of both top cells, both abstracts, settling on the extraction of vetsample, headroom on that of vetsample_pd, and the layout fault |
| signoff/vetsample_crossings.toml | models | the rows that missed at sf_cold and fs_hot before they were mended |
| signoff/vetsample_pd.toml | models | every row of the pseudo-differential version on the extraction of vetsample_pd at the four locked corners, and its planted fault |
| signoff/vetsample_pd_crossings.toml | models | the pseudo-differential line, settling and clock rows at fs_hot |

While designing, one bench is run at one corner with
`signoff sim signoff/vetsample.toml BENCH --corner tt`.

| Folder | Contents |
|---|---|
| cells | one block a file, and the top level |
| layout | the layout script, the script that printed its clock track table, and the picture script |
| benches | ngspice decks, one a row group, the clocked fixture (harness.spice) and the tracking fixture (track.spice) |
| model | the real-number model (vetsample.sv), its two-channel wrapper (vetsample_pd.sv), its testbench, the model bench (bench.py) and its block and whole-circuit decks |
| tools | tools/sampled.py, the sample, ramp, sine, settling, supply, line, offset and power-up figures, and tools/stagefit.py, the model's fits, figures and stage bows |
| tests | tests of the two tools, of the model and its bench, of the bench shadow sizes and of the layout table, their cases, and the planted faults |
| signoff | the configurations, the copy of the locked limits, the shared bench list, the crossing and analysis configurations, and the pending list |
| doc | datasheet with its plots and the script that draws them, design review, design failure notes, crossings record, layout picture |
