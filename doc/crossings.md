# Crossings and releases

The locked corners (tt, ss_cold, ss_hot, ff_hot) do not cover every combination that the
specification's ranges allow. The crossings below were each run once by `make crossings` on commit d80f701, with stage 2's
drain node held by the cascode and its current limit, and the cascode line in the bias block.
That commit's cells are those of the release named in the README. Its layout lacks the metal-5
plane over the hold arrays, which came later and adds 6.4 fF to hold1 and 17.6 fF to hold2. The
crossings and releases were not run again with the plane, except sf_cold and fs_hot, which CI
runs. Every figure comes
from the extraction of the drawn top cell (the clock generator and the signal blocks alone from
their own extractions).

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| sf_cold | sf (fast nfet, slow pfet) | 1.71 V | -40 C | nominal |
| fs_hot | fs (slow nfet, fast pfet) | 1.71 V | 105 C | nominal |
| ff_low_hot | ff | 1.71 V | 105 C | nominal |
| tt_low_cold | tt | 1.71 V | -40 C | nominal |
| ss_cold_passives_low | ss | 1.71 V | -40 C | low |
| ff_hot_passives_high | ff | 1.89 V | 105 C | high |

## Whole circuit

| Corner | Sine (mV) | Linearity (mV) | Settling (mV) | Line excursion (mV) | Saturation margin (mV) | vout low (V) | vout high (V) |
|---|---|---|---|---|---|---|---|
| sf_cold | 0.92 | 0.52 | 0.47 | 3.38 | 60.7 | 1.217 | 1.512 |
| fs_hot | 1.14 | 2.24 | 0.68 | 7.48 | 52.9 | 0.409 | 0.697 |
| ff_low_hot | 1.28 | 1.77 | 0.55 | 5.62 | 99.5 | 0.431 | 0.699 |
| tt_low_cold | 1.13 | 0.89 | 0.43 | 3.46 | 103.7 | 1.077 | 1.372 |
| ss_cold_passives_low | 1.03 | 0.47 | 0.45 | 3.43 | 76.6 | 1.176 | 1.486 |
| ff_hot_passives_high | 1.27 | 1.80 | 0.52 | 5.56 | 99.9 | 0.432 | 0.700 |
| limit | 3.125 | 3 | 3 (2 at the locked corners) | 8 | at least 50 | at least 0.3 | at most 1.55 |

Every row is met at every crossing. The stage-2 sink keeps its least margin at fs_hot (52.9 mV),
where the fast pfet followers put hold2 lowest and the slow nfet needs the most Vdsat. The
cascode line's feed has the least margin at the cold corners (60.7 mV at sf_cold), because the
line sits highest where the pfets are slow and the supply is 1.71 V. The largest line excursion
is at fs_hot, 7.48 mV on vbn2 against the 8 mV of the line row, which the crossing configuration
now judges at sf_cold and fs_hot. Before the first
stage moved to L 0.18 and the bias lines were mended, sf_cold missed the saturation margin
(40.5 mV) and the highest output (1.559 V), and fs_hot missed the sine (3.55 mV) and settling
(3.25 mV) rows on the schematic. Both corners are kept as rows of the crossing configuration
(signoff/vetsample_crossings.toml), which CI runs.

## Blocks alone

The levels bench holds the signal blocks in track at DC, and the clock generator bench drives the
clock generator into its switch loads.

| Corner | hold2 at 0.2 V (V) | vout at 0.6 V (V) | Stage-1 headroom (V) | Drain node at 0.6 V (V) | SF2 Vds at 0.6 V (V) | Least phase gap (ns) | Largest skew (ns) | Least gap after release (ns) |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 0.471 | 1.499 | 0.172 | 0.964 | 0.172 | 2.77 | 0.037 | 2.66 |
| fs_hot | 0.144 | 0.685 | 0.618 | 0.849 | 0.393 | 3.78 | 0.068 | 3.49 |
| ff_low_hot | 0.190 | 0.689 | 0.619 | 0.911 | 0.415 | 3.19 | 0.034 | 3.00 |
| tt_low_cold | 0.388 | 1.358 | 0.240 | 0.891 | 0.182 | 2.78 | 0.049 | 2.66 |
| ss_cold_passives_low | 0.416 | 1.470 | 0.185 | 0.899 | 0.158 | 3.42 | 0.072 | 3.25 |
| ff_hot_passives_high | 0.191 | 0.692 | 0.797 | 0.921 | 0.424 | 2.84 | 0.031 | 2.69 |

## Release from power-down

`make releases` releases en at eight phases of clk (0 to 87.5 ns into a period in steps of
12.5 ns, from 1.5 us) at tt, ss_cold and sf_cold, on the same commit as the crossings. Each run
compares the first sample taken 1 us after en rises with the same sample of a run that keeps en
high. The largest difference over the 24 runs is 0.278 mV (tt, en released 87.5 ns into a
period), and the largest at ss_cold and sf_cold is 0.045 mV (sf_cold). The cascode line is
parked at vdd and comes down through its level diode, so it needs no feed current at release.
Its 4 pF capacitor has not settled fully after 1 us, but the held output barely depends on the
drain node. The clock generator bench checks separately that the phases never overlap after a
release at eight phases.
