from devices import (MET1, MET2, MET3, MET4, NWELL, TAP_WIDTH, WELL_SPACE, Drawing, bus_vias, clock_drops,
                     drains_down, gate_entry, gate_pin_down, mim_array, mos_row, snap, sources_up, stack_to_met4,
                     tap_row, via1, via2, well_tap_column)


def draw_stage1(layout):
    drawing = Drawing(layout, "vetsample_stage1")
    height = 25.0
    rail = 0.8
    middle = 9.0
    hold_y = 7.635

    # follower in its own well on follow, gates strapped below
    follower = mos_row(drawing, 3.0, middle - 5.0, "p", 10.0, 0.18, 12, dummies=1, gate_side="bottom")
    follower_tap_x = snap(follower.right + 0.3)
    well_tap_column(drawing, follower_tap_x, follower.bottom, follower.top)
    follower_well_right = snap(follower_tap_x + TAP_WIDTH + 0.4)
    drawing.box(NWELL, snap(follower.left - 0.4), snap(follower.bottom - 0.4), follower_well_right,
                snap(follower.top + 0.9))

    # source units in the vdd well, gates strapped below
    left_tap_x = snap(follower_well_right + WELL_SPACE + 0.4)
    source_x = snap(left_tap_x + TAP_WIDTH + 0.3)
    source = mos_row(drawing, source_x, middle - 4.0, "p", 8.0, 1.0, 16, dummies=1, gate_side="bottom")
    source_tap_x = snap(source.right + 0.3)
    for x in (left_tap_x, source_tap_x):
        well_tap_column(drawing, x, source.bottom, source.top)
        drawing.box(MET1, x + 0.09, source.top, x + 0.32, height - rail)
    source_well_right = snap(source_tap_x + TAP_WIDTH + 0.4)

    # track switch, nfet on the substrate and pfet in the vdd well above it
    switch_x = snap(source_well_right + 2.8)
    # two fingers each with hold1 in the middle, so little of hold1 lies in the vdd well
    switch_n = mos_row(drawing, switch_x, 10.0, "n", 1.5, 0.15, 2, gate_side="bottom")
    switch_p = mos_row(drawing, switch_x, 13.75, "p", 4.0, 0.15, 2, gate_side="top")
    for x in switch_n.columns:
        drawing.box(MET1, x - 0.115, switch_n.top, x + 0.115, switch_p.bottom)
    follow_x, hold_x, follow_end_x = switch_n.columns

    # hold capacitor
    sheet_x = snap(switch_p.right + 2.5)
    hold = mim_array(drawing, sheet_x, 3.0, 2, 2)
    width = snap(hold.sheet[2] + 1.0)

    # wells, rails and taps
    well_top = height - 0.05
    drawing.box(NWELL, snap(left_tap_x - 0.4), snap(source.bottom - 0.4), source_well_right, well_top)
    drawing.box(NWELL, snap(switch_x - 0.4), snap(switch_p.bottom - 0.4), snap(switch_p.right + 0.4), well_top)
    drawing.box(NWELL, snap(left_tap_x - 0.4), snap(height - 3.0), snap(switch_p.right + 0.4), well_top)
    tap_row(drawing, snap(left_tap_x - 0.1), snap(switch_p.right + 0.1), height - 0.7, "n")
    drawing.pin(MET1, "vss", 0.0, 0.0, width, rail)
    drawing.pin(MET1, "vdd", 0.0, height - rail, width, height)
    tap_row(drawing, 0.3, width - 0.3, 0.2, "p")
    for x in range(int(hold.sheet[0] + 1.0), int(hold.sheet[2] - 0.5), 2):
        via1(drawing, x, 0.4)
        via2(drawing, x, 0.4)
    drawing.box(MET2, hold.sheet[0], 0.2, hold.sheet[2], 0.6)
    drawing.box(MET3, hold.sheet[0], 0.2, hold.sheet[2], hold.sheet[1] + 0.1)

    # follower drains down to vss on met2, under the follow bus
    drains_down(drawing, follower)

    # follow bus from the follower to the switch
    drawing.box(MET2, follower.columns[0] - 0.15, middle - 0.15, follow_x + 0.15, middle + 0.15)
    bus_vias(drawing, middle, (follower, "source"), (source, "drain"))
    via1(drawing, follower_tap_x + TAP_WIDTH / 2, middle)
    via1(drawing, follow_x, switch_n.bottom + 0.9)
    drawing.box(MET2, follow_x - 0.15, middle, follow_x + 0.15, switch_n.bottom + 0.9)
    via1(drawing, follow_end_x, switch_n.bottom + 0.9)
    drawing.box(MET2, follow_x, switch_n.bottom + 0.75, follow_end_x, switch_n.bottom + 1.05)

    # source units: sources up to vdd, gates down to the vbp1 pin
    sources_up(drawing, source, height - rail)
    gate_pin_down(drawing, source, "vbp1")

    # vin in from the left edge to the follower gate strap
    gate_entry(drawing, follower, "vin", 0.15)

    # clocks down from the top edge, on the follow side of the switch
    phi1_x = snap(follow_x - 2.3)
    phi1_b_x = snap(follow_x - 1.5)
    clock_drops(drawing, ("phi1", "phi1_b"), (phi1_x, phi1_b_x), switch_n, switch_p, height)

    # switch gates, one wire each
    via1(drawing, phi1_x, switch_n.gate_y)
    via1(drawing, phi1_b_x, switch_p.gate_y)

    # hold1 from the switch, under the capacitor sheet to the right edge
    hold_exit = snap(switch_n.bottom + 2.1)
    turn_x = snap(follow_end_x + 0.8)
    via1(drawing, hold_x, hold_exit)
    drawing.box(MET2, hold_x - 0.15, hold_exit - 0.15, turn_x + 0.15, hold_exit + 0.15)
    drawing.box(MET2, turn_x - 0.15, hold_y, turn_x + 0.15, hold_exit)
    drawing.box(MET2, turn_x - 0.15, hold_y - 0.15, width, hold_y + 0.15)
    drawing.pin(MET2, "hold1", width - 0.6, hold_y - 0.15, width, hold_y + 0.15)

    # hold1 up to the top plates
    spine_y = (hold.spine[1] + hold.spine[3]) / 2
    riser_x = snap(hold.sheet[0] - 0.8)
    drawing.box(MET2, riser_x - 0.15, hold_y, riser_x + 0.15, spine_y)
    stack_to_met4(drawing, riser_x, spine_y)
    drawing.box(MET4, riser_x - 0.3, hold.spine[1], hold.sheet[0], hold.spine[3])
    drawing.hold = hold
    drawing.hold_area = (riser_x - 0.3, hold.sheet[1], hold.sheet[2], hold.sheet[3])
    return drawing
