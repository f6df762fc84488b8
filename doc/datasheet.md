# vetsample track-and-hold

vetsample is a single-ended track-and-hold for the windowed flash error ADC in the digital buck
controller of a SKY130 power-management chip. It samples a 0.2 to 0.6 V input, fed through the
controller's 20 kOhm output divider, at 10 MS/s, and holds each sample for a 0.5 pF comparator
array. It draws 122 uW from a 1.8 V supply at 27 C, reference branch included. Offset and gain
are removed by the controller's reference trim, so the circuit is specified for what trim cannot
remove: nonlinearity, settling, noise, mismatch spread and recovery from power-down. The held
output stays within half an LSB of a 6-bit, 400 mV window (3.125 mV) of an endpoint line at
every corner.

The signal path is the two-stage cascaded source-follower track-and-hold (Kumar and Kumar,
"Optimization Techniques for Source Follower Based Track-and-Hold Circuit for High Speed Wireless
Communication", section 3.5). A small first stage runs on the inverted clock and holds while the
second stage tracks it, so the second stage sees the sample that stage 1 holds and settles
monotonically. vetsample contains no logic, so it has no RTL, no synthesis and no logic model.

## Block diagram

```
            20 kOhm         stage 1                        stage 2                      output
  source --/\/\/-- vin --> SF1 (pfet, body=source) - TG1 -+- SF2 (nfet) - TG2 -+- SF3 (pfet, body=source) --> vout -- 0.5 pF
                               | vbp1              phi1  | C1    | drain node  | C2      | vbp3
                               |                         |       | (cascode on vcascode, limit on vbp1)
                               |                         |       | vbn2  phi2  |         |
  iref --> bias (mirror, fast line filters, cascode line, en) ---+-------------+---------+
  clk, en --> clocks (en gate, non-overlap latch, matched true and complement paths) --> phi1 phi1_b phi2 phi2_b
```

| Block | Contents |
|---|---|
| vetsample_bias | nfet reference diode for iref, 1:4 mirror into an 8 uA pfet diode, three bias lines (vbp1, vbn2, vbp3), each through a short filter switch onto its capacitor, parked at its rail while en is low, and the cascode line vcascode (a long pfet diode W 0.42 L 4 on a 1 uA feed, a 4 pF capacitor, parked at vdd while en is low) |
| vetsample_stage1 | pfet follower SF1 (W 120 L 0.18) at 32 uA in its own n-well tied to its source, transmission gate TG1 (nfet W 3, pfet W 8, two fingers each with hold1 on the shared diffusion), C1 of two 38 fF units |
| vetsample_stage2 | nfet follower SF2 (W 40 L 0.5) in weak inversion, its drain held by an nfet cascode (W 40 L 0.5) in an isolated p-well that carries SF2's own current, with three pfet units on vbp1 in triode above it that cap a step's current near 12 uA, 8 uA sink in four units, transmission gate TG2 (nfet W 1, pfet W 0.5), C2 of eight 38 fF units |
| vetsample_output | pfet follower SF3 (W 240 L 0.15) at 12 uA in its own n-well tied to vout |
| vetsample_clocks | en gate, non-overlapping latch, phi1, phi1_b, phi2 and phi2_b through equal numbers of stages |

## Changes from the published design

The published circuit sampled at 1 GS/s into 10 pF in a 0.18 um process for tens of milliwatts.
vetsample keeps its structure and changes the following.

| Item | Published | vetsample | Reason |
|---|---|---|---|
| Bias currents | set for 1 GS/s into 10 pF, for tens of milliwatts | 32 uA (SF1), 8 uA (SF2 sink), 12 uA (SF3), 2 uA reference | scaled to the 10 MS/s rate; SF1's current is set by the tracking delay at the sampling edge, the sink by the falling step that stage 2 must finish inside phi2, SF3 by the rising slew of vout into 0.5 pF |
| Hold capacitors | sized by the load | C1 76 fF and C2 304 fF on cap_mim_m3_1, in unit arrays inside dummy rings | sized by kT/C within the noise row; the comparator load is driven by SF3 rather than by C2 |
| Switches | single MOS switches (Msw0 and Msw1 in its Figure 19) | transmission gates | hold1 sits at 0.9 to 1.5 V, where an nfet switch alone stops conducting (the planted fault stage1_nfet_only shows the result) |

SF1 and SF3 sit in n-wells of their own tied to their sources, so the pfet followers have no
body effect. SF2 is wide and long and runs in weak inversion, so that its Vgs falls with
temperature and the level window closes at ss_cold and at ff_hot.

The corners and the layout forced these further changes, each recorded with its cause in the
design failure notes:
- the corner ss_hot (ss, 1.71 V, 105 C) was added, where the pfet followers are slowest;
- SF1 moved to L 0.18 to keep the top of the level window open at sf_cold;
- the bias lines pass wide filter switches, so that they recover from the kick of a full-scale
  step within a few nanoseconds;
- hold2 runs between vss guards from TG2 through C2 to the SF3 gate, and the clock phases run in
  a channel behind a vss shield, because charge coupled onto a floating hold node is an error that
  trim cannot remove;
- SF2 draws from a drain node of its own rather than from vdd, because vdd reached the floating
  hold1 through SF2's gate-drain overlap and set most of the supply tone. An nfet cascode with
  its body on its own source holds the node with SF2's own current, and pfet units in triode
  above it cap the current of a rising step, which damps the approach of stage 2 and the output
  follower;
- the pfet bias lines pass short switches onto capacitors twice the vbn2 one, over a vdd plate
  at the top level, so that they follow supply ripple more closely.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 105 C |
| vin | input | 0.2 to 0.6 V through a 20 kOhm divider |
| clk | input | 10 MHz, 50% duty, 1.8 V CMOS, 1 ns edges |
| en | input | high to operate, low for power-down; may rise at any phase of clk |
| iref | input | 2 uA from vdd into the pin, switched off upstream while en is low |
| vout | output | held sample into 0.5 pF, 0.44 to 1.49 V over the corners |

## Operation and timing

The sampling instant is the falling edge of phi1, just after the rising edge of clk. While clk is
high, stage 1 holds on C1 and stage 2 tracks it onto C2. While clk is low, stage 2 holds, the
output follower presents C2 to the comparators, and stage 1 tracks the next input. The
comparators must read vout 40 ns after phi2 falls, which is about 92 ns after the rising edge of
clk that took the sample. A sample is therefore read one clock period after it is taken.
A step of the input while stage 1 holds moves the held sample, because the net from the source of
SF1 to TG1 keeps following the input and couples onto hold1. For a full-scale step at that time,
the read whose hold sees the step fails the settle measure, so the settling figures below are for
steps while stage 2 holds.

The phase edges below are the clock generator's, at half the supply, on its extraction. The
model bench measures them at each corner (times after the rising edge of clk, in ns).

| Corner | phi1 falls (sample) | phi2 rises | phi2 falls | phi1 rises | read |
|---|---|---|---|---|---|
| tt | 1.06 | 4.01 | 51.67 | 54.75 | 91.67 |
| ss_cold | 1.35 | 4.73 | 52.21 | 55.74 | 92.21 |
| ss_hot | 1.24 | 5.70 | 51.92 | 56.58 | 91.92 |
| ff_hot | 0.90 | 3.73 | 51.38 | 54.32 | 91.38 |

The least gap between the phases is 2.84 ns (ff_hot) and the largest delay between a phase and
its complement is 0.072 ns (ss_cold).

The held sample lags the phi1 edge by less than a nanosecond. The model bench fits this as a
track time constant of stage 1 and an aperture, the time after phi1 falls at which TG1 opens.
The aperture grows with the level at every corner, as expected of a pfet switch that conducts
until phi1_b is nearly at vdd when hold1 is high.

## Power-down and recovery

With en low, both phases are held low, so both switches are open, the bias lines are parked at
their rails and the circuit draws leakage only. The controller switches the reference off
upstream of iref with the same en. The clock may keep running. en may rise at any phase of clk:
the clock generator bench releases it at eight phases and the least non-overlap gap after a
release is 2.69 ns (ff_hot). The first sample taken 1 us after en rises is within 0.39 mV of the same
sample of a run that never entered power-down at every corner, and within 0.28 mV (tt) and
0.045 mV (sf_cold) when en is released at any of eight phases of clk at tt, ss_cold and sf_cold
(doc/crossings.md). The parked pfet lines slew back on the 8 uA of the diode branch, so their
capacitors set this margin. The cascode line is parked at vdd, close to its level, and comes down
through its level diode.

## Electrical characteristics

Every figure comes from the whole CI run of commit 3ff18dd (`bash .ci/run` in a fresh clone with
an empty HOME), which ran `signoff run` on every configuration. "Extraction" means the flat
extraction (capacitance only) of the drawn top cell in every bench that instantiates vetsample,
and the extractions of the blocks alone in the noise bench and in the model bench's block
simulations. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, passives high), ss_hot
(ss, 1.71 V, 105 C, passives high) and ff_hot (ff, 1.89 V, 105 C, passives low). Linearity, sine,
supply and model errors are referred to the input: the deviation is divided by the chain gain,
which is below one.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|
| power (uW) | at most 150 | 122.10 | | | | extraction, 10 MS/s, 1.8 V, 27 C, reference branch included |
| linearity (mV) | at most 3 | 1.189 | 0.510 | 1.554 | 1.873 | extraction, 64-sample ramp |
| settling (mV) | at most 3 | 0.473 | 0.867 | 0.478 | 0.600 | extraction, full-scale steps 25 ns into a stage-2 hold, read 40 ns into hold, 0.5 pF, undisturbed references |
| noise (uV rms) | at most 600 | 381.0 (27 C), 427.3 (105 C) | | | | estimate: .noise on the extraction plus kT/C |
| offset_sigma (mV) | at most 4 | 3.011 | | | | extraction, 30 fixed-seed mismatch samples |
| powerup (mV) | at most 3 | 0.261 | 0.029 | 0.226 | 0.381 | extraction, first sample 1 us after en rises |
| saturation_margin (mV) | at least 50 | 208.7 | 76.6 | 114.7 | 99.9 | extraction, shadow devices |
| output_low (V) | at least 0.3 | 0.830 | 1.175 | 0.640 | 0.432 | extraction, 0.2 V in |
| output_high (V) | at most 1.55 | 1.123 | 1.483 | 0.943 | 0.700 | extraction, 0.6 V in |
| function_typical (mV) | at most 3.125 | 0.940 | | | | extraction, 64 samples of a 1.1 MHz sine |
| function (mV) | at most 3.125 | 0.940 | 0.535 | 1.196 | 1.637 | extraction, as function_typical |
| model_agreement (mV) | at most 0.5 | 0.034 | 0.257 | 0.049 | 0.277 | model against the extraction, 64-sample ramp |
| linearity_model (mV) | at most 3 | 1.180 | 0.468 | 1.541 | 2.148 | model, 1024-sample ramp |
| sfdr (dB), stretch | at least 48 | 49.17 | 56.37 | 47.14 | 45.42 | model, 1024 samples at 2.393 MHz, 400 mVpp |
| powerdown_current (nA), stretch | at most 100 | | | | 1.203 | extraction, en low, clock running |
| power_budget (uW), own row | at most 125 | 122.10 | | | | extraction, the power figure |
| settling_margin (mV), own row | at most 2 | 0.473 | 0.867 | 0.478 | 0.600 | extraction, the settling figure, steps 25 ns into a stage-2 hold |
| supply_rejection (dB), own row | at least 30 | 29.62 | 29.91 | 28.46 | 28.95 | extraction, see Supply rejection |
| line_excursion (mV), own row | at most 8 | 3.904 | 3.446 | 4.698 | 5.547 | extraction, settle bench |
| phase_gap (ns), own row | at least 0.5 | 2.962 | 3.424 | 4.493 | 2.837 | extraction of the clock generator |
| phase_gap_release (ns), own row | at least 0.5 | 2.810 | 3.252 | 4.097 | 2.687 | extraction of the clock generator |
| phase_skew (ns), own row | at most 0.1 | 0.044 | 0.072 | 0.072 | 0.031 | extraction of the clock generator |

