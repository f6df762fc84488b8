#!/usr/bin/env python3
"""Datasheet plots and bow table from the run folders of a sign-off run: figures.py SPEC_FOLDER OUT_FOLDER.

SPEC_FOLDER is the spec folder that `signoff run` leaves for the models configuration
(build/signoff/vetsample/spec), with one folder per bench and corner.
"""

import os
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import sampled  # noqa: E402
import stagefit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SAMPLE_RATE = 10e6
MODEL_SAMPLES = 1024
MODEL_CYCLES = 245


def small_figure():
    figure, axes = pyplot.subplots(figsize=(6.0, 3.4), dpi=110)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def inl_plot(spec, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        waves = sampled.load_waves(os.path.join(spec, "ramp", corner, "waves.txt"))
        samples = sampled.held_samples(waves, 0.45e-6, 64)
        errors, gain = sampled.endpoint_errors(samples["source"], samples["held"])
        axes.plot(samples["source"], 1e3 * sampled.input_referred(errors, gain), marker=".", markersize=3,
                  linewidth=0.8, label=corner)
    axes.axhline(3.0, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-3.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("error from endpoint line,\ninput-referred (mV)")
    axes.legend(fontsize=8, ncol=4, loc="lower center")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "inl.png"))


def settling_plot(spec, out, corner="ss_cold"):
    waves = sampled.load_waves(os.path.join(spec, "settle", corner, "waves.txt"))
    samples = sampled.held_samples(waves, 0.45e-6, 16)
    steps = numpy.nonzero(numpy.abs(numpy.diff(samples["source"])) > 0.05)[0] + 1
    first = steps[0]
    start, stop = samples["sampling"][first - 1] - 20e-9, samples["reads"][first + 1] + 20e-9
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    figure, axes = small_figure()
    axes.plot(1e9 * (time[window] - start), waves["v(vout)"][window], linewidth=1.0, label="vout")
    axes.plot(1e9 * (time[window] - start), waves["v(source)"][window], linewidth=1.0, label="source")
    reads = samples["reads"][first - 1:first + 2]
    axes.plot(1e9 * (reads - start), numpy.interp(reads, time, waves["v(vout)"]), "o", markersize=4,
              label="reads, 40 ns into hold")
    axes.set_xlabel(f"time (ns), {corner}")
    axes.set_ylabel("V")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "settling.png"))


def spectrum_plot(spec, out, corner="tt"):
    with open(os.path.join(spec, "model", corner, "sine_full.txt")) as handle:
        _, held = stagefit.read_model_samples(handle.read(), MODEL_SAMPLES)
    figures = stagefit.spectrum_figures(held, MODEL_CYCLES)
    magnitude = numpy.abs(numpy.fft.rfft(held - numpy.mean(held)))
    level = 20 * numpy.log10(numpy.maximum(magnitude, 1e-12) / magnitude[MODEL_CYCLES])
    frequency = numpy.arange(len(magnitude)) * SAMPLE_RATE / MODEL_SAMPLES
    figure, axes = small_figure()
    axes.plot(1e-6 * frequency[1:], level[1:], linewidth=0.8)
    axes.set_ylim(-140, 5)
    axes.set_xlabel(f"frequency (MHz), model at {corner}, {MODEL_SAMPLES} samples")
    axes.set_ylabel("dBc")
    axes.set_title(f"{1e-6 * MODEL_CYCLES * SAMPLE_RATE / MODEL_SAMPLES:.3f} MHz, 400 mVpp: "
                   f"SFDR {figures['sfdr_db']:.1f} dB (harmonic {figures['spur_harmonic']})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "spectrum.png"))


BOW_ROWS = (
    ("stage2_transfer", "stage 2 transfer"),
    ("stage1_step", "stage 1 hold step"),
    ("stage1_transfer", "stage 1 transfer"),
    ("stage2_step", "stage 2 hold step"),
    ("output_transfer", "output follower transfer"),
    ("sum", "sum"),
)


def bow_table(spec):
    """Markdown table of each stage's input-referred bow in mV, from the model's fits at every corner."""
    bows = {}
    for corner in CORNERS:
        with open(os.path.join(spec, "model", corner, "parameters.txt")) as handle:
            bows[corner] = stagefit.stage_bows(stagefit.read_parameters(handle.read()))
    lines = ["| Source of the bow | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for key, label in BOW_ROWS:
        lines.append(f"| {label} | " + " | ".join(f"{bows[corner][key]:.2f}" for corner in CORNERS) + " |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    spec, out = sys.argv[1], sys.argv[2]
    inl_plot(spec, out)
    settling_plot(spec, out)
    spectrum_plot(spec, out)
    print(bow_table(spec))
    return 0


if __name__ == "__main__":
    sys.exit(main())
