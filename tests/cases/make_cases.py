#!/usr/bin/env python3
"""Writes the synthetic waveform cases of the measurement tests (ramp_bowed.waves, garbled.waves,
pd_ramp.waves, pd_garbled.waves)."""

import pathlib

import numpy

HERE = pathlib.Path(__file__).resolve().parent
PERIOD = 100e-9
SUPPLY = 1.8


def phase_points(start, samples):
    """Corner points of phi1 and phi2 for the given number of clock periods."""
    phi1 = [(start, SUPPLY)]
    phi2 = [(start, 0.0)]
    for cycle in range(samples + 1):
        edge = start + cycle * PERIOD
        phi1 += [(edge + 0.5e-9, SUPPLY), (edge + 1.5e-9, 0.0), (edge + 53e-9, 0.0), (edge + 54e-9, SUPPLY)]
        phi2 += [(edge + 3e-9, 0.0), (edge + 4e-9, SUPPLY), (edge + 50.5e-9, SUPPLY), (edge + 51.5e-9, 0.0)]
    return phi1, phi2


def waves(source_levels, held_levels, start=200e-9):
    """Waveform table of the single-ended chain, whose sample k sees source_levels[k] and reads held_levels[k]."""
    return channel_waves({"v(source)": source_levels}, {"v(vout)": held_levels}, start)


def pair_waves(sourcep, sourcen, heldp, heldn, start=200e-9):
    """Waveform table of the pseudo-differential pair, one source and one output per channel."""
    return channel_waves({"v(sourcep)": sourcep, "v(sourcen)": sourcen},
                         {"v(voutp)": heldp, "v(voutn)": heldn}, start)


def channel_waves(sources, outputs, start=200e-9):
    """Waveform table whose sample k sees level k of every source and reads level k of every output.

    Each source steps 25 ns into each stage-2 hold and each output settles
    onto its held level 10 ns after that hold starts.
    """
    samples = len(next(iter(sources.values())))
    phi1, phi2 = phase_points(start, samples)
    time = sorted({point[0] for point in phi1 + phi2} | {0.0})
    source_points = {name: [(0.0, levels[0])] for name, levels in sources.items()}
    output_points = {name: [(0.0, levels[0])] for name, levels in outputs.items()}
    for cycle in range(samples):
        edge = start + cycle * PERIOD
        for name, levels in sources.items():
            source_points[name] += [(edge - 25e-9, levels[max(cycle - 1, 0)]), (edge - 24e-9, levels[cycle])]
        for name, levels in outputs.items():
            points = output_points[name]
            points += [(edge + 51.5e-9, points[-1][1]), (edge + 61.5e-9, levels[cycle])]
    corners = {point[0] for points in [*source_points.values(), *output_points.values()] for point in points}
    time = sorted(set(time) | corners | {start + (samples + 1) * PERIOD})
    time = numpy.array([point for point in time if point >= 0])

    def trace(points):
        points = sorted(points)
        return numpy.interp(time, [point[0] for point in points], [point[1] for point in points])

    table = {
        "time": time,
        "v(vdd)": numpy.full_like(time, SUPPLY),
        "v(xdut.phi1)": trace(phi1),
        "v(xdut.phi2)": trace(phi2),
    }
    table.update({name: trace(points) for name, points in source_points.items()})
    table.update({name: trace(points) for name, points in output_points.items()})
    return table


def wrdata_text(table):
    names = list(table)
    lines = [" " + " ".join(f"{name:<17s}" for name in names)]
    for row in zip(*(table[name] for name in names)):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    return "\n".join(lines) + "\n"


def bowed_ramp(gain, bow, points):
    source = numpy.linspace(0.2, 0.6, points)
    shape = 1 - ((source - 0.4) / 0.2) ** 2
    return source, 0.35 + gain * source + bow * shape


def pair_ramp(gain, bows, points, common=0.4):
    """Differential ramp from -0.4 to +0.4 V with each channel bowed as bowed_ramp, p first."""
    difference = numpy.linspace(-0.4, 0.4, points)
    sourcep, sourcen = common + difference / 2, common - difference / 2
    held = [0.35 + gain * source + bow * (1 - ((source - 0.4) / 0.2) ** 2)
            for source, bow in zip((sourcep, sourcen), bows)]
    return sourcep, sourcen, held[0], held[1]


def garble(text):
    lines = text.splitlines()
    lines[7] = lines[7][:40] + " Error: measure out of interval"
    return "\n".join(lines) + "\n"


def main():
    source, held = bowed_ramp(0.78, 2.9e-3, 5)
    text = wrdata_text(waves(source, held))
    (HERE / "ramp_bowed.waves").write_text(text)
    (HERE / "garbled.waves").write_text(garble(text))

    text = wrdata_text(pair_waves(*pair_ramp(0.78, (2.9e-3, 1.9e-3), 9)))
    (HERE / "pd_ramp.waves").write_text(text)
    (HERE / "pd_garbled.waves").write_text(garble(text))


if __name__ == "__main__":
    main()
