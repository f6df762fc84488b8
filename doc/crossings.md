# Crossings and releases

The locked corners (tt, ss_cold, ss_hot, ff_hot) do not cover every combination that the
specification's ranges allow. The crossings below were each run once by `make crossings`, with
the cells, layout and benches of the release named in the README, with stage 2 on its own
drain node, the bias lines that follow the supply and the two-finger TG1. Every figure comes from the extraction of the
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

| Corner | Sine (mV) | Linearity (mV) | Settling (mV) | Line excursion (mV) | Saturation margin (mV) | vout low (V) | vout high (V) |
|---|---|---|---|---|---|---|---|
| sf_cold | 0.87 | 0.81 | 0.46 | 3.38 | 93.2 | 1.218 | 1.514 |
| fs_hot | 1.17 | 2.15 | 0.50 | 7.53 | 52.1 | 0.408 | 0.696 |
| ff_low_hot | 1.00 | 1.65 | 0.41 | 5.63 | 98.4 | 0.431 | 0.698 |
| tt_low_cold | 1.10 | 1.20 | 0.38 | 3.47 | 161.6 | 1.078 | 1.374 |
| ss_cold_passives_low | 1.06 | 0.81 | 1.21 | 3.44 | 105.8 | 1.177 | 1.489 |
| ff_hot_passives_high | 1.01 | 1.68 | 0.40 | 5.57 | 98.8 | 0.431 | 0.698 |
| limit | 3.125 | 3 | 3 (2 at the locked corners) | 8 at the locked corners | at least 50 | at least 0.3 | at most 1.55 |

Every row is met at every crossing. The stage-2 sink keeps its least margin at fs_hot, where the
fast pfet followers put hold2 lowest and the slow nfet needs the most Vdsat. Its margin fell from
58.5 to 52.1 mV when SF2 moved onto its own drain node, whose lower voltage raises SF2's Vgs. The
largest line excursion is also at fs_hot, 7.53 mV on vbn2 against the 8 mV of the project's line
row, which judges only the locked corners. Before the first
stage moved to L 0.18 and the bias lines were mended, sf_cold missed the saturation margin
(40.5 mV) and the highest output (1.559 V), and fs_hot missed the sine (3.55 mV) and settling
(3.25 mV) rows on the schematic. Both corners are kept as rows of the crossing configuration
(signoff/vetsample_crossings.toml), which CI runs.

## Blocks alone

The levels bench holds the signal blocks in track at DC, and the clock generator bench drives the
clock generator into its switch loads.

| Corner | hold2 at 0.2 V (V) | vout at 0.6 V (V) | Stage-1 headroom (V) | Least phase gap (ns) | Largest skew (ns) | Least gap after release (ns) |
|---|---|---|---|---|---|---|
| sf_cold | 0.473 | 1.501 | 0.172 | 2.77 | 0.037 | 2.66 |
| fs_hot | 0.144 | 0.684 | 0.618 | 3.78 | 0.068 | 3.49 |
| ff_low_hot | 0.189 | 0.688 | 0.619 | 3.19 | 0.034 | 3.00 |
| tt_low_cold | 0.390 | 1.360 | 0.240 | 2.78 | 0.049 | 2.66 |
| ss_cold_passives_low | 0.418 | 1.473 | 0.185 | 3.42 | 0.072 | 3.25 |
| ff_hot_passives_high | 0.190 | 0.690 | 0.797 | 2.84 | 0.031 | 2.69 |

## Release from power-down

`make releases` releases en at eight phases of clk (0 to 87.5 ns into a period in steps of
12.5 ns, from 1.5 us) at tt and ss_cold. Each run compares the first sample taken 1 us after en
rises with the same sample of a run that keeps en high. The largest difference over the sixteen
runs is 0.095 mV (ss_cold, en released on the rising edge of clk). The same eight releases at
sf_cold (`signoff sim signoff/vetsample_crossings.toml powerup --corner sf_cold --at
release=...`) read at most 0.143 mV. The pfet line capacitors set this margin: at three times
the vbn2 capacitor the worst release read 2.99 mV at ss_cold, and they are now twice that
capacitor (doc/failures.md). The clock generator bench checks separately that the phases never
overlap after a release at eight phases.
