from devices import (DNWELL, LI, MET1, MET2, MET3, MET4, NWELL, PSDM, SD, TAP_WIDTH, VIA2, VIA3, Drawing, bus_vias,
                     clock_drops, mim_array, mos_row, snap, sources_up, stack_to_met4, tap_column, tap_row, via1,
                     via2, well_tap_column)


def to_bus(drawing, x, y, bus_y):
    """A column taken up on met2 from y to a bus at bus_y."""
    via1(drawing, x, y)
    drawing.box(MET2, x - 0.15, y, x + 0.15, bus_y)


def to_rail(drawing, x, y, rail_y):
    """A column extended on met1 from y to a rail edge at rail_y."""
    drawing.box(MET1, x - 0.115, rail_y, x + 0.115, y)


def sheet_tie(drawing, x, y1, y2, layer):
    """One via from a met2 or met4 guard strip spanning y1 to y2 onto the met3 sheet at x."""
    cut = VIA3 if layer == MET4 else VIA2
    y = (y1 + y2) / 2
    drawing.box(cut, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def pocket(drawing, x1, y1, x2, y2):
    """An isolated p-well (x1, y1, x2, y2): deep n-well under it and an n-well ring around it.

    Returns the outer edge of the ring. The ring is left untapped, for the caller's vdd well to join.
    """
    inside, outside = 1.03, 0.4
    drawing.box(DNWELL, x1 - inside, y1 - inside, x2 + inside, y2 + inside)
    outer = (snap(x1 - inside - outside), snap(y1 - inside - outside),
             snap(x2 + inside + outside), snap(y2 + inside + outside))
    drawing.box(NWELL, outer[0], outer[1], x1, outer[3])
    drawing.box(NWELL, x2, outer[1], outer[2], outer[3])
    drawing.box(NWELL, x1, outer[1], x2, y1)
    drawing.box(NWELL, x1, y2, x2, outer[3])
    return outer


def gate_down_to_pin(drawing, x, gate_y, name):
    """A gate strap taken down on met3 at x to a met2 pin on the bottom edge."""
    via1(drawing, x, gate_y)
    via2(drawing, x, gate_y)
    drawing.box(MET3, x - 0.15, 0.3, x + 0.15, gate_y)
    via2(drawing, x, 0.3)
    drawing.pin(MET2, name, x - 0.25, 0.0, x + 0.25, 0.6)


def draw_stage2(layout):
    drawing = Drawing(layout, "vetsample_stage2")
    height = 25.0
    rail = 0.8
    sheet_x = 28.0

    # hold capacitor
    hold = mim_array(drawing, sheet_x, 0.0, 8, 4)
    sheet_x1, sheet_x2 = hold.sheet[0], hold.sheet[2]
    spine_y1, spine_y2 = hold.spine[1], hold.spine[3]
    hold_y = (spine_y1 + spine_y2) / 2
    width = snap(sheet_x2 + 1.8)

    # rails and substrate taps
    drawing.pin(MET1, "vss", 0.0, 0.0, width, rail)
    drawing.pin(MET1, "vdd", 0.0, height - rail, width, height)
    tap_row(drawing, 0.3, width - 0.3, 0.2, "p")
    tap_column(drawing, 0.25, 1.0, 18.0)
    drawing.box(MET1, 0.34, rail, 0.57, 1.0)
    drawing.box(PSDM, 0.125, 0.5, 0.785, 1.1)
    for x in range(int(sheet_x1 + 1.0), int(sheet_x2 - 0.5), 2):
        via1(drawing, x, 0.4)
        via2(drawing, x, 0.4)

    # sink
    sink = mos_row(drawing, 1.2, 2.0, "n", 4.0, 2.0, 8, dummies=1, gate_side="top")
    for index, kind in enumerate(sink.kinds):
        if kind != "drain":
            to_rail(drawing, sink.columns[index], sink.bottom, rail)
    follow_y1, follow_y2 = 6.9, 7.3

    # sink drains, one wire per unit
    to_bus(drawing, sink.columns[2], sink.top - 0.4, follow_y2)
    to_bus(drawing, sink.columns[4], sink.top - 0.4, follow_y2)
    to_bus(drawing, sink.columns[6], sink.top - 0.4, follow_y2)
    to_bus(drawing, sink.columns[8], sink.top - 0.4, follow_y2)

    # sink bias
    vbn2_x = 4.0
    via1(drawing, vbn2_x, sink.gate_y)
    drawing.box(MET2, vbn2_x - 0.15, 0.0, vbn2_x + 0.15, sink.gate_y)
    drawing.pin(MET2, "vbn2", vbn2_x - 0.25, 0.0, vbn2_x + 0.25, 0.6)

    # follower
    follower = mos_row(drawing, 1.5, 8.0, "n", 10.0, 0.5, 4, dummies=1, gate_side="bottom")
    for index, kind in enumerate(follower.kinds):
        if kind == "source":
            to_bus(drawing, follower.columns[index], follower.bottom + 0.4, follow_y2)
    via1(drawing, 0.9, follower.gate_y)
    drawing.box(MET1, 0.77, follower.gate_y - 0.145, follower.gates[0][0], follower.gate_y + 0.145)
    drawing.pin(MET2, "hold1", 0.0, follower.gate_y - 0.25, 1.06, follower.gate_y + 0.25)

    # cascode in an isolated p-well beside the follower, its body tapped on both sides
    # the cascode and limiter rows are centred on the vbp1 pin, so its drop lands between the drain risers
    cascode = mos_row(drawing, 9.9, 8.45, "n", 5.0, 0.5, 8, dummies=1, gate_side="bottom")
    body_left = snap(cascode.left - 0.3 - TAP_WIDTH)
    body_right = snap(cascode.right + 0.3)
    for x, outer in ((body_left, cascode.columns[0]), (body_right, cascode.columns[-1])):
        tap_column(drawing, x, cascode.bottom, snap(cascode.dummy_y + 0.145))
        drawing.box(MET1, x + TAP_WIDTH / 2, cascode.dummy_y - 0.145, outer, cascode.dummy_y + 0.145)
    ring = pocket(drawing, snap(body_left - 0.3), snap(cascode.bottom - 0.62),
                  snap(body_right + TAP_WIDTH + 0.3), snap(cascode.top + 0.75))

    # cascode bias up from the pin on met3, across the follow bus
    gate_down_to_pin(drawing, 12.0, cascode.gate_y, "vcascode")

    # drain node from the follower to the cascode sources
    drain_y = 11.0
    drawing.box(MET2, follower.columns[2] - 0.15, drain_y - 0.15, cascode.columns[-2] + 0.15, drain_y + 0.15)
    bus_vias(drawing, drain_y, (follower, "drain"), (cascode, "source"))

    # limiter units in a vdd well that closes the ring
    limiter = mos_row(drawing, 8.69, 15.4, "p", 8.0, 1.0, 6, dummies=1, gate_side="bottom")
    sources_up(drawing, limiter, height - rail)
    drawing.box(NWELL, ring[0], ring[3], ring[2], height - 0.05)
    tap_row(drawing, snap(ring[0] + 0.2), snap(ring[2] - 0.2), height - 0.7, "n")

    # ring tapped to vdd down its left side
    # the column's tap abuts the top row, and its li is carried on to the row's li to avoid a notch
    ring_tap_x = snap(ring[0] + 0.2)
    well_tap_column(drawing, ring_tap_x, snap(ring[1] + 0.6), height - 0.7)
    drawing.box(LI, ring_tap_x + 0.12, height - 0.75, ring_tap_x + 0.29, height - 0.5)

    # limiter gates down to the vbp1 pin on met3
    gate_down_to_pin(drawing, snap((limiter.gates[0][0] + limiter.gates[-1][1]) / 2), limiter.gate_y, "vbp1")

    # limit node from the cascode drains up to the limiter drains
    limit_y = 16.0
    drains = [x for x, kind in zip(cascode.columns + limiter.columns, cascode.kinds + limiter.kinds)
              if kind == "drain"]
    drawing.box(MET2, min(drains) - 0.15, limit_y - 0.15, max(drains) + 0.15, limit_y + 0.15)
    for x, kind in zip(cascode.columns, cascode.kinds):
        if kind == "drain":
            to_bus(drawing, x, cascode.top - 0.4, limit_y)
    bus_vias(drawing, limit_y, (limiter, "drain"))

    # track switch
    hold_x = sheet_x1 - 0.8
    right = hold_x - 0.6
    switch_x = snap(right - SD / 2 - SD - 0.15)
    switch_n = mos_row(drawing, switch_x, 11.2, "n", 1.0, 0.15, 1, gate_side="bottom")
    switch_p = mos_row(drawing, switch_x, 12.75, "p", 0.5, 0.15, 1, gate_side="top")
    left = switch_n.columns[0]
    for x in switch_n.columns:
        drawing.box(MET1, x - 0.115, switch_n.top, x + 0.115, switch_p.bottom)
    drawing.box(NWELL, switch_x - 0.4, switch_p.bottom - 0.18, switch_p.right + 0.4, height - 0.1)
    tap_row(drawing, switch_x - 0.2, switch_p.right + 0.2, height - 0.7, "n")

    # follower node to the switch
    drawing.box(MET2, follower.columns[1] - 0.15, follow_y1, left + 0.15, follow_y2)
    to_bus(drawing, left, switch_n.top - 0.5, follow_y1)

    # clocks down from the top edge, on the side away from hold2
    phi2_x = snap(left - 2.3)
    phi2_b_x = snap(left - 1.5)
    clock_drops(drawing, ("phi2", "phi2_b"), (phi2_x, phi2_b_x), switch_n, switch_p, height)

    # switch gates, one wire each
    via1(drawing, phi2_x, switch_n.gate_y)
    via1(drawing, phi2_b_x, switch_p.gate_y)

    # hold2 from the switch to the array
    drawing.box(MET1, right - 0.115, hold_y - 0.15, hold_x + 0.13, hold_y + 0.15)
    stack_to_met4(drawing, hold_x, hold_y)
    drawing.box(MET4, hold_x - 0.3, spine_y1, sheet_x1, spine_y2)
    for y1, y2 in ((spine_y1 - 0.7, spine_y1 - 0.3), (spine_y2 + 0.3, spine_y2 + 0.7)):
        drawing.box(MET4, hold_x - 0.6, y1, sheet_x1 + 0.7, y2)
        sheet_tie(drawing, sheet_x1 + 0.4, y1, y2, MET4)

    # hold2 out at the right edge
    exit_x = sheet_x2 + 0.8
    drawing.box(MET4, sheet_x2, spine_y1, exit_x + 0.3, spine_y2)
    stack_to_met4(drawing, exit_x, hold_y)
    drawing.box(MET2, exit_x, hold_y - 0.15, width, hold_y + 0.15)
    drawing.pin(MET2, "hold2", width - 0.6, hold_y - 0.25, width, hold_y + 0.25)
    for y1, y2 in ((spine_y1 - 0.7, spine_y1 - 0.3), (spine_y2 + 0.3, spine_y2 + 0.7)):
        drawing.box(MET4, sheet_x2 - 0.7, y1, exit_x + 0.6, y2)
        sheet_tie(drawing, sheet_x2 - 0.3, y1, y2, MET4)
        drawing.box(MET2, sheet_x2 - 0.9, y1, width, y2)
        sheet_tie(drawing, sheet_x2 - 0.7, y1, y2, MET2)

    drawing.hold = hold
    drawing.hold_area = (hold_x - 0.6, hold.sheet[1], exit_x + 0.6, hold.sheet[3])
    return drawing