Every binding row is met at every corner. The project's own row supply_rejection is missed at
every corner, by 0.1 to 1.5 dB, and the stretch row sfdr at ss_hot and ff_hot. Both are listed in
signoff/pending with their best figures, so the configuration signoff/vetsample.toml ended
SIGNOFF OPEN in that run. The drawn-core and crossing configurations ended SIGNOFF PASS. Power
was 134.72 uW before stage 2's drain node was held by the cascode (whole CI run of commit
f3eddda). Against the whole CI run of commit 2614033, before the metal-5 plane over the hold
arrays, the settling figure at ss_cold rose from 0.555 to 0.867 mV and the offset sigma from
2.917 to 3.011 mV, and the sine residual at tt fell from 1.050 to 0.940 mV.

![Endpoint error of the 64-sample ramp at each corner, extraction](inl.png)

![A full-scale step made halfway through a stage-2 hold at ss_cold, extraction: the read in whose hold the step falls does not move, and the next read has arrived](settling.png)

## Offset and gain

The ramp bench fits the endpoint line of 64 samples from 0.2 to 0.6 V. The offset is that line's
output at 0.4 V less 0.4 V. Both are removed by the controller's reference trim, whose gain range
is 0.6 to 1.2.

| Corner | Offset (mV) | Gain (V/V) |
|---|---|---|
| tt | 576.8 | 0.732 |
| ss_cold | 929.4 | 0.770 |
| ss_hot | 391.5 | 0.756 |
| ff_hot | 166.2 | 0.671 |

