# Design failures

Each note gives what failed, the cause and the fix. Unless a note says otherwise, every figure
comes from `signoff sim` of the project's benches at one corner on the schematic, in a working
copy with the cells as they were at that step. Until the clock generator existed, those runs
drove phi1, phi1_b, phi2 and phi2_b from ideal pulse sources with 0.3 ns edges and 2 ns gaps in
place of it. The sine attempts 1 to 3, the stage-1 step and the kickback figures below are from
such runs.

## Level window at ff_hot with a short SF1

The first DC sweep of the chain, with SF1 at W 112 L 0.18, put hold2 at 0.083 V at ff_hot for a
0.2 V input, which starves the stage-2 sink. The pfet threshold at L 0.18 is low enough that the
whole chain sits too low at the hot fast corner. SF1 moved to L 0.25 and later L 0.2 with more
current, which lifts hold2 to about 0.2 V at ff_hot and leaves vout at 1.52 V at ss_cold.

## Stage-1 tracking delay fails the sine row

With SF1 at 4 uA, a 150 fF C1 and a TG1 pfet of W 1, the sine fit error at tt was 8.8 mV. A fit
with a free delay showed an effective delay of 4 ns between the source and the held sample, and
a delay of tau costs 1.37 mV per ns on a 400 mVpp, 1.09 MHz sine. The pfet follower in this PDK
has a gm/Id of only 15 to 19 per volt at every width tried, so its delay is set by current and
by the capacitance on its output. The attempts, all at tt unless named:

| Attempt | Change | Sine fit error |
|---|---|---|
| 1 | SF1 12 uA, W 120 L 0.25 | 5.38 mV |
| 2 | TG1 nfet W 1, pfet W 3 | 3.43 mV |
| 3 | C1 three units, SF1 16 uA, bias line filters | 3.53 mV |
| 4 | SF1 32 uA, W 120 L 0.2, TG1 nfet W 3, pfet W 8 | 2.61 mV tt, 3.25 mV ff_hot |
| 5 | nfet units W 8 L 2, output source 12 uA | 2.46 mV tt, 3.12 mV ff_hot |
| 6 | SF1 40 uA (not kept: ss_cold stage-1 margin 57 mV, tt worse) | 2.48 mV tt, 3.09 mV ff_hot |
| 7 | C1 two units | 2.25 mV tt, 2.97 mV ff_hot, 2.41 mV ss_cold |

Attempts 4 to 7 ran with the clock generator. Attempt 7 is the design, and the whole
`signoff run signoff/vetsample.toml` of the committed cells gives 2.49 mV at tt and 2.88 mV at
ff_hot. The remaining error is about 1.5 ns of delay and 0.7 to 1.1 mV of
harmonic residual, most of it second order from the stage-2 body effect.

## Stage 1 too slow for a step inside the stage-2 hold

The settle bench steps the input 25 ns into a stage-2 hold, which leaves stage 1 about 25 ns to
follow. At 4 uA the rising step slews onto C1 at about 20 mV/ns and the first sample after the
step was 11 mV short at tt. The larger SF1 current of the sine fix also cures this.

## Bias noise dominates the chain noise

The first noise run gave 566 uV at 105 C, with the reference diode and the 1:4 mirror as the two
largest contributors, because the lines carried their noise unfiltered into every current
source. Each line now passes a long-channel switch into a gate capacitor, which brought the
estimate to 418 uV with C1 of four units.

## Kickback on the bias lines moves the held output

With the lines unfiltered, the 0.4 V step of the stage-1 output coupled through the source
devices into vbp1, through the pfet diode into vbp3, and moved vout by 1.7 mV during a hold. The
line filters hold each line on its own capacitor.

## Output follower still moving when the stage-2 switch opens

At ss_cold the settling figure was 5.1 mV, with the first sample after a rising step 5 mV above
its final value. vout was still slewing at 8 uA into 0.5 pF when TG2 opened, and its remaining
movement coupled back into C2 through the gate capacitance of the 36 um2 SF3. The output source
is now 12 uA, which gave 2.46 mV at ss_cold.

## Offset sigma above 4 mV

With nfet units of W 4 L 1 the offset sigma was 4.31 mV (30 samples, `signoff run`). The 4 um2
reference diode shifts every current of the chain at once. The nfet unit is now W 8 L 2 with the
same W/L, which gave 3.06 mV.

## pfet diode smaller than planned

The plan asked for a pfet diode of at least 60 um2 at 8 uA and lines of at most 0.3 pF. The
output source carries the same current at the same density as the diode, so a 60 um2 diode
would put the same gate area on the output line. The diode is two 16 um2 units, and the offset
sigma above is measured with it.

## Bias lines remember the last sample (ss_hot and fs_hot)

With the fourth corner ss_hot, the sine figure read 3.61 mV and settling 3.11 mV there. A
full-scale step kicks vbp1 and vbn2 through the drain-to-gate capacitance of the current sources
by 3 to 4 mV. Each line then recovered through its long-channel filter switch (W 0.42, L 2) with a
time constant of 65 ns at tt and up to 150 ns hot, so the held output crept for four samples
(976.3, 978.3, 979.0, 979.3 mV after a step at ss_hot). Along a sine the same movement reads as
delay. Freezing the three lines in a test copy (1 uF on each) took the delay at ss_hot from 1.50
to 1.10 ns. The attempts, each at ss_hot on the schematic unless named:

