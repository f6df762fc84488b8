#!/usr/bin/env python3
"""Ramp, sine, SFDR, common-mode, supply, settling, power-up and offset figures of vetsample_pd.

Both channels share the phases, so each sample is taken at a falling edge of
phi1 and read 40 ns after the next falling edge of phi2 on voutp and voutn
alike, as tools/sampled.py does for the single-ended chain.  The differential
input is v(sourcep) - v(sourcen) and the differential held output is
v(voutp) - v(voutn).  A sample counts as settled when the samples before and
after it have the same inputs on both channels, so neither a step in its own
hold nor a fresh arrival enters.
"""

import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sampled  # noqa: E402
from sampled import SampleError  # noqa: E402

CHANNELS = {
    "p": ("v(sourcep)", "v(voutp)"),
    "n": ("v(sourcen)", "v(voutn)"),
}
COLUMNS = (
    sampled.COLUMNS["supply"],
    sampled.COLUMNS["sample_phase"],
    sampled.COLUMNS["hold_phase"],
    *(column for pair in CHANNELS.values() for column in pair),
)
SAME_INPUT_V = 1e-3
STEP_V = 0.01
SOURCE_LEAKAGE = 1e-3
TONE_INPUT_V = 0.1


def channel_pair(sourcep, sourcen, heldp, heldn, **extra):
    """Samples of both channels with their differences."""
    record = {
        "sourcep": numpy.asarray(sourcep, dtype=float),
        "sourcen": numpy.asarray(sourcen, dtype=float),
        "heldp": numpy.asarray(heldp, dtype=float),
        "heldn": numpy.asarray(heldn, dtype=float),
    }
    record["source"] = record["sourcep"] - record["sourcen"]
    record["held"] = record["heldp"] - record["heldn"]
    record.update(extra)
    return record


def differential_samples(waves, start, count):
    channels = {name: sampled.held_samples(waves, start, count, source=source, output=output)
                for name, (source, output) in CHANNELS.items()}
    p, n = channels["p"], channels["n"]
    return channel_pair(p["source"], n["source"], p["held"], n["held"],
                        sampling=p["sampling"], reads=p["reads"], supply=p["supply"], lines=p["lines"])


# checks shared by the kinds

def channel_gains(record):
    """Slope of each channel's held output against its own input.

    A channel whose slope is less than half the other's is taken as dead, so
    that a stuck output cannot pass as a small differential error.
    """
    gains = {}
    for name in CHANNELS:
        source, held = record["source" + name], record["held" + name]
        if numpy.ptp(source) < STEP_V:
            raise SampleError(f"the input of channel {name} does not move, so its gain is unknown")
        gains[name] = numpy.polyfit(source, held, 1)[0]
        if gains[name] <= 0:
            raise SampleError(f"channel {name} gain {gains[name]:.4g} is not positive")
    weaker = min(gains, key=gains.get)
    if gains[weaker] < 0.5 * max(gains.values()):
        raise SampleError(f"channel {weaker} gain {gains[weaker]:.4g} is less than half the other's")
    return gains


def settled_samples(record):
    inputs = numpy.column_stack([record["sourcep"], record["sourcen"]])
    same = numpy.max(numpy.abs(numpy.diff(inputs, axis=0)), axis=1) < SAME_INPUT_V
    settled = numpy.zeros(len(inputs), dtype=bool)
    settled[1:-1] = same[:-1] & same[1:]
    return settled


def settled_gain(record):
    """Differential gain between the lowest and highest settled differential input."""
    source, held = record["source"], record["held"]
    settled = settled_samples(record)
    if not settled.any():
        raise SampleError("the record has no settled sample")
    low, high = numpy.min(source[settled]), numpy.max(source[settled])
    if high - low < 0.05:
        raise SampleError("the record has no differential step between settled samples")
    at_low = settled & (numpy.abs(source - low) < SAME_INPUT_V)
    at_high = settled & (numpy.abs(source - high) < SAME_INPUT_V)
    if not at_low.any() or not at_high.any():
        raise SampleError("the record has no settled sample at one of its differential levels")
    gain = (numpy.mean(held[at_high]) - numpy.mean(held[at_low])) / (high - low)
    if gain <= 0:
        raise SampleError(f"differential gain {gain:.4g} is not positive")
    return gain


def plateaus(record):
    """Runs of consecutive samples with the same inputs on both channels, as index arrays."""
    inputs = numpy.column_stack([record["sourcep"], record["sourcen"]])
    moves = numpy.max(numpy.abs(numpy.diff(inputs, axis=0)), axis=1) > SAME_INPUT_V
    edges = [0, *(numpy.nonzero(moves)[0] + 1), len(inputs)]
    return [numpy.arange(first, last) for first, last in zip(edges[:-1], edges[1:])]


