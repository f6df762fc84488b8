# Crossings and releases

The locked corners (tt, ss_cold, ss_hot, ff_hot) do not cover every combination that the
specification's ranges allow. The crossings below were each run once by `make crossings`, with
the cells, layout and benches of commit 82331eb. Every figure comes from the extraction of the
drawn top cell (the clock generator and the signal blocks alone from their own extractions).

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| sf_cold | sf (fast nfet, slow pfet) | 1.71 V | -40 C | nominal |
| fs_hot | fs (slow nfet, fast pfet) | 1.71 V | 105 C | nominal |
| ff_low_hot | ff | 1.71 V | 105 C | nominal |
| tt_low_cold | tt | 1.71 V | -40 C | nominal |
| ss_cold_passives_low | ss | 1.71 V | -40 C | low |
| ff_hot_passives_high | ff | 1.89 V | 105 C | high |

## Whole circuit

| Corner | Sine (mV) | Linearity (mV) | Settling (mV) | Saturation margin (mV) | vout low (V) | vout high (V) |
|---|---|---|---|---|---|---|
| sf_cold | 1.00 | 0.94 | 0.98 | 93.2 | 1.222 | 1.518 |
| fs_hot | 1.50 | 2.36 | 1.60 | 58.5 | 0.414 | 0.702 |
| ff_low_hot | 1.35 | 1.90 | 1.32 | 104.8 | 0.436 | 0.704 |
| tt_low_cold | 1.23 | 1.34 | 0.78 | 161.6 | 1.082 | 1.378 |
| ss_cold_passives_low | 1.17 | 0.94 | 1.46 | 105.8 | 1.181 | 1.493 |
| ff_hot_passives_high | 1.31 | 1.90 | 1.19 | 106.0 | 0.438 | 0.705 |
| limit | 3.125 | 3 | 3 | at least 50 | at least 0.3 | at most 1.55 |

Every row is met at every crossing. The stage-2 sink keeps its least margin at fs_hot, where the
fast pfet followers put hold2 lowest and the slow nfet needs the most Vdsat. Before the first
stage moved to L 0.18 and the bias lines were mended, sf_cold missed the saturation margin
(40.5 mV) and the highest output (1.559 V), and fs_hot missed the sine (3.55 mV) and settling
(3.25 mV) rows on the schematic. Both corners are kept as rows of the crossing configuration
(signoff/vetsample_crossings.toml), which CI runs.

## Blocks alone

The levels bench holds the signal blocks in track at DC, and the clock generator bench drives the
clock generator into its switch loads.

| Corner | hold2 at 0.2 V (V) | vout at 0.6 V (V) | Stage-1 headroom (V) | Least phase gap (ns) | Largest skew (ns) | Least gap after release (ns) |
|---|---|---|---|---|---|---|
| sf_cold | 0.477 | 1.505 | 0.172 | 2.77 | 0.037 | 2.66 |
| fs_hot | 0.150 | 0.691 | 0.618 | 3.78 | 0.068 | 3.49 |
| ff_low_hot | 0.195 | 0.694 | 0.619 | 3.19 | 0.034 | 3.00 |
| tt_low_cold | 0.394 | 1.365 | 0.240 | 2.78 | 0.050 | 2.66 |
| ss_cold_passives_low | 0.422 | 1.477 | 0.185 | 3.42 | 0.072 | 3.25 |
| ff_hot_passives_high | 0.198 | 0.698 | 0.797 | 2.84 | 0.031 | 2.69 |

## Release from power-down

`make releases`, run on commit 82331eb, releases en at eight phases of clk (0 to 87.5 ns into a
period in steps of 12.5 ns, from 1.5 us) at tt and ss_cold. Each run compares the first sample
taken 1 us after en rises with the same sample of a run that keeps en high. The largest
difference over the sixteen runs is 5.7e-6 mV (tt, en released on the rising edge of clk), so the
bias lines and both stages have fully recovered at every phase. The clock generator bench checks
separately that the phases never overlap after a release at eight phases.
