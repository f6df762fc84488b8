#!/usr/bin/env python3
"""Prints CLOCK_TRACKS for layout/clocks.py: the channel track of each net of the clock generator.

Nets are packed onto tracks from the left, one net after another on a track where their
spans leave 0.6 um between them. Where an nfet riser of one net passes within 0.45 um of a
pfet riser of another, the nfet net must sit on a lower track.
"""

import pathlib
import sys

import klayout.db as kdb

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import clocks  # noqa: E402
import devices  # noqa: E402

GAP = 0.6
RISER_CLEARANCE = 0.45
MOST_TRACKS = 60


def tracks(slots=clocks.CLOCK_SLOTS):
    layout = kdb.Layout()
    layout.dbu = 0.001
    drawing = devices.Drawing(layout, "clock_tracks")
    pins, width, _ = clocks.clock_devices(drawing, slots, {})
    for net in ("vdd", "vss"):
        pins.pop(net, None)

    span = {}
    for net, points in pins.items():
        xs = [point[0] for point in points]
        low, high = min(xs), max(xs)
        if net in ("clk", "en"):
            low = 0.3
        if net.startswith("phi"):
            high = width - 0.3
        span[net] = (low, high)

    below = {net: set() for net in pins}
    for upper, upper_points in pins.items():
        for lower, lower_points in pins.items():
            if upper == lower:
                continue
            for x_upper, _, kind_upper in upper_points:
                for x_lower, _, kind_lower in lower_points:
                    # risers exactly 0.45 um apart are clear, whatever the rounding of the sum that placed them
                    if kind_upper == "n" and kind_lower == "p" and abs(x_upper - x_lower) < RISER_CLEARANCE - 1e-6:
                        below[lower].add(upper)

    assigned = {}
    order = sorted(pins, key=lambda net: span[net][0])
    track = 0
    while len(assigned) < len(pins) and track < MOST_TRACKS:
        last = -1e9
        for net in order:
            if net in assigned:
                continue
            if not all(other in assigned and assigned[other] < track for other in below[net]):
                continue
            if span[net][0] - last < GAP:
                continue
            assigned[net] = track
            last = span[net][1]
        track += 1
    missing = [net for net in pins if net not in assigned]
    if missing:
        raise SystemExit(f"no track found for {', '.join(missing)}")
    return {net: assigned[net] for net in sorted(assigned, key=lambda net: (assigned[net], span[net][0]))}


def main():
    # the variant for both channels' switches, by its module's name
    if sys.argv[1:] == ["clocks_pd"]:
        import clocks_pd
        name, table = "CLOCK_PD_TRACKS", tracks(clocks_pd.CLOCK_PD_SLOTS)
    else:
        name, table = "CLOCK_TRACKS", tracks()
    print(f"{name} = {{")
    for net, track in table.items():
        print(f'    "{net}": {track},')
    print("}")


if __name__ == "__main__":
    main()