| Attempt | Change | Sine | Settling | Other |
|---|---|---|---|---|
| A | line capacitors on vbp1 and vbn2 three times larger, switches three times wider | 3.00 mV | 1.74 mV | |
| B | A, stage-1 source units W 8 L 0.5 | 2.21 mV | 1.03 mV | not kept: the L 0.5 unit no longer mirrors the L 1 diode, SF1 ran at 63 uA, ss_cold margin 16.6 mV |
| E | line capacitors five times larger, switches five times wider | 2.90 mV | 1.43 mV | |
| J | E with the vbp1 and vbn2 switches at L 0.5, vbp3 capacitor three times larger | 2.54 mV | 0.55 mV | not kept: power-up 27 mV at tt and 418 mV at ss_cold |
| K1 | original capacitors, switches W 4.2 L 1 on vbp1 and vbn2, W 1.26 L 1 on vbp3 | 1.86 mV | 0.99 mV | kept; noise 472 uV at 105 C, power-up under 0.01 mV |
| K2 | K1 with the capacitors twice as large | 2.10 mV | 0.49 mV | noise 457 uV |

Attempt J failed the power-up row because the parked lines must slew about a volt into several
picofarads on the 8 uA diode branch and the 2 uA reference. With the bias currents fixed, the
product of kick and recovery time is set by the drain-to-gate capacitance, so large line
capacitors cannot fix the kick without breaking power-up. K1 lets each line recover inside a
sample instead (a few ns on vbp1 and vbp3, about 25 ns on vbn2), which keeps the original filter
capacitors and the noise row. The figures of A, B, E, J, K1 and K2 come from `signoff sim` runs
of single benches in working copies of the cells; SF1 was at L 0.2 in A, B and E and at L 0.18
from J on.

## Top of the level window at sf_cold

At sf_cold the slow pfet lifts both pfet followers and the fast nfet of stage 2 does not take it
back, so the stage-1 source kept 40.5 mV of saturation margin and vout reached 1.559 V for a
0.6 V input (headroom bench, schematic). Lowering Vsg1 mends both at the cause. SF1 at W 180
gave 58.8 mV and 1.545 V, pfet units of W 24 gave 50.7 mV and 1.559 V, and SF1 at L 0.18 gave
95.8 mV and 1.516 V. L 0.18 was kept. It moves the bottom of the window down by about 50 mV, and
the stage-2 sink then keeps 104 mV at ff_hot and 61 mV at fs_hot, the least of any corner. A
bias that tracks the pfet threshold was not needed.

## Stage-1 source units shorter than the diode

A stage-1 source unit of W 8 L 0.5 (attempt B above) has the W/L of the W 16 L 1 pfet diode but
not its current, since short-channel effects differ between the two lengths. Every pfet current
source must use the diode's unit, so a change of unit length is a change of all three rows and
of the diode, whose area sets part of the offset.

## Model: a stage-1 time constant that turns negative

The first model of stage 1 had hold1 approach its transfer with a time constant linear in the
input, fitted from the lag of held samples on a clocked 2.34 MHz sine. At tt (extraction, model
bench in a working copy) the fit gave 0.20 ns at mid-range falling by 1.17 ns/V, so negative at
the top of the range, and the bench stopped. The held samples lag the phi1 edge by only 0.0 to
0.8 ns, less at the top of the range, because the transmission gate opens after the phi1 edge
and later at high levels, where the pfet holds on until phi1_b is nearly at vdd. The model now
tracks with one time constant, timed from input steps in track, and opens the switch an aperture
time after phi1 falls that is linear in the level. The sine fits this within 0.34 mV at tt.

## Model: rise and fall time constants from large steps

Timing stage 1 from 0.2 V input steps gave 2.19 ns rising and 1.53 ns falling at tt. With those
two time constants the sine's lag came out asymmetric, and the aperture fit left 0.6 mV of
residual. The asymmetry belongs to large steps, which the sine never takes inside one track
phase, so stage 1 keeps the mean of the two. For stage 2 and the output follower the time taken
to cover 63% of a full-scale step (1.5 ns rising, 9.1 ns falling on stage 2 at tt) left a tail
in the transistors that a first-order approach with those constants does not have. Those
constants are now the ones that leave the measured residual at the end of track (stage 2) or at
the read (output follower). With them the model's SFDR at tt read 47.94 dB against 47.95 dB for
the transistors' 64-sample sine, where the first model read 44.36 dB.

## Model bench stopped by the planted fault at ss_cold

The first whole CI run with the model (commit dbcc5e9) did not catch stage1_nfet_only. With TG1
left without its pfet, hold1 sat at 1.13 V at ss_cold through all four of stage 1's input steps
and moved by 0.9 mV, too little to time, so the bench stopped without figures at that corner and
the fault's run was undecided. A step that moves hold1 by less than 1 mV now gives no time
constant, and a stage that follows none of its steps takes the track window as its time constant,
which is the least that such a stage can have. The bench prints how many steps it timed
(stage1_steps_timed). With the fault, ss_cold then read an INL of 68 mV on the model's ramp
(model bench at ss_cold in a working copy).

## Model: stage 2 at ss_cold overshoots on full-scale steps

With stage 2 modelled as a first-order approach, a hold step and feedthrough, the model bench at
ss_cold (working copy, extraction) left 0.71 mV of residual on stage 2's large steps, and the
model's SFDR read 53.4 dB against 49.3 dB for the transistors. On a full-scale rising step hold2
ended its track 3.7 mV above its settled value and lost 3.0 mV as TG2 opened, which no
first-order approach can produce. The stage-2 bench now follows each large step with a sample of
no step, so that settling and feedthrough are measured apart, and the model adds at the opening a
share of the step just taken, rising and falling apart. The residual fell to 0.13 mV and the
model's SFDR at ss_cold to 47.4 dB.

## Model bench too slow for the sign-off time