def spectrum(values):
    """Peak amplitude in every bin from DC to half the sample rate."""
    count = len(values)
    amplitudes = 2 * numpy.abs(numpy.fft.rfft(values)) / count
    amplitudes[0] /= 2
    if count % 2 == 0:
        amplitudes[-1] /= 2
    return amplitudes


def folded_bin(index, count):
    index %= count
    return min(index, count - index)


# kinds

def ramp_figures(record):
    errors, gain = sampled.endpoint_errors(record["source"], record["held"])
    channel_gains(record)
    return {"inl_mv": 1e3 * sampled.input_referred(numpy.max(numpy.abs(errors)), gain), "gain": gain}


def sine_figures(record):
    slope = numpy.polyfit(record["source"], record["held"], 1)[0]
    if slope <= 0:
        raise SampleError(f"differential gain {slope:.4g} is not positive")
    channel_gains(record)
    return sampled.trimmed_fit_error(record["source"], record["held"])


def sfdr_figures(record, cycles):
    """Fundamental against the largest other bin of the held spectrum, DC left out.

    Cycles and samples must be coprime, because otherwise harmonics fold onto
    the fundamental or onto each other.  The spur is named by the lowest
    harmonic that folds onto its bin.
    """
    source, held = record["source"], record["held"]
    count = len(held)
    if cycles < 1 or 2 * cycles >= count:
        raise SampleError(f"{count} samples cannot hold {cycles} periods below half the sample rate")
    if math.gcd(cycles, count) != 1:
        raise SampleError(f"{cycles} periods in {count} samples are not coprime")

    # coherence of the record
    drive = spectrum(source)
    if numpy.argmax(drive[1:]) + 1 != cycles:
        raise SampleError(f"the differential source has its largest bin at {numpy.argmax(drive[1:]) + 1}, "
                          f"not at {cycles}")
    leakage = numpy.delete(drive, [0, cycles])
    if numpy.max(leakage) > SOURCE_LEAKAGE * drive[cycles]:
        raise SampleError(f"the differential source is not coherent with {count} samples "
                          f"(leakage {numpy.max(leakage) / drive[cycles]:.3g} of the fundamental)")

    # spectrum of the held output
    amplitudes = spectrum(held)
    spurs = amplitudes.copy()
    spurs[[0, cycles]] = 0
    spur_bin = int(numpy.argmax(spurs))
    if amplitudes[cycles] <= spurs[spur_bin]:
        raise SampleError(f"the fundamental is not the largest bin (bin {spur_bin} is)")
    response = numpy.fft.rfft(held)[cycles] / numpy.fft.rfft(source)[cycles]
    if response.real <= 0:
        raise SampleError("the differential output is inverted against the source")
    channel_gains(record)
    if spurs[spur_bin] <= 0:
        raise SampleError("the held spectrum has no spur at all")
    harmonic = next(order for order in range(2, count + 1) if folded_bin(order * cycles, count) == spur_bin)
    return {"sfdr_db": 20 * numpy.log10(amplitudes[cycles] / spurs[spur_bin]), "spur_harmonic": harmonic}


def common_mode_figures(record):
    """Largest change of the settled differential output across a common-mode step, input-referred.

    Each plateau is taken as the mean of its settled samples, and a step
    between two plateaus at the same differential input is a common-mode step.
    """
    gain = settled_gain(record)
    source, held = record["source"], record["held"]
    common = (record["sourcep"] + record["sourcen"]) / 2
    settled = settled_samples(record)
    changes = {}
    runs = plateaus(record)
    for before, after in zip(runs[:-1], runs[1:]):
        level = source[before[0]]
        if abs(source[after[0]] - level) > SAME_INPUT_V or abs(common[after[0]] - common[before[0]]) < STEP_V:
            continue
        means = []
        for run in (before, after):
            inside = run[settled[run]]
            if len(inside) == 0:
                raise SampleError(f"the plateau at sample {run[0]} has no settled sample")
            means.append(numpy.mean(held[inside]))
        changes.setdefault(round(level, 3), []).append(abs(means[1] - means[0]))
    for level in (numpy.min(source), numpy.max(source)):
        if round(level, 3) not in changes:
            raise SampleError(f"no common-mode step at a differential input of {level:.3g} V")
    worst = max(max(values) for values in changes.values())
    channel_gains(record)
    return {"common_mode_mv": 1e3 * sampled.input_referred(worst, gain), "gain": gain}


