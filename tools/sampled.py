#!/usr/bin/env python3
"""Ramp, sine, settling and supply figures from the held samples of a vetsample bench.

The bench writes its waveforms with ngspice's wrdata (wr_singlescale and
wr_vecnames set) into waves.txt in its run folder.  A sample is taken at each
falling edge of phi1, and its held output is read 40 ns after the next falling
edge of phi2, which starts the stage-2 hold.
"""

import argparse
import os
import sys

import numpy

TRIM_GAIN_RANGE = (0.6, 1.2)
RAMP_OFFSET_INPUT_V = 0.4
READ_DELAY_S = 40e-9
COLUMNS = {
    "supply": "v(vdd)",
    "sample_phase": "v(xdut.phi1)",
    "hold_phase": "v(xdut.phi2)",
    "source": "v(source)",
    "output": "v(vout)",
}
LINES = {
    "vbp1": "v(xdut.vbp1)",
    "vbn2": "v(xdut.vbn2)",
    "vbp3": "v(xdut.vbp3)",
}


class SampleError(Exception):
    pass


def read_waves(text, required=tuple(COLUMNS.values())):
    lines = text.splitlines()
    if not lines:
        raise SampleError("empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SampleError("waveform file has no 'time' header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SampleError(f"line {number}: unreadable: {line[:80]!r}") from None
        if len(row) != len(names):
            raise SampleError(f"line {number}: {len(row)} values for {len(names)} columns")
        rows.append(row)
    if len(rows) < 2:
        raise SampleError("waveform file has fewer than two points")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise SampleError("waveform file holds a non-finite value")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise SampleError("time does not increase")
    waves = {name: table[:, column] for column, name in enumerate(names)}
    missing = [name for name in required if name not in waves]
    if missing:
        raise SampleError(f"waveform file lacks {', '.join(missing)}")
    return waves


def crossings(time, value, level, direction):
    """Times at which value passes level, rising or falling, by linear interpolation."""
    above = value > level
    if direction == "fall":
        found = numpy.nonzero(above[:-1] & ~above[1:])[0]
    elif direction == "rise":
        found = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        raise ValueError(direction)
    share = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + share * (time[found + 1] - time[found])


def held_samples(waves, start, count, read_delay=READ_DELAY_S,
                 source=COLUMNS["source"], output=COLUMNS["output"]):
    time = waves["time"]
    level = numpy.median(waves[COLUMNS["supply"]]) / 2
    sampling = crossings(time, waves[COLUMNS["sample_phase"]], level, "fall")
    holding = crossings(time, waves[COLUMNS["hold_phase"]], level, "fall")
    sampling = sampling[sampling >= start]
    if len(sampling) < count:
        raise SampleError(f"found {len(sampling)} sampling edges after {start:g} s, need {count}")
    sampling = sampling[:count]
    reads = []
    for index, instant in enumerate(sampling):
        later = holding[holding > instant]
        if len(later) == 0:
            raise SampleError(f"sample {index} has no stage-2 hold")
        if index + 1 < count and later[0] >= sampling[index + 1]:
            raise SampleError(f"sample {index} has no stage-2 hold before the next sample")
        reads.append(later[0] + read_delay)
    reads = numpy.array(reads)
    if reads[-1] > time[-1]:
        raise SampleError("the run ends before the last read")
    return {
        "sampling": sampling,
        "reads": reads,
        "source": numpy.interp(sampling, time, waves[source]),
        "held": numpy.interp(reads, time, waves[output]),
        "supply": numpy.interp(reads, time, waves[COLUMNS["supply"]]),
        "lines": {name: numpy.interp(reads, time, waves[column])
                  for name, column in LINES.items() if column in waves},
    }


def input_referred(error, gain):
    # errors are divided by a chain gain below one, so that a figure in mV
    # reads directly against half an LSB of the input window after gain trim.
    return error / min(gain, 1.0)


def endpoint_errors(source, held):
    """Each held sample's distance from the line through the two end samples, and that line's gain."""
    span = source[-1] - source[0]
    if span <= 0:
        raise SampleError("the ramp does not rise")
    gain = (held[-1] - held[0]) / span
    if gain <= 0:
        raise SampleError(f"endpoint gain {gain:.4g} is not positive")
    return held - held[0] - gain * (source - source[0]), gain


def endpoint_figures(source, held):
    errors, gain = endpoint_errors(source, held)
    offset = held[0] + gain * (RAMP_OFFSET_INPUT_V - source[0]) - RAMP_OFFSET_INPUT_V
    return {
        "inl_mv": 1e3 * input_referred(numpy.max(numpy.abs(errors)), gain),
        "gain": gain,
        "offset_mv": 1e3 * offset,
    }


def trimmed_fit_error(source, held, gain_range=TRIM_GAIN_RANGE):
    """Largest residual after an offset and gain fit with the gain held to the trim range."""
    if numpy.ptp(source) <= 0:
        raise SampleError("the source does not move")
    gain, intercept = numpy.polyfit(source, held, 1)
    low, high = gain_range
    if not low <= gain <= high:
        gain = min(max(gain, low), high)
        intercept = numpy.mean(held - gain * source)
    residual = numpy.max(numpy.abs(held - intercept - gain * source))
    return {"fit_error_mv": 1e3 * input_referred(residual, gain), "fit_gain": gain}


def settling_error(source, held, settled_cycles=4, threshold=0.05):
    """Worst read error around every input step.

    The sample whose hold sees the step is compared with the read before it,
    which has the same input, and the first sample at the new level is
    compared with the read settled_cycles later, which has the same input.
    Both references must be undisturbed: the sample after each of them has
    the same input, so no step falls inside their stage-2 holds.  The source
    can also hold one column per input, and then a step of any of them counts.
    """
    levels = numpy.asarray(source, dtype=float).reshape(len(source), -1)
    moves = numpy.max(numpy.abs(numpy.diff(levels, axis=0)), axis=1)
    steps = numpy.nonzero(moves > threshold)[0] + 1
    if len(steps) == 0:
        raise SampleError("no input step found")
    errors = []
    for first in steps:
        held_through = first - 1
        if held_through < 1 or moves[held_through - 1] > 1e-3:
            raise SampleError(f"no settled read before the step at sample {first}")
        later = first + settled_cycles
        if later + 1 >= len(levels) or numpy.max(numpy.ptp(levels[first:later + 2], axis=0)) > 1e-3:
            raise SampleError(f"no undisturbed read {settled_cycles} cycles after the step at sample {first}")
        errors.append(abs(held[held_through] - held[held_through - 1]))
        errors.append(abs(held[first] - held[later]))
    return {"error_mv": 1e3 * max(errors), "steps": len(steps)}


def tone_amplitude(values, cycles):
    """Peak amplitude of the tone with the given number of periods in the record.

    A constant and a straight line are fitted with it, so that a slow drift
    does not leak into the tone.
    """
    count = len(values)
    if count < 4 * cycles or cycles < 1:
        raise SampleError(f"{count} samples cannot resolve {cycles} periods")
    index = numpy.arange(count)
    phase = 2 * numpy.pi * cycles * index / count
    basis = numpy.column_stack([numpy.ones(count), index / count, numpy.cos(phase), numpy.sin(phase)])
    weights = numpy.linalg.lstsq(basis, values, rcond=None)[0]
    return float(numpy.hypot(weights[2], weights[3]))


def plateau_gain(source, held):
    """Gain between the lowest and highest input level, from samples inside each plateau.

    A sample counts only when the samples before and after it have the same
    input, so neither a step in its own hold nor a fresh arrival enters.
    """
    inside = numpy.array([0 < index < len(source) - 1
                          and abs(source[index - 1] - source[index]) < 1e-3
                          and abs(source[index + 1] - source[index]) < 1e-3
                          for index in range(len(source))], dtype=bool)
    low, high = numpy.min(source), numpy.max(source)
    if high - low < 0.05:
        raise SampleError("the gain record has no input step")
    at_low = inside & (numpy.abs(source - low) < 1e-3)
    at_high = inside & (numpy.abs(source - high) < 1e-3)
    if not at_low.any() or not at_high.any():
        raise SampleError("the gain record has no settled sample at one of its levels")
    gain = (numpy.mean(held[at_high]) - numpy.mean(held[at_low])) / (high - low)
    if gain <= 0:
        raise SampleError(f"gain {gain:.4g} is not positive")
    return gain


def supply_rejection(source, held, supply, tone_count, cycles, gain=None):
    """Supply ripple over the input-referred tone of the held output at the ripple frequency.

    The last tone_count samples hold the input steady under the ripple, and
    the samples before them step the input between two levels for the gain,
    unless the caller gives the gain.
    """
    if len(source) <= tone_count:
        raise SampleError(f"{len(source)} samples leave no gain record before the {tone_count} tone samples")
    if gain is None:
        gain = plateau_gain(source[:-tone_count], held[:-tone_count])
    if numpy.ptp(source[-tone_count:]) > 1e-3:
        raise SampleError("the input moves during the tone record")
    ripple = tone_amplitude(supply[-tone_count:], cycles)
    if ripple < 1e-3:
        raise SampleError(f"no supply ripple at {cycles} periods in the record ({1e3 * ripple:.3g} mV)")
    tone = input_referred(tone_amplitude(held[-tone_count:], cycles), gain)
    if tone <= 0:
        raise SampleError("the held output carries no tone at all")
    return {
        "rejection_db": 20 * numpy.log10(ripple / tone),
        "tone_uv": 1e6 * tone,
        "ripple_mv": 1e3 * ripple,
        "gain": gain,
    }


def line_excursion(lines):
    """Spread of each bias line over the reads, and the largest of them."""
    missing = [name for name in LINES if name not in lines]
    if missing:
        raise SampleError(f"waveform file lacks the bias lines {', '.join(missing)}")
    figures = {f"{name}_excursion_mv": 1e3 * numpy.ptp(lines[name]) for name in LINES}
    figures["line_excursion_mv"] = max(figures.values())
    return figures


def release_instant(waves, column="v(en)"):
    """Time of the first rising edge of en at half the supply."""
    if column not in waves:
        raise SampleError(f"waveform file lacks {column}")
    level = numpy.median(waves[COLUMNS["supply"]]) / 2
    rising = crossings(waves["time"], waves[column], level, "rise")
    if len(rising) == 0:
        raise SampleError("en never rises")
    return rising[0]


def held_offset(source, held):
    return {"offset_mv": 1e3 * numpy.mean(held - source)}


def run_difference(held, reference):
    """Largest difference between the same samples of two runs."""
    if len(held) != len(reference):
        raise SampleError(f"{len(held)} samples against {len(reference)} in the reference run")
    return {"error_mv": 1e3 * numpy.max(numpy.abs(held - reference))}


FIGURES = {
    "ramp": (endpoint_figures, ("inl_mv", "gain", "offset_mv")),
    "sine": (trimmed_fit_error, ("fit_error_mv",)),
    "settle": (settling_error, ("error_mv", "line_excursion_mv", "vbp1_excursion_mv",
                                "vbn2_excursion_mv", "vbp3_excursion_mv")),
    "offset": (held_offset, ("offset_mv",)),
    "powerup": (None, ("error_mv",)),
    "supply": (supply_rejection, ("rejection_db", "tone_uv", "ripple_mv", "gain")),
}


def load_waves(path, required=tuple(COLUMNS.values())):
    with open(path) as handle:
        return read_waves(handle.read(), required)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=sorted(FIGURES))
    parser.add_argument("--start", type=float, help="first sampling edge taken, s")
    parser.add_argument("--after-release", type=float,
                        help="take the first sampling edge this long after en rises, s (powerup)")
    parser.add_argument("--count", type=int, required=True, help="samples taken")
    parser.add_argument("--tone-count", type=int, default=64,
                        help="last samples that hold the input under the supply ripple (supply)")
    parser.add_argument("--cycles", type=int, default=7, help="ripple periods in the tone record (supply)")
    parser.add_argument("--waves", help="waveform file (default: waves.txt in $SIGNOFF_DIR)")
    parser.add_argument("--reference", help="waveform file of the reference run, for powerup "
                        "(default: reference.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = arguments.waves or os.path.join(folder, "waves.txt")
    if (arguments.start is None) == (arguments.after_release is None):
        parser.error("give exactly one of --start and --after-release")
    try:
        waves = load_waves(path)
        start = arguments.start
        if arguments.after_release is not None:
            start = release_instant(waves) + arguments.after_release
        samples = held_samples(waves, start, arguments.count)
        function, names = FIGURES[arguments.kind]
        if arguments.kind == "powerup":
            reference = held_samples(load_waves(arguments.reference or os.path.join(folder, "reference.txt")),
                                     start, arguments.count)
            figures = run_difference(samples["held"], reference["held"])
        elif arguments.kind == "supply":
            figures = function(samples["source"], samples["held"], samples["supply"],
                               arguments.tone_count, arguments.cycles)
        elif arguments.kind == "settle":
            figures = line_excursion(samples["lines"])
            figures.update(function(samples["source"], samples["held"]))
        else:
            figures = function(samples["source"], samples["held"])
    except (OSError, SampleError) as error:
        print(f"error: {arguments.kind}: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