In the first whole CI run in which the planted fault stage1_nfet_only ran at every corner, the
models configuration alone took 36 minutes, against 30 for the whole sign-off. signoff reruns a fault's row with two corners at a time, and the
model bench ran its whole-circuit ramp and sine one after the other, so the fault alone took
1296 s. The two whole-circuit runs now go side by side, beside the block simulations, and the
model steps at 0.2 ns instead of 0.1 ns, which changed no figure before the fourth digit at tt
and ff_hot. The next clean CI run (commit 9eb874f) took 1303 s, with 414 s for the faults, and
the run of commit 0f12521 took 1559 s, with 548 s for the faults.

## Stage 2: settling with every reference undisturbed, and supply rejection

Once the settle bench took every reference from an undisturbed read, the drawn circuit read
2.47 mV at ss_cold, against the project's own settling margin of 2 mV. The supply bench read
22.8 dB at tt and 21.4 dB at ff_hot on the extraction, against the project's own 30 dB. Both
came mostly from SF2's drain on vdd. While stage 1 holds, hold1 floats, and vdd reached it through
SF2's gate-drain overlap and through 1.5 fF of drain wiring that the old drawing ran beside hold1.
SF2 now draws from a drain node of its own, fed by stage-1 pfet units on vbp1, held by a pfet diode
to vss in its own well, and backed by an nfet reservoir under the hold capacitor. The attempts,
each on the schematic with settling as the worst of the four locked corners:

| Attempt | Drain node | Settling | Supply, tt and ff_hot |
|---|---|---|---|
| A | three units (12 uA), diode W 20 L 0.35 at 4 uA, reservoir W 16 L 16 | 1.18 mV (ss_hot) | 29.51 and 28.25 dB |
| B | A with TG2 twice as wide | 1.10 mV (ss_hot) | |
| C | A with a reservoir of W 8 L 8, or none | 1.46 mV (ff_hot), 1.80 mV (ss_hot) | |
| D | A with a diode of W 2 L 0.5, or W 1 L 1, for a higher drain | 1.41 mV, 2.17 mV (ss_hot, run at ss_hot and ss_cold only) | |
| E | four units (16 uA), diode at 8 uA, reservoir W 16 L 16 | 1.12 mV (ff_hot) | 29.55 and 28.28 dB |
| F | E with a reservoir of W 16 L 8 | 1.40 mV (ff_hot) | |
| G | E with a reservoir of W 24 L 16 (3.3 pF) | 0.87 mV (ff_hot) | 29.55 and 28.29 dB |

A full-scale rising step takes about 100 fC from the drain node, and only the current that the
diode spares refills it. In attempt A the drain dipped by 70 mV at ss_hot and was still 27 mV low
when phi2 fell, which left hold1 1.5 mV low through the overlap. A slower diode (D) or a smaller
reservoir (C, F) leaves more of the dip. Attempt G is the design. On the extraction it reads
0.63, 1.40, 0.55 and 0.86 mV at tt, ss_cold, ss_hot and ff_hot, and 0.89 and 1.29 mV at sf_cold
and fs_hot. The remaining error after a step is set by stage 1, whose hold1 reads about 1 mV high
after a rising step at ff_hot because vbp1 is still recovering, and by the output follower.

Supply rejection is not met. Attempt G reads 26.7, 27.6, 25.4 and 24.9 dB on the extraction at tt,
ss_cold, ss_hot and ff_hot. On the schematic, an ideal source on SF2's drain, TG2's well and a
clock generator of its own for phi2 and phi2_b took the tone at tt only from 666 to 646 uV (29.8
dB), and at ff_hot from 771 to 751 uV (28.5 dB), so stage 2 now adds little. What remains reaches
hold1 and vout from other blocks. With only the bias block, the stage-1 and stage-2 source units
and the output follower on the rippled supply, the tone is 543 uV at tt and 582 uV at ff_hot. With
only TG1's well and the clock generator on it, it is 338 uV and 493 uV. With every block on the
rippled supply but vbp1 and vbp3 made to follow it exactly, it is 387 uV (34.3 dB) at tt and 518 uV
(31.7 dB) at ff_hot. On the extraction, vbp1 and vbp3 follow the ripple about 1% short (208 and 214
uV of 20 mV at tt), so the stage-1 and output source currents carry the tone, and the output
follower adds about 0.3 mV at vout.

## Stage-1 switch bows the held output with stage 2

The stretch row sfdr missed at every corner with TG1 at nfet W 3 and pfet W 8 (model 47.93 dB
at tt, 47.38 at ss_cold, 46.43 at ss_hot, 45.03 at ff_hot). The model's stage fits put the
level-dependent hold step of TG1 at 0.34 to 0.72 mV of bow from the endpoint line, the same way
as the transfer of stage 2 (0.87 to 1.16 mV). With the planted fault stage1_nfet_only applied in
a scratch copy, the model bench at ff_hot, where the nfet alone carries hold1, read a hold-step
bow of 0.02 mV and 47.31 dB, so the convex part of the switch charge comes from the pfet. The
nfet's charge stops where the nfet turns off inside the range, which bends the step the other
way.

Three sizings were tried, with stage 2 as it was before its drain node. Every figure comes from the model bench on the extraction
(`signoff sim signoff/vetsample.toml model --corner CORNER -j 1`), and the sink margin from the
headroom bench of the crossing configuration at fs_hot on the extraction. Bows are
input-referred, in the order tt, ss_cold, ss_hot, ff_hot.

