#!/usr/bin/env python3
"""Writes the synthetic waveform cases of the measurement tests (ramp_bowed.waves, garbled.waves)."""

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
    """Waveform table whose sample k sees source_levels[k] and reads held_levels[k].

    The source steps 25 ns into each stage-2 hold and the output settles onto
    its held level 10 ns after that hold starts.
    """
    samples = len(source_levels)
    phi1, phi2 = phase_points(start, samples)
    time = sorted({point[0] for point in phi1 + phi2} | {0.0})
    source_points = [(0.0, source_levels[0])]
    output_points = [(0.0, held_levels[0])]
    for cycle in range(samples):
        edge = start + cycle * PERIOD
        source_points += [(edge - 25e-9, source_levels[max(cycle - 1, 0)]), (edge - 24e-9, source_levels[cycle])]
        output_points += [(edge + 51.5e-9, output_points[-1][1]), (edge + 61.5e-9, held_levels[cycle])]
    time = sorted(set(time) | {point[0] for point in source_points + output_points} | {start + (samples + 1) * PERIOD})
    time = numpy.array([point for point in time if point >= 0])

    def trace(points):
        points = sorted(points)
        return numpy.interp(time, [point[0] for point in points], [point[1] for point in points])

    return {
        "time": time,
        "v(vdd)": numpy.full_like(time, SUPPLY),
        "v(xdut.phi1)": trace(phi1),
        "v(xdut.phi2)": trace(phi2),
        "v(source)": trace(source_points),
        "v(vout)": trace(output_points),
    }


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


def main():
    source, held = bowed_ramp(0.78, 2.9e-3, 5)
    text = wrdata_text(waves(source, held))
    (HERE / "ramp_bowed.waves").write_text(text)
    lines = text.splitlines()
    lines[7] = lines[7][:40] + " Error: measure out of interval"
    (HERE / "garbled.waves").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