def supply_figures(record, tone_count, cycles):
    """Input-referred tone of the differential output at the supply ripple frequency.

    The gain is taken from the settled samples before the last tone_count.
    The tone record must hold the differential input well away from zero,
    because there the two channels carry the same tone and it cancels.
    """
    if len(record["source"]) <= tone_count:
        raise SampleError(f"{len(record['source'])} samples leave no gain record "
                          f"before the {tone_count} tone samples")
    for name in CHANNELS:
        if numpy.ptp(record["source" + name][-tone_count:]) > SAME_INPUT_V:
            raise SampleError(f"the input of channel {name} moves during the tone record")
    level = numpy.mean(record["source"][-tone_count:])
    if abs(level) < TONE_INPUT_V:
        raise SampleError(f"the differential input is {1e3 * level:.3g} mV during the tone record")
    steps = {name: record[name][:-tone_count] for name in ("sourcep", "sourcen", "heldp", "heldn")}
    gain = settled_gain(channel_pair(**steps))
    figures = sampled.supply_rejection(record["source"], record["held"], record["supply"], tone_count, cycles, gain)
    channel_gains(record)
    return {"tone_mv": figures["tone_uv"] / 1e3, "ripple_mv": figures["ripple_mv"], "gain": figures["gain"]}


def settle_figures(record):
    """Settling error of the differential output at antiphase and common-mode steps, at the outputs."""
    settled_gain(record)
    channel_gains(record)
    change = numpy.abs(numpy.diff(record["source"]))
    common = numpy.abs(numpy.diff((record["sourcep"] + record["sourcen"]) / 2))
    if not numpy.any(change > STEP_V):
        raise SampleError("no antiphase step found")
    if not numpy.any((common > STEP_V) & (change < SAME_INPUT_V)):
        raise SampleError("no common-mode step found")
    inputs = numpy.column_stack([record["sourcep"], record["sourcen"]])
    figures = sampled.line_excursion(record.get("lines", {}))
    figures.update(sampled.settling_error(inputs, record["held"], threshold=STEP_V))
    return figures


def powerup_figures(record, reference):
    """Each channel and the difference against the same samples of the reference run, at the outputs."""
    channels = [sampled.run_difference(record["held" + name], reference["held" + name])["error_mv"]
                for name in CHANNELS]
    difference = sampled.run_difference(record["held"], reference["held"])["error_mv"]
    return {"error_mv": max(channels), "difference_mv": difference}


def offset_figures(record):
    return sampled.held_offset(record["source"], record["held"])


NAMES = {
    "ramp": ("inl_mv", "gain"),
    "sine": ("fit_error_mv",),
    "sfdr": ("sfdr_db", "spur_harmonic"),
    "common": ("common_mode_mv", "gain"),
    "supply": ("tone_mv", "ripple_mv", "gain"),
    "settle": ("error_mv", "steps", "line_excursion_mv", "vbp1_excursion_mv",
               "vbn2_excursion_mv", "vbp3_excursion_mv"),
    "powerup": ("error_mv", "difference_mv"),
    "offset": ("offset_mv",),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=sorted(NAMES))
    parser.add_argument("--start", type=float, help="first sampling edge taken, s")
    parser.add_argument("--after-release", type=float,
                        help="take the first sampling edge this long after en rises, s (powerup)")
    parser.add_argument("--count", type=int, required=True, help="samples taken")
    parser.add_argument("--tone-count", type=int, default=64,
                        help="last samples that hold the input under the supply ripple (supply)")
    parser.add_argument("--cycles", type=int, default=7,
                        help="sine periods (sfdr) or ripple periods in the tone record (supply)")
    parser.add_argument("--waves", help="waveform file (default: waves.txt in $SIGNOFF_DIR)")
    parser.add_argument("--reference", help="waveform file of the reference run, for powerup "
                        "(default: reference.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = arguments.waves or os.path.join(folder, "waves.txt")
    if (arguments.start is None) == (arguments.after_release is None):
        parser.error("give exactly one of --start and --after-release")
    kind = arguments.kind
    try:
        waves = sampled.load_waves(path, COLUMNS)
        start = arguments.start
        if arguments.after_release is not None:
            start = sampled.release_instant(waves) + arguments.after_release
        record = differential_samples(waves, start, arguments.count)
        if kind == "powerup":
            reference = sampled.load_waves(arguments.reference or os.path.join(folder, "reference.txt"), COLUMNS)
            figures = powerup_figures(record, differential_samples(reference, start, arguments.count))
        elif kind == "sfdr":
            figures = sfdr_figures(record, arguments.cycles)
        elif kind == "supply":
            figures = supply_figures(record, arguments.tone_count, arguments.cycles)
        else:
            figures = {"ramp": ramp_figures, "sine": sine_figures, "common": common_mode_figures,
                       "settle": settle_figures, "offset": offset_figures}[kind](record)
    except (OSError, SampleError) as error:
        print(f"error: {kind}: {error}", file=sys.stderr)
        return 1
    for name in NAMES[kind]:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