| TG1 | Model SFDR (dB) | Transistor SFDR (dB) | linearity_model (mV) | Hold-step bow (mV) | Aperture slope (ns/V) | Sink margin at fs_hot |
|---|---|---|---|---|---|---|
| nfet W 3, pfet W 8 (before) | 47.93, 47.38, 46.43, 45.03 | 47.95, 49.29, 46.51, 45.65 | 1.40, 0.96, 1.70, 2.24 | 0.36, 0.34, 0.46, 0.72 | 1.26, 0.91, 1.54, 0.19 | 58.5 mV |
| 1: nfet W 3, pfet W 4 | 48.96, 47.16, 47.99, 46.35 | 49.43, 48.78, 48.63, 46.97 | 1.03, 0.83, 1.34, 1.94 | -0.04, 0.22, 0.04, 0.35 | 1.67, 1.65, 1.57, -0.12 | 54.5 mV |
| 2: nfet W 6, pfet W 4 | 53.40, 47.86, 51.66, 47.21 | 54.28, 48.80, 52.61, 46.95 | 0.62, 0.82, 1.02, 1.77 | -0.52, 0.20, -0.35, -0.02 | 1.00, 1.68, 0.50, -0.18 | 44.7 mV |
| 3: nfet W 4, pfet W 5 | 49.83, 47.75, 48.51, 46.21 | 50.27, 49.29, 49.08, 46.83 | 0.99, 0.87, 1.33, 1.97 | -0.09, 0.25, 0.02, 0.34 | 1.38, 1.36, 1.27, -0.06 | 52.4 mV |

Attempt 1 halved the pfet, which halved the hold-step bow at ff_hot and removed it at tt and
ss_hot. At ss_cold the nfet is off over the whole range, and the weaker pfet lets the switch open
earlier at low levels. The aperture slope rose from 0.91 to 1.65 ns/V there, and the second
harmonic that it adds on the sine outweighed the smaller bow.

Attempt 2 also doubled the nfet. The hold step turned concave at tt, ss_hot and ff_hot, and the
row was met at tt and ss_hot. The larger nfet charge lowers the held level at the low end of the
range, however, by about 3.3 mV of the stage-2 sink's margin per um of nfet width at fs_hot, and
that margin fell to 44.7 mV against the 50 mV of the saturation_margin row. It was not kept.

Attempt 3 met 48 dB at tt and ss_hot and missed at ss_cold (47.75 dB) and ff_hot (46.21 dB).
At ff_hot stage 2's transfer bows by 1.21 mV on its own, and attempt 2 read only 47.21 dB there
with the hold step flat, so the rest is outside stage 1. At ss_cold the model reads 1.5 dB below
the transistors' 64-sample sine. A larger nfet would help at every corner but ss_cold, and needs
more margin at the stage-2 sink at fs_hot first.

Attempt 3 was not kept. With the stage-2 drain node, SF2 runs at a lower drain voltage and needs
a little more Vgs, which took the sink margin at fs_hot from 58.5 to 52.1 mV on its own. With
attempt 3 on top, the crossing configuration's headroom bench read 46.1 mV at fs_hot on the
extraction, under the 50 mV of the row. TG1 stays at nfet W 3 and pfet W 8, and sfdr stays
unmet with the figures of the last whole run in the README.

With attempt 3 and the old stage 2 every binding and project row stayed met on the extraction
(`signoff sim` of each bench at each corner, and `signoff run signoff/vetsample_core.toml` for
DRC, LVS and settling):

| Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| function (mV) | 0.625 | 0.928 | 1.302 | 1.499 |
| linearity (mV) | 0.966 | 0.843 | 1.284 | 1.789 |
| settling (mV) | 0.945 | 1.893 | 1.188 | 1.201 |
| saturation_margin (mV) | 240.3 | 105.8 | 155.2 | 96.2 |
| output_low, output_high (V) | 0.829, 1.120 | 1.175, 1.481 | 0.639, 0.939 | 0.429, 0.696 |
| powerup (mV) | 1.0e-6 | 5.1e-8 | 2.8e-5 | 1.7e-5 |
| line_excursion (mV) | 3.908 | 3.459 | 4.708 | 5.450 |
| model_agreement (mV) | 0.039 | 0.071 | 0.082 | 0.194 |
| linearity_model (mV) | 0.989 | 0.869 | 1.329 | 1.969 |

Power reads 119.8 uW and noise 396.4 uV (27 C) and 445.0 uV (105 C) at tt. The offset sigma of
30 samples at tt reads 2.67 mV. At the crossings, sine reads 0.664 mV (sf_cold) and 1.398 mV
(fs_hot), settling 0.973 and 1.711 mV, saturation margin 93.3 and 52.4 mV, and the highest
output 1.508 V at sf_cold. Settling at ss_cold against the undisturbed reads of the settle bench
fell from 2.465 mV with the old switch to 1.893 mV.

The clock bench drives fixed copies of the switches as its phase loads, so a test now checks
that they equal the devices of stage 1 and stage 2.

## Bias lines short of the supply ripple

With stage 2 on a drain node of its own, supply rejection read 26.7, 27.6, 25.4 and 24.9 dB on
the extraction at tt, ss_cold, ss_hot and ff_hot, against the project's own 30 dB. The tone came
from vbp1 and vbp3, which fell about 1% short of the ripple on vdd. An AC probe of the schematic at
ff_hot (vdd with ac 1, clk held low, en high, input 0.4 V) put pgate 0.59% short at 1 kHz and 1.06%
short at 1.09 MHz, and vbp1 1.16% short. Two causes were found. The in-phase part is the output
conductance of the nfet mirror. The quadrature part is capacitance from pgate and the lines to
nets that carry no ripple, and on the schematic the largest share was the channel of the L 1 line
switches, whose gates sit on en and en_b. Replacing those switches with ideal 10 kOhm resistors in
the probe (mirror cascoded) took vbp1 from 0.85% to 0.34% at 1.09 MHz. On the extraction the wiring
adds about as much again: each pfet line carried about 14 fF to vss, and vbp1 carries 8.4 fF to the
stage-1 follower output and 4.2 fF to the stage-2 drain node inside those blocks.

