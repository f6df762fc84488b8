from devices import (MET1, MET2, NWELL, TAP_WIDTH, WELL_SPACE, Drawing, bus_vias, drains_down, gate_entry,
                     gate_pin_down, mos_row, snap, sources_up, tap_row, via1, well_tap_column)


def draw_output(layout):
    drawing = Drawing(layout, "vetsample_output")
    height = 25.0
    rail = 0.8
    middle = 13.0

    # follower in its own well on vout, gates strapped below
    follower = mos_row(drawing, 3.4, 3.0, "p", 20.0, 0.15, 12, dummies=1, gate_side="bottom")
    tap_x = snap(follower.right + 0.3)
    well_tap_column(drawing, tap_x, follower.bottom, follower.top)
    follower_well = (snap(follower.left - 0.4), snap(follower.bottom - 0.4),
                     snap(tap_x + TAP_WIDTH + 0.4), snap(follower.top + 0.9))
    drawing.box(NWELL, *follower_well)

    # source units in the vdd well, gates strapped below
    source_x = snap(follower_well[2] + WELL_SPACE + 0.5)
    source = mos_row(drawing, source_x, middle - 4.0, "p", 8.0, 1.0, 6, dummies=1, gate_side="bottom")
    source_tap_x = snap(source.right + 0.3)
    well_tap_column(drawing, source_tap_x, source.bottom, source.top)
    drawing.box(MET1, source_tap_x + 0.09, source.top, source_tap_x + 0.32, height - rail)
    width = snap(source_tap_x + TAP_WIDTH + 1.0)
    drawing.box(NWELL, snap(source.left - 0.5), snap(source.bottom - 0.4), snap(width - 0.4), height - 0.05)
    tap_row(drawing, snap(source.left - 0.2), snap(width - 0.8), height - 0.7, "n")

    # rails and substrate taps
    drawing.pin(MET1, "vss", 0.0, 0.0, width, rail)
    drawing.pin(MET1, "vdd", 0.0, height - rail, width, height)
    tap_row(drawing, 0.3, width - 0.3, 0.2, "p")

    # follower drains down to vss on met2, under the vout bus
    drains_down(drawing, follower)

    # vout bus across both rows
    drawing.box(MET2, follower.columns[0] - 0.15, middle - 0.15, width, middle + 0.15)
    bus_vias(drawing, middle, (follower, "source"), (source, "drain"))
    via1(drawing, tap_x + TAP_WIDTH / 2, middle)
    drawing.pin(MET2, "vout", width - 0.6, middle - 0.25, width, middle + 0.25)

    # source units: sources up to vdd, gates down to the vbp3 pin
    sources_up(drawing, source, height - rail)
    gate_pin_down(drawing, source, "vbp3")

    # hold2 in from the left edge to the follower gate strap, between vss guards
    hold_y = follower.gate_y
    entry_x = gate_entry(drawing, follower, "hold2", 0.25)
    guard_end = snap(entry_x + 0.7)
    for y1, y2 in ((hold_y - 1.1, hold_y - 0.7), (hold_y + 0.7, hold_y + 1.1)):
        drawing.box(MET2, 0.0, y1, guard_end, y2)
    drawing.box(MET2, guard_end - 0.4, hold_y - 1.1, guard_end, hold_y + 1.1)
    drawing.box(MET2, 0.6, 0.4, 1.0, hold_y - 0.7)
    via1(drawing, 0.8, 0.4)
    return drawing