These come from the ramp bench on the extraction in the whole CI run of commit 3ff18dd.
Between ss_cold and ss_hot, at the same process and supply, the offset falls by about 3.7 mV a
degree, about 5 mV a degree at the input. A trim held from one temperature therefore does not keep the static error within half an
LSB, and the trim must be repeated as the die temperature and the supply change.

## Noise

ngspice has no periodic noise analysis, and its devices make no noise in a transient run. The
noise figure is therefore an estimate: the .noise of the signal blocks held in track at DC from
vin to vout, integrated and referred to the input, plus the kT/C of C1 and of C2 referred to the
input. It reads 381.0 uV at tt and 27 C and 427.3 uV at tt and 105 C on the extraction, against the
limit of 600 uV (whole CI run of commit 3ff18dd). The noise bench uses the blocks' own
extractions, so the metal-5 plane of the top cell does not enter it.

## Supply rejection

The supply bench puts 20 mV peak of ripple at 1.09375 MHz (7 periods in 64 samples) on vdd alone,
with the input at 0.4 V, and fits the tone of 64 held samples at that frequency. The bench first
steps the input between 0.3 and 0.5 V without ripple and takes the gain from those samples, so
the tone is referred to the input. en and clk come from clean drivers in the bench, so the line
switches, whose gates sit on en and en_b, and the clock generator's input see no ripple on their
inputs. A controller whose en and clk carry the same ripple was not simulated.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| rejection on the extraction (dB) | 29.62 | 29.91 | 28.46 | 28.95 |
| rejection on the schematic (dB) | 33.28 | 33.26 | 33.25 | 33.59 |
| extraction with the old drain node (dB) | 29.40 | 29.81 | 28.16 | 28.64 |