The attempts, each with the supply bench at tt, ss_cold, ss_hot and ff_hot:

| Attempt | Change | Schematic (dB) | Extraction (dB) |
|---|---|---|---|
| A | line switches of vbp1 and vbp3 at W 0.63 L 0.15 and W 0.42 L 0.33, the W/L of before | 31.26, 31.63, 30.87, 31.18 | 27.93, 28.57, 26.48, 26.97 |
| B | A with the four mirror units cascoded (nfet W 8 L 0.5, gate on an ideal 1.0 V) | 32.72 at tt, 30.18 at ff_hot | |
| C | A with a vdd plate under vbp1 and vbp3 at the top level | | 28.23, 28.79, 26.93, 27.37 |
| D | C with the pfet line capacitors at W 30 L 10 | | 28.41, 28.84, 27.41, 27.68 |
| E | D with the line capacitors at the two ends of the bias cell, the wells under the gate straps and the line tracks further from the stage rails | | 29.04, 29.32, 28.16, 28.44 |

The schematic figures of A were run with the junction areas of the old switches. B was worse than A
at ff_hot and was not kept. Attempt E is the design. It misses 30 dB by 0.96, 0.68, 1.84 and 1.56 dB
on the extraction. In attempt D the wider capacitors stretched the en, pgate and en_b trunks across
the cell, and the coupling of pgate to en and en_b rose from 5 to 9 fF each. E places the capacitors
at the ends, which brought it to 4 fF each.

Other changes were tried on copies of the netlists and not kept:

- A cascode gate on iref itself left the mirror units in triode, and the supply current at ff_hot
  fell from 73 to 43 uA (schematic probe).
- A cascode replica stacked on the reference raised the iref pin from 0.53 to 1.15 V at ff_hot, which
  the controller's source from vdd would have to reach (schematic probe).
- A 12 uA pfet diode (three units, 1:6 mirror) left the 1 kHz deficit at 0.71% at tt and raised it
  at 1.09 MHz from 0.84% to 0.89% (schematic probe), and it costs 7.2 uW.
- An ideal cascode on the mirror in the extraction of C moved the figure by +0.76, +0.5 and -0.15 dB
  at tt, ss_hot and ff_hot.
- Line switches two or four times wider moved the figure at ss_hot by +0.2 dB (extraction of E).
- Line capacitors five times the first size put the power-up error at ss_cold at 10.4 mV (extraction
  of C), against 0.29 mV for three times the first size.

In the extraction of E at ss_hot, 1 uF from vbp1 and vbp3 to vdd gives 37.7 dB, and moving every
wiring capacitance of pgate, vbp1 and vbp3 onto vdd gives 32.7 dB, so the wiring is most of what
remains. About 24 fF of it lies in the stage blocks and the output follower (8.4 fF to the stage-1
follower output, 4.2 fF to the stage-2 drain node, 3.2 fF to vout and 8 fF to vss), about 23 fF on
the lines in the bias cell and the top level, and 15 fF on pgate in the bias cell. Moving onto vdd
only what lies in the bias cell and the top level gives 30.7 dB at ss_hot and 30.9 dB at ff_hot, so
the drawing of the bias block and its lines alone cannot reach 30 dB with margin. A lower impedance
at pgate than the diode's, or less capacitance on the lines inside the stage blocks, is still
needed.

With E the other rows read as follows on the extraction (`signoff sim` of each bench, at tt,
ss_cold, ss_hot and ff_hot unless named):

| Bench | Figure | Worst | Values |
|---|---|---|---|
| powerup | error | 0.51 mV (sf_cold) | 0.0026, 0.327, 0.129, 0.0013 mV, 0.510 mV at sf_cold, 0.358 mV at fs_hot |
| settle | error | 1.09 mV (ss_hot) | 0.189, 0.954, 1.089, 0.460 mV |
| settle | line excursion | 5.56 mV (ff_hot) | 3.90, 3.45, 4.71, 5.56 mV |
| sine | fit error | 1.65 mV (ss_hot) | 0.855, 1.018, 1.650, 1.101 mV |
| ramp | INL | 1.79 mV (ff_hot) | 1.265, 0.870, 1.449, 1.788 mV |
| headroom | saturation margin | 52.0 mV (fs_hot) | 239.8, 105.8, 154.2, 98.4 mV, 93.2 mV at sf_cold, 52.0 mV at fs_hot |
| headroom | output low, high | 0.408 V (fs_hot), 1.514 V (sf_cold) | |
| power | supply power, tt | 134.71 uW | |
| noise | estimate, tt | 418.4 uV (105 C) | 373.0 uV at 27 C |
| powerdown | supply current, ff_hot | 1.15 nA | |
| offset | sigma of 30 samples, tt | 2.99 mV | |

The wider capacitors cost the power-up row most of its margin (0.51 mV at sf_cold against under
0.001 mV before), because the parked lines must slew about 0.8 V on the 8 uA of the diode branch.
The two stage-2 circuit faults still fail the settling row at every corner (stage2_sink_quarter
44.3 to 87.3 mV, stage2_gates_swapped 218.6 to 242.9 mV), and the planted layout fault is still
caught by the drawn-core configuration.
The headroom bench reads the mirror's margin from pgate and iref, so a cascoded mirror would need a
shadow of its own there. The bias cell is now 109.5 by 20.6 um.

## Supply ripple through TG1's hold1 junction

The pfet of TG1 sits in the vdd well, so its hold1 diffusion couples the ripple on vdd onto hold1
while stage 1 holds, and its share of the tone was 0.25 to 0.42 mV on hold1 at the sampling edge on
the schematic. TG1 now has two fingers in each device, with hold1 on the shared middle diffusion,
which halves that junction at the same widths. On the schematic with the stage-2 drain node and the
old bias lines the supply bench read 30.55 dB at tt, 29.60 dB at ss_hot and 29.13 dB at ff_hot,
against 29.55, 28.74 and 28.29 dB with one finger. A narrower nfet (W 2) gained another 0.3 dB at
ff_hot but lost 0.2 dB at tt and ss_hot and was not kept. On the extraction the two fingers gained
0.6 dB at tt and 0.45 dB at ff_hot, and the sine, ramp, settle and headroom benches stayed met
(sine 1.72 mV and ramp 1.78 mV at ff_hot, settling 1.41 mV at ss_cold, sink margin 52.1 mV at
fs_hot).

With the stage-2 drain node, the bias lines of the note above and the two-finger TG1 together, the
supply bench reads 29.80, 30.06, 28.80 and 29.20 dB on the extraction at tt, ss_cold, ss_hot and
ff_hot (`signoff sim` of the supply bench at each corner). supply_rejection stays unmet, short by
0.2 to 1.2 dB, after these three attempts (stage 2, the bias lines, TG1). At ss_hot the largest
share left is the output follower: vout less hold2 carries 0.31 mV of the 0.55 mV tone at the
reads, because vbp3 falls 1.5% short of the ripple and the output source current follows it.
The bench drives en and clk from clean sources, so the line switches, whose gates sit on en and
en_b, see no ripple on their gates. A controller whose en carries the same ripple was not run.

## Release from power-down with the tripled line capacitors

The bench's own release met the powerup row with the tripled pfet line capacitors (0.34 mV at
ss_cold in the whole CI run of commit b3dce4d), but `make releases` on the same cells put the
release on the rising edge of clk at 2.99 mV at ss_cold, against 3 mV. The parked lines slew
about 0.8 V on the 8 uA of the diode branch, and three times the capacitance left them short of
their final value after 1 us at that phase. The pfet line capacitors are now twice the vbn2
capacitor (W 20 L 10). The worst of the eight releases then reads 0.095 mV at ss_cold and
0.143 mV at sf_cold, and the supply bench reads 29.40, 29.81, 28.16 and 28.64 dB at tt, ss_cold,
ss_hot and ff_hot on the extraction, against 29.80, 30.06, 28.80 and 29.20 dB with the tripled
capacitors and 29.12, 29.65, 27.68 and 28.21 dB with the original ones (`signoff sim` at each
corner). The power-up margin was kept over 0.6 dB of supply rejection, which is unmet either way.


## Stage 2 on a spare current

The drain node of the note above was held by a pfet shunt that took the 8 uA that SF2 did not
use, fed by four pfet units, with a 3.3 pF reservoir. Power rose from 119.8 to 134.7 uW for it, and
two channels on one bias block would draw about 245 uW against the 230 uW of the
pseudo-differential budget. The node is now held by an nfet cascode between vdd and SF2's drain
that carries SF2's own current, with its gate on a new line from the bias block. Its body is its
own source in an isolated p-well. With the body on vss its Vgs at ss_cold is 0.82 V instead of
0.64 V, and the line would have to reach 1.71 V before its feed has any room.

The line is a long pfet diode (W 0.42 L 4) at 1 uA, near its zero-temperature-coefficient point.
It rises with the slow pfet that lifts hold2 at ss_cold and sf_cold, while an nfet level, which
was tried first, falls at sf_cold where hold2 is highest. The level sum from the levels bench
(`signoff sim signoff/vetsample.toml levels --schematic` at the locked corners and
`signoff/crossings/all.toml` at the crossings, on the cells of commit cff5122 with the levels bench of
commit a0afb5d, top of the input range):

| Corner | Line (V) | Node (V) | Cascode Vgs (V) | hold2 top (V) | SF2 Vds (V) | Feed Vsd (V) |
|---|---|---|---|---|---|---|
| tt | 1.487 | 0.917 | 0.569 | 0.631 | 0.286 | 0.313 |
| ss_cold | 1.542 | 0.900 | 0.642 | 0.741 | 0.159 | 0.168 |
| ss_hot | 1.475 | 0.947 | 0.528 | 0.566 | 0.381 | 0.235 |
| ff_hot | 1.412 | 0.921 | 0.491 | 0.497 | 0.424 | 0.478 |
| sf_cold | 1.557 | 0.960 | 0.597 | 0.790 | 0.170 | 0.153 |
| fs_hot | 1.392 | 0.853 | 0.538 | 0.459 | 0.395 | 0.318 |
| ff_low_hot | 1.403 | 0.910 | 0.493 | 0.496 | 0.415 | 0.307 |
| tt_low_cold | 1.516 | 0.891 | 0.625 | 0.709 | 0.182 | 0.194 |

The tightest end is the feed at sf_cold, where 1.71 V less the line leaves 0.153 V. The headroom
bench reads its saturation margin at 63.6 mV there and 77.4 mV at ss_cold (schematic).

Three circuits were run on the schematic before the one kept, each with the project's benches
(`signoff sim --schematic`) on edited copies of the cells that were not committed. The old circuit
read 32.98, 33.13, 32.84 and 33.17 dB on the supply bench (tt, ss_cold, ss_hot, ff_hot) and 0.50 mV
on the settle bench at ss_cold.