The extraction figures come from the whole CI run of commit 3ff18dd, the schematic figures from
`signoff sim --schematic` of the supply bench on commit 2614033, whose cells are those of this
release, and the old drain node's from
the whole CI run of commit f3eddda. The cascode that now holds stage 2's drain node raised the
figure at every corner. The project's own limit of
30 dB is missed on the extraction at every corner. Most of the remaining tone is the output
source current: vbp3 falls about 1.5% short of the ripple through the wiring and gate
capacitance of the line, and vout follows the current. The attempts that brought the rejection
up from 21.4 dB (ff_hot), and the trade against the release from power-down, are in the design
failure notes.

## Real-number model

model/vetsample.sv is a real-number SystemVerilog model of stage 1, stage 2 and the output
follower that runs under Icarus Verilog with real variables only. Each stage tracks its input
through a cubic transfer with a first-order approach, and takes a hold step that depends on its
level as its switch opens. Stage 1 tracks with one time constant and opens an aperture time after
phi1 falls. Stage 2 approaches with a rising and a falling time constant, gains a share of the
step it has just taken as it opens, and in hold passes a share of each change of hold1 through
its open switch. The output follower approaches its transfer with a rising and a falling time
constant. Every coefficient is read from a parameter file.

The model bench (`signoff sim signoff/vetsample.toml model`) fits those parameters at the corner
it is given from clocked simulations of the extracted blocks: stage 1 loaded by stage 2 on a slow
ramp, four input steps and a 2.34 MHz sine; stage 2 loaded by the output follower on a stair of
hold1 levels and full-scale steps; and the output follower into 0.5 pF on a stair of hold2
levels. In the same command it runs the whole circuit's 64-sample ramp and a 64-sample 2.34 MHz
sine on the top cell's extraction, and the model's own ramps and sine.

| Corner | Agreement (mV) | Model INL, 1024 samples (mV) | Transistor INL, linearity row (mV) | Model SFDR (dB) | Transistor SFDR, 64 samples (dB) |
|---|---|---|---|---|---|
| tt | 0.034 | 1.180 | 1.189 | 49.17 | 49.46 |
| ss_cold | 0.257 | 0.468 | 0.510 | 56.37 | 55.24 |
| ss_hot | 0.049 | 1.541 | 1.554 | 47.14 | 47.23 |
| ff_hot | 0.277 | 2.148 | 1.873 | 45.42 | 46.61 |

The model's sine has 245 cycles in 1024 samples (2.393 MHz) and the transistors' 15 cycles in
64 samples (2.344 MHz), both 400 mVpp. The second harmonic is the largest spur in both at every
corner. All figures are from the whole CI run of commit 3ff18dd. The model's own INL and SFDR
equal those of the run of commit 2614033, because the model is fitted on the blocks'
extractions, which the metal-5 plane of the top cell does not change.

The quadratic term of each fitted stage, over the span that the stage sees, bows the held output
from its endpoint line. `make figures` prints this table from the model's fits of the same run
(input-referred, in mV; a negative value bows the other way):

| Source of the bow | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| stage 2 transfer | 0.78 | 0.47 | 0.93 | 1.08 |
| stage 1 hold step | 0.31 | 0.19 | 0.42 | 0.71 |
| stage 1 transfer | 0.02 | -0.19 | 0.06 | 0.15 |
| stage 2 hold step | 0.01 | -0.02 | 0.00 | 0.06 |
| output follower transfer | 0.05 | -0.10 | 0.10 | 0.13 |
| sum | 1.16 | 0.35 | 1.52 | 2.12 |

For a quadratic transfer the second harmonic of a full-scale sine is half the bow, so the sum
sets most of the second harmonic, and the dynamic terms of stage 1's aperture and stage 2's
large steps add to it. Stage 2's transfer is the largest share at every corner. With the
cascode, SF2's drain sits at 0.85 to 0.96 V instead of one pfet Vsg above vss (up to 1.1 V), and
its bow fell at tt and ss_cold and rose at ss_hot and ff_hot (0.97 to 1.08 mV at ff_hot against
the whole CI run of commit f3eddda). The SFDR rose at tt and ss_cold and fell by about 1 dB at
ss_hot and by 0.5 dB at ff_hot.