| Attempt | Change | Supply (dB) | Settle, ss_cold (mV) |
|---|---|---|---|
| 1 | cascode only, line parked at vss | 32.52 tt, 32.24 ss_hot, 32.63 ff_hot | 1.13 |
| 2 | attempt 1 with a 0.54 or 1.9 pF line capacitor, a 3.3 pF reservoir on the node and 2 uA in the line | 32.54 to 32.90 tt | 0.88 to 1.31 |
| 3 | attempt 2 with the line parked at vdd and a 4 pF line capacitor | 33.08 tt, 33.07 ss_cold, 33.01 ss_hot, 33.39 ff_hot | 1.18 |
| kept | cascode drain through three pfet units on vbp1, no reservoir, 1 uA line, 4 pF line capacitor parked at vdd | 33.28, 33.26, 33.25, 33.59 | 0.28 |

Attempt 1 failed on the line. The level diode sets a line impedance of about 240 kOhm at 1 uA, and
the feed passes its own gate's 0.82% shortfall and its output conductance into it, so the line
carried 6.7% of the supply ripple at tt (an AC probe of the track fixture), against 1.9% on the old
shunt node. An ideal feed left 1.9%, all of it through the cascode's gate-drain capacitance.
The same impedance let a full-scale rising step kick the line by 0.2 V through the cascode's
gate-source capacitance, while the node dipped from 0.90 to 0.64 V and pulled hold1 down 91 mV
through SF2's overlap. What remained when phi2 fell was 1 mV on hold1.

A line capacitor holds the line, but charged from vss on the feed it would not be back inside the
powerup row, so the kept line is parked at vdd in power-down and released down through the level
diode, whose branch has an nfet switch on en. The line starts 0.15 to 0.5 V above its level and
needs no feed current to get there. The powerup bench reads 0.069 mV at ss_cold (schematic).

Attempt 3 still read more settling error than the old circuit, and an ideal voltage source on the
node read 1.08 to 1.27 mV at ss_cold for node levels of 0.9 to 1.2 V. The old shunt node was fed by
16 uA, so SF2 could draw at most 8 uA more during a rising step, and that limit damped the
approach of hold2. Three pfet units on vbp1 between vdd and the cascode's drain restore it. They
sit in triode at 8 uA with 47 to 57 mV across them and cap the current near 12 uA. Four units read
0.79 mV at ss_cold and three read 0.28 mV. They burn no spare current, and the reservoir is gone.
Power at tt is 117.3 uW on the schematic, against 129.9 uW for the old circuit.

On the extraction, in the whole CI run of commit 2614033 against that of commit f3eddda (old
drain node), at tt, ss_cold, ss_hot and ff_hot:

| Figure | Old drain node | Cascode |
|---|---|---|
| supply rejection (dB) | 29.40, 29.81, 28.16, 28.64 | 29.58, 29.86, 28.44, 28.88 |
| settling (mV) | 0.221, 1.104, 0.952, 0.665 | 0.487, 0.555, 0.484, 0.624 |
| linearity (mV) | 1.229, 0.853, 1.406, 1.775 | 1.181, 0.498, 1.556, 1.905 |
| power at tt (uW) | 134.72 | 122.09 |

The supply figure rose at every corner, so it did not fall, but it is still short of the 30 dB
row. The stage-2 sink's margin at fs_hot rose from 52.1 to 52.9 mV, and the line excursion there
fell from 7.53 to 7.48 mV (`make crossings`, doc/crossings.md). The SFDR on the model fell at
ss_hot (48.09 to 47.14 dB) and ff_hot (45.96 to 45.42 dB), because SF2's lower drain bows its
transfer more when it is hot.

## Abstract: obstruction that stopped short of the outline, then covered the pins

Magic's `lef write -hide` obstructs each layer only over the extent of that layer's own shapes.
The first abstract left metal 3 open below the bias block, metal 4 right of the hold arrays,
li1 along every edge and metal 5 everywhere but the new plane, and its pins sat 0.15 um inside
the edge, because every port wire ran half its width past the pin box. The ports now start at
the edge and the outline starts at 0,0.

Metal fill-block (waffle drop) shapes over the whole outline made Magic obstruct every metal
layer, but Magic's DRC then read 1712 via enclosure errors on the top cell, because it turns those
layers into obstruction types that abut the drawn metal. They were taken out again. Obstruction
painted over the outline in the abstract's own Magic session replaces the top cell's metal on
metal 1 to metal 3, so the pins lost their metal and the obstruction covered them (clk lay under met2
obstruction). The script now paints each pin's metal back under its
label before writing, and Magic cuts the pins out with their spacing. The GDS is unchanged by
the abstract.

## Pseudo-differential version: the vbn2 kick of a common-mode step

With both channels on the single-ended bias block, a full-scale common-mode step kicked vbn2
with both channels' sinks at once. pd_line_excursion read 9.14 mV at ff_hot on the extraction
(7.40 mV on the schematic) against 8 mV. A vbn2 line capacitor on vss twice as large read
5.82 mV at ff_hot but 8.12 mV at fs_hot on the schematic, and four times as large left the
outputs 493 mV off 1 us after the release from power-down at ss_cold, because the 2 uA reference
must charge the whole line. The variant bias cell vetsample_bias_pd keeps the vss capacitor and
adds three times its area as a capacitor from vbn2 to en. The rising en pushes that capacitor's
channel charge onto the line and brings it near its level within about 60 ns. The line row then
read 4.61 to 6.41 mV at the four corners and 6.23 mV at fs_hot, with vbp1 the largest line, and
pd_powerup 0.524 mV at ss_cold (single extraction runs of pd_settle and pd_powerup, before the
variant clock generator was placed). The cost is that noise on en while it is high reaches vbn2,
which the datasheet states.