![Spectrum of the model's 1024 held samples at tt](spectrum.png)

| Fitted at | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| stage-1 time constant (ns) | 1.85 | 1.79 | 2.13 | 1.82 |
| stage-1 aperture at mid-level (ns) | 1.90 | 1.80 | 1.76 | 2.08 |
| stage-1 aperture slope (ns/V) | 1.25 | 0.88 | 1.54 | 0.17 |
| stage-2 time constant, rise and fall (ns) | 6.52, 6.71 | 6.03, 6.41 | 5.74, 6.53 | 6.89, 7.47 |
| stage-2 feedthrough of hold1 in hold | 0.0021 | 0.0018 | 0.0016 | 0.0030 |
| output time constant, rise and fall (ns) | 10.96, 10.74 | 10.50, 9.94 | 12.54, 12.38 | 11.64, 11.50 |

The planted fault stage1_nfet_only leaves TG1 without its pfet in the schematic and the layout.
The model bench then fits the stage-1 transfer that the nfet alone leaves, and in the same run
the model's 1024-sample ramp read an INL of 81.4 mV at tt against the 3 mV limit, with three of
the four corners over it, so the fault is caught. At ff_hot, where hold1 sits lowest, the nfet
alone carries it and the model read 1.64 mV.

model/vetsample_pd.sv holds vetsample_pd_model, two chains on shared phases for the
pseudo-differential version. Both channels take the same fitted parameters, so the model carries
the odd-order bow of the difference and none of the mismatch between the channels. The testbench
with its parameter PAIR set drives vinp with the stimulus and vinn with its mirror about
+common_v, and writes the differential source and output. No row judges it yet.

## Crossings

The locked corners do not cover every combination of the specification's ranges. `make
crossings` ran the whole circuit and the blocks at six more corners (sf_cold, fs_hot, ff at 1.71
V and 105 C, tt at 1.71 V and -40 C, ss_cold with the passives low, ff_hot with the passives
high) on the extraction of this release's circuit before the metal-5 plane over the hold arrays
was added, and every row was met (doc/crossings.md).
The least margin is the stage-2 sink's saturation margin at fs_hot, 52.9 mV against 50 mV, where
the fast pfet followers put hold2 lowest and the slow nfet needs the most Vdsat. The cascode
line's feed has 60.7 mV at sf_cold. The largest line excursion is 7.48 mV on vbn2 at fs_hot.
sf_cold and fs_hot stay in CI as the crossing configuration, which met all five of its rows in
the run named above, with the plane, and gave the same two margins.

## Layout

The layout scripts under layout/ draw the whole core from the PDK's rules, one file a cell. The top cell is 168.7 by 62.6 um
(10556 um2, bounding box). The signal runs left to right, from vin through stage 1, stage 2 and
the output follower to vout. The bias block lies below the signal path and the clock generator
above stage 1, with its four phases in a channel behind a vss shield.

![Top cell](layout.png)

| Cell | Size (um) | Area (um2) |
|---|---|---|
| vetsample_stage1 | 69.7 x 25.0 | 1741 |
| vetsample_stage2 | 66.0 x 25.0 | 1650 |
| vetsample_output | 25.1 x 25.0 | 626 |
| vetsample_bias | 134.3 x 20.6 | 2760 |
| vetsample_clocks | 60.8 x 8.7 | 526 |
| vetsample | 168.7 x 62.6 | 10556 |

Each hold capacitor is an array of cap_mim_m3_1 units inside a ring of dummy units with both
plates on vss. The followers and the current sources have dummy fingers at both ends and one
gate orientation, and every dummy of a follower has its gate on the follower's own source net.
The stage-2 cascode sits beside SF2 in the same orientation, in a deep n-well pocket whose n-well
ring is tied to vdd and whose p-well is tapped to the cascode's source. The 4 pF line capacitor of
vcascode takes the right end of the bias block. A metal-5 plane on vss covers both hold arrays
and is tied down through the top plates of each array's four corner dummies. `signoff extract` of the top cell
with and without it gives 6.4 fF more from hold1 and 17.6 fF more from hold2 to vss, and every
figure above is judged with it.
DRC and LVS pass on every block and on the top cell (signoff/vetsample_core.toml).

## Integration

A chip-level place and route takes vetsample as a block macro. Its outline is 168.7 by 62.575 um
with the origin at the lower-left corner. Every port is a pin on the outline's edge, on the
layer of its wire, so a router reaches it from outside the macro. Positions are in um from the
origin.

| Pin | Direction | Use | Layer | Edge | x | y |
|---|---|---|---|---|---|---|
| vdd | inout | power | met4 | left | 0 to 2.1 | 34.9 to 35.9 |
| vss | inout | ground | met1 | left | 0 to 0.7 | 25.9 to 27.9 |
| vin | input | analog | met2 | left | 0 to 0.6 | 28.385 to 28.685 |
| clk | input | clock | met2 | left | 0 to 0.6 | 57.35 to 57.65 |
| en | input | signal | met2 | left | 0 to 0.6 | 56.85 to 57.15 |
| iref | input | analog | met2 | left | 0 to 0.6 | 6.265 to 6.565 |
| vout | output | analog | met2 | right | 168.1 to 168.7 | 47.215 to 47.515 |

The abstract obstructs li1 and metal 1 to metal 5 over the whole outline except each pin and its
spacing, so no chip wire runs over the macro. A wire over a hold array would couple into a
floating node: 0.7 fF from a metal-5 wire over one top plate moves hold2 by about 3.4 mV and
hold1 by about 13 mV on a 1.8 V edge. The metal-5 plane over both arrays keeps such a wire
off them in the layout itself.

The 0.5 pF load of the specification includes the route from vout to the comparator array. The
route's capacitance must therefore be counted in that budget. The route should not run beside a
clock or another fast net, because a kick on vout near the read instant reaches the comparators.

`make gds` draws the GDS into build/gds, and `make lef` writes the abstract build/lef/vetsample.lef
from that GDS with Magic. Neither file is committed. The drawn-core configuration names the
abstract, so that `signoff run signoff/vetsample_core.toml` checks its size, its pins and that it
covers every piece of metal. tools/abstract.py checks what that check does not: the seven pins
with their direction and use, the origin, each pin on the outline's edge with no obstruction of
its layer over it, and obstruction on li1 and metal 1 to metal 5 everywhere else. The unit tests
run it on the built abstract.

## Pseudo-differential version

vetsample_pd holds vinp and vinn on two channels for a differential sense path. Each channel is a
stage 1, a stage 2 and an output follower of vetsample, and both share one bias block and one clock
generator, so the comparators take voutp - voutn. The even-order bow, the charge that the
switches inject in proportion to vdd, the kick of the shared bias lines and the bias block's
share of the offset are common to both channels and leave the difference. The odd-order bow,
the mismatch between the channels and the difference of their levels remain.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 105 C |
| vinp, vinn | input | each 0.2 to 0.6 V through its own 20 kOhm divider, -0.4 to +0.4 V differential at a common mode of 0.4 V |
| clk | input | 10 MHz, 50% duty, 1.8 V CMOS, 1 ns edges |
| en | input | high to operate, low for power-down, from a quiet driver; about 2.5 pF of gate |
| iref | input | 2 uA from vdd into the pin for both channels, switched off upstream while en is low |
| voutp, voutn | output | held samples, each into 0.5 pF |

| Block | Contents |
|---|---|
| vetsample_bias_pd | vetsample_bias with a second vbn2 line capacitor (nfet W 30 L 10, three fingers) whose gate is on en |
| vetsample_clocks_pd | vetsample_clocks with four-finger inverter pfets, four- and six-finger pass gates, two-finger latch pull-ups and wider outputs |
| stage 1, stage 2, output follower | the cells of vetsample, one of each a channel |

A common-mode step of both channels kicks vbn2 through both channels' sinks. A larger line
capacitor on vss would leave the 2 uA reference still charging the line long after a release from
power-down, so the added capacitor hangs on en, whose rising edge pushes its channel charge onto
the line and brings it near its level within about 60 ns. Note that noise on en while it is high
then reaches the sink line of both channels, with more than half of a fast change of en. It moves
both channels alike, but en must come from a quiet driver and carry no switching noise.

Figures from the whole CI run of commit 99eab84, on the extraction of vetsample_pd. Settling is
for full-scale steps 25 ns into a stage-2 hold, and common mode for a 50 mV common-mode step (0.4
to 0.45 V) at +0.2 and -0.2 V differential.

| Row | Limit | Worst on the extraction | Where |
|---|---|---|---|
| pd_power | at most 230 uW | 226.99 | tt |
| pd_linearity | at most 1 mV | 0.634 | ss_cold |
| pd_function | at most 3.125 mV | 1.481 | ss_hot |
| pd_sfdr | at least 60 dB | 59.798 | ss_cold |
| pd_common_mode | at most 1 mV | 0.866 | ff_hot |
| pd_supply | at most 0.2 mV | 0.296 | ss_cold |
| pd_offset_sigma | at most 4 mV | 2.714 | tt |
| pd_settling | at most 3 mV | 1.096 | ss_hot |
| pd_powerup | at most 3 mV | 0.669 | ss_hot |
| pd_line_excursion | at most 8 mV | 6.685 | ss_hot |
| pd_saturation_margin | at least 50 mV | 76.415 | ss_cold |
| pd_output_low | at least 0.3 V | 0.432 | ff_hot |
| pd_output_high | at most 1.55 V | 1.483 | ss_cold |
| pd_phase_gap | at least 0.5 ns | 3.131 | ff_hot |
| pd_phase_gap_release | at least 0.5 ns | 2.960 | ff_hot |
| pd_phase_skew | at most 0.1 ns | 0.060 | ss_hot |
| pd_settling (fs_hot crossing) | at most 3 mV | 0.663 | fs_hot |
| pd_line_excursion (fs_hot crossing) | at most 8 mV | 6.382 | fs_hot |
| pd_phase_gap (fs_hot crossing) | at least 0.5 ns | 4.297 | fs_hot |
| pd_phase_gap_release (fs_hot crossing) | at least 0.5 ns | 3.850 | fs_hot |
| pd_phase_skew (fs_hot crossing) | at most 0.1 ns | 0.063 | fs_hot |

The outline of vetsample_pd is 261.73 by 109.53 um with the origin at the lower-left corner.
Channel p lies above the horizontal axis of the bias block and the clock generator and channel n
is its mirror image below, and a metal-5 plane on vss covers each channel's hold arrays. `make
lef` writes build/lef/vetsample_pd.lef with the pins below and obstruction on li1 and metal 1 to
metal 5 over the rest of the outline. iref's pin is its metal-4 wire, which a router reaches from
the right edge. Positions are in um from the origin.

| Pin | Direction | Use | Layer | Edge | x | y |
|---|---|---|---|---|---|---|
| vdd | inout | power | met4 | left | 0 to 2.1 | 85.065 to 86.065 |
| vss | inout | ground | met1 | left | 0 to 0.7 | 76.065 to 78.065 |
| vinp | input | analog | met2 | left | 0 to 0.6 | 78.55 to 78.85 |
| vinn | input | analog | met2 | left | 0 to 0.6 | 30.68 to 30.98 |
| clk | input | clock | met2 | left | 0 to 0.6 | 53.115 to 53.415 |
| en | input | signal | met2 | left | 0 to 0.6 | 52.615 to 52.915 |
| iref | input | analog | met4 | right | 100.265 to 261.73 | 50.405 to 50.705 |
| voutp | output | analog | met2 | right | 261.13 to 261.73 | 97.38 to 97.68 |
| voutn | output | analog | met2 | right | 261.13 to 261.73 | 11.85 to 12.15 |

Each 0.5 pF load includes the route from its output to the comparators, and the two routes should
be run side by side, away from clocks, so that what couples into them is common to both.

## Known limits

- Supply ripple on vdd reaches the held output 28.5 to 29.9 dB below the input on the extraction,
  short of the project's 30 dB. The bench drives en and clk cleanly.
- The second harmonic limits the SFDR at 2.4 MHz to 45.4 dB at ff_hot and 47.1 dB at ss_hot on
  the model (46.5 and 47.3 dB on the transistors), short of the 48 dB stretch row there; tt and
  ss_cold meet it. Most of it
  is the static bow of the transfer, chiefly the curvature of SF2 in weak inversion.
- Offset (166 to 930 mV) and gain (0.671 to 0.770) move widely with the corner, and the offset
  falls by about 3.7 mV a degree. The controller's trim removes them only while it is repeated as
  the die temperature and the supply change. The gain stays inside the trim's 0.6 to 1.2 range.
- The noise figure is an estimate, because ngspice has no periodic noise analysis.
- In vetsample_pd, supply ripple at +0.4 V differential input leaves 0.30 mV at the input at
  ss_cold against the project's 0.2 mV, and the SFDR of the difference is 59.8 dB at ss_cold
  against 60 dB, limited by the third harmonic (whole CI run of commit 99eab84, extraction).
- In vetsample_pd, noise on en while it is high reaches the sink line of both channels.
- The extraction is of capacitance only. Wire resistance is not simulated.
- The crossings beyond the four locked corners were run once, not in CI, except sf_cold and
  fs_hot. The least margin found is the stage-2 sink's 52.9 mV at fs_hot.
- The model is fitted only at the four locked corners, covers inputs from 0.19 to 0.61 V, and
  holds no mismatch, noise, supply ripple, power-down or recovery. Its stage-1 fit lumps the
  20 kOhm source into the time constant and the aperture, and leaves up to 0.8 mV (ss_hot) of
  residual on the fast sine that it is fitted to.