## Pseudo-differential version: phase skew with both channels' switches

The single-ended clock generator into two channels' switches and the phase routes of
vetsample_pd read a phase skew of 0.942 ns at tt and 1.416 ns at ss_cold on the extraction
against 0.1 ns. The routes carry 9 to 22 fF each and 13 to 26 fF between a phase and its
complement, against the 5 fF the single-ended bench assumes, and the minimum-size output stages
could not drive them. A first variant sized on the schematic read 0.174 ns at tt and 0.247 ns at
ss_cold on the extraction, because the inverter path's l=0.25 pfet was slow and a slow nand edge
through the pass gate left the true outputs about 100 ps behind their complements at ss_cold.
The variant clock generator vetsample_clocks_pd has four-finger inverter pfets, four- and
six-finger pass gates and two-finger latch pull-ups, with the output fingers set on the extracted
cell. It read 0.012 to 0.060 ns (single extraction runs of pd_clocks at the four corners).

## Pseudo-differential version: supply ripple in the difference

pd_supply read 0.454 mV at ss_cold on the extraction against at most 0.2 mV (single run of
pd_supply at ss_cold). Channel p at 0.6 V holds hold1 at 1.52 V under 1.71 V, so its eight
stage-1 source units sit at a Vsd of 0.185 V against 0.571 V in channel n, with four times the
output conductance (0.72 against 0.18 uS a unit). TG1's hold step adds to channel p's held ripple
where it takes some from channel n's. Schematic probes at ss_cold with single blocks on a
ripple-free supply put most of the difference in stage 1 (0.366 to 0.119 mV), and within it in
the sources (0.087 mV with only the sources ripple-free). Source units as series pairs left
0.348 mV, so it is the level of hold1 that matters more than the sources' output resistance.

Three attempts were made, each on the pseudo-differential version only:
- TG1 with a pfet of W 4 read 0.267 mV at ss_cold and 0.179 mV at tt on the schematic
  (0.366 and 0.147 mV without it), and a dummy pfet on hold1 made the tone worse (0.402 mV).
- SF1 at W 240 read 0.196 mV at ss_cold on the schematic, but pd_sine at tt rose from 2.09 to
  3.02 mV there, too close to 3.125 mV to draw.
- SF1 at L 0.17, drawn as a variant stage 1 (commit bc8d326), read 0.140, 0.283, 0.136 and
  0.063 mV on the extraction at tt, ss_cold, ss_hot and ff_hot. It lowers hold2 at 0.2 V input
  by about 40 mV at ff_hot and 31 mV at fs_hot, which leaves the stage-2 sink about 22 mV of
  saturation margin at fs_hot against 50 mV, so it was taken out again (commit 28244e2).

Every SF1 change that lowers the top of the range at ss_cold lowers the bottom at the hot corners
as much or more. These probes ran at reltol 1e-4, because at ngspice's default the schematic read
0.342 and 0.225 mV at ss_cold and tt, against 0.367 and 0.147 mV at 1e-4. The extraction of the
third attempt read 0.283 and 0.140 mV at the default and 0.282 and 0.147 mV at 1e-4, so the bench
keeps the default.

## Sign-off time with the pseudo-differential version

The first whole CI run with the pseudo-differential configurations (commit 8fd8589, a fresh clone
with an empty HOME) took 2467 s against the 30 minutes allowed. The configurations ran one after
another: vetsample 16 min (spec 598 s, faults 327 s), the drawn core 3 min, the crossings 2 min,
vetsample_pd 19 min (spec 917 s, fault 196 s) and the pd crossings 3 min. Each two-channel
extraction ran at about 32 s per simulated microsecond with eight runs at once.

Three changes followed, and no row was dropped:
- every pd bench but the clock and supply benches runs with a 0.5 ns step limit instead of
  0.1 ns. A pd_ramp run at tt on the extraction took 87 s against 149 s at 0.2 ns, and its INL
  moved from 0.257 to 0.225 mV. Against the first CI run, single extraction runs at 0.5 ns read
  pd_sfdr 59.80 and 64.76 dB at ss_cold and tt (59.53 and 64.24), pd_common_mode 0.866 mV at
  ff_hot (0.839) and pd_function 1.481 mV at ss_hot (1.457). pd_supply at ss_cold read 0.393 mV
  against 0.296 mV, so the supply bench keeps the 0.1 ns step, because its tone is a fraction of a
  millivolt on a 20 mV ripple;
- the drawn core judges vetsample_pd by its headroom bench (1.6 us) rather than a second run of
  the pd settle bench, which signoff/vetsample_pd.toml already runs;
- `make signoff` starts every configuration at once and prints their logs in order when all have
  ended, so that the short configurations use the cores that the long one leaves idle during its
  faults.

## Pseudo-differential version: third harmonic at ss_cold

pd_sfdr read 59.53 dB at ss_cold in the whole CI run of commit 8fd8589 and 59.80 dB in that of
commit 99eab84, against at least 60 dB, with 64 to 66 dB at the other corners. The largest spur is
the third harmonic, the odd bow that the difference keeps, and pd_linearity is also largest at
ss_cold (0.63 mV). The stage-1 change that lowers channel p's top level at ss_cold (SF1 at L 0.17,
commit bc8d326) read 58.88 dB there, so the cause is not the top-of-range headroom that sets the
supply row. No change aimed at this row has been tried, and it stands in signoff/pending.
