from devices import MET1, MET2, MET3, NWELL, SD, TAP_WIDTH, Drawing, mos_row, snap, tap_row, via1, via2


def bias_vertical(drawing, layer, x, y1, y2, width=0.28):
    drawing.box(layer, x - width / 2, y1, x + width / 2, y2)


def bias_horizontal(drawing, layer, x1, x2, y, width=0.28):
    drawing.box(layer, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def bias_drop(drawing, x, y_terminal, y_trunk):
    """Terminal on met1 taken by via1 and a met2 wire to a met3 trunk."""
    via1(drawing, x, y_terminal)
    bias_vertical(drawing, MET2, x, y_terminal, y_trunk)
    via2(drawing, x, y_trunk)


def bias_width(size, units=1, dummies=0):
    count = size[2] * units + 2 * dummies
    return snap(SD * (count + 1) + size[1] * count)


def draw_bias(layout, name="vetsample_bias", line2_boost=None):
    drawing = Drawing(layout, name)

    # sizes as in the schematic: total width, length, fingers
    unit = (8, 2, 2)
    mirror_units = 4
    diode = (16, 1, 2)
    diode_units = 2
    switch = {1: (0.63, 0.15, 1), 2: (4.2, 1, 1), 3: (0.42, 0.33, 1)}
    park = (0.42, 0.15, 1)
    inverter = (0.42, 0.15, 1)
    filter_cap = {1: (20, 10, 2), 2: (10, 10, 1), 3: (20, 10, 2)}
    feed = (4, 1, 1)
    level = (0.42, 4, 1)
    level_switch = (1, 0.15, 1)
    line_cap = (24, 20, 2)

    space = 0.7
    gate_tab = 0.5
    tab_room = 0.9
    well_margin = 0.4
    ndiff_to_well = 0.5

    def place(x, y, kind, size, units=1, dummies=0, gate_side="top", first="source"):
        return mos_row(drawing, x, y, kind, snap(size[0] / size[2]), size[1], size[2] * units,
                       dummies, gate_side, first)

    def middle(row):
        return snap((row.bottom + row.top) / 2)

    def gate_centre(row):
        return snap((row.gates[0][0] + row.gates[-1][1]) / 2)

    # levels
    rail = 0.8
    lower = 1.7
    mirror_top = snap(lower + unit[0] / unit[2])
    tap_y = snap(mirror_top + 1.0)
    trunk_en = snap(mirror_top + 1.15)
    trunk_pgate = snap(mirror_top + 1.9)
    trunk_en_b = snap(mirror_top + 2.65)
    upper = snap(mirror_top + 3.3)
    line_y = snap(upper + max(1.0, max(size[0] / size[2] for size in switch.values()) / 2 + 0.55))
    upper_top = snap(upper + max([size[0] / size[2] for size in filter_cap.values()] + [diode[0] / diode[2]]))
    vdd_bottom = snap(upper_top + 0.75)
    ntap_y = snap(upper_top + 0.9)
    top = snap(upper_top + 1.55)

    # upper band, left well: line 1 capacitor, inverter, line 1
    # the pfet line capacitors sit at the two ends of the cell, so the en, pgate and en_b trunks
    # stay short and couple less to pgate
    well_left = 1.6
    x = snap(well_left + well_margin)
    filter1 = place(x, upper, "p", filter_cap[1], gate_side="bottom")
    x = snap(filter1.right + space)
    inverter_p = place(x, upper, "p", inverter, gate_side="bottom")
    x = snap(inverter_p.right + space)
    switch1_p = place(x, upper, "p", switch[1], gate_side="bottom")
    x = snap(switch1_p.right + space + tab_room)
    park1 = place(x, upper, "p", park, gate_side="bottom", first="drain")
    well_left_end = snap(park1.right + well_margin)

    # lower band: inverter, line switches, reference and mirror row
    inverter_n = place(inverter_p.left, snap(mirror_top - inverter[0] / inverter[2]), "n", inverter)
    switch1_n = place(switch1_p.left, snap(mirror_top - switch[1][0] / switch[1][2]), "n", switch[1])
    mirror_x = snap(switch1_n.right + space + tab_room)
    mirror = place(mirror_x, lower, "n", unit, units=mirror_units + 1, dummies=1)

    # substrate gap between the wells: line 2
    x = snap(well_left_end + ndiff_to_well)
    switch2 = place(x, upper, "n", switch[2], gate_side="bottom", first="drain")
    x = snap(switch2.right + space)
    park2 = place(x, upper, "n", park, gate_side="bottom", first="drain")
    x = snap(park2.right + space)
    filter2 = place(x, upper, "n", filter_cap[2])
    gap_end = filter2.right
    if line2_boost:
        boost = place(snap(filter2.right + space), upper, "n", line2_boost, gate_side="bottom")
        gap_end = boost.right

    # upper band, right well: line 3 clear of the mirror row, the diode row, the line 3 capacitor
    line3_span = bias_width(park) + space
    well_right = max(snap(gap_end + ndiff_to_well), snap(mirror.right + space - line3_span - well_margin))
    x = snap(well_right + well_margin)
    park3 = place(x, upper, "p", park, gate_side="bottom")
    x = snap(park3.right + space)
    switch3_p = place(x, upper, "p", switch[3], gate_side="bottom", first="drain")
    x = snap(switch3_p.right + space + tab_room)
    diodes = place(x, upper, "p", diode, units=diode_units, dummies=1, gate_side="bottom")
    x = snap(diodes.right + space)
    filter3 = place(x, upper, "p", filter_cap[3], gate_side="bottom")
    x = snap(filter3.right + space)
    feed_row = place(x, upper, "p", feed, gate_side="bottom")
    x = snap(feed_row.right + space)
    park4 = place(x, upper, "p", park, gate_side="bottom")
    well_right_end = snap(park4.right + well_margin)
    switch3_n = place(switch3_p.left, snap(mirror_top - switch[3][0] / switch[3][2]), "n", switch[3], first="drain")

    # right end: line 4 capacitor, level diode in its own well
    # line 4 rises on one met2 riser right of the trunk ends, so it couples little to en and pgate
    line4_x = snap(well_right_end + 0.3)
    filter4 = place(snap(line4_x + 0.5), 1.2, "n", line_cap)
    level_well_right = snap(line4_x - 0.4)
    level_well_left = snap(level_well_right - bias_width(level) - 2 * well_margin)
    level_well_bottom = 1.2
    level_tap_y = snap(level_well_bottom + well_margin)
    level_row = place(snap(level_well_left + well_margin), snap(level_tap_y + TAP_WIDTH + 0.4), "p", level,
                      first="drain")
    level_well_top = snap(level_row.gate_y + 0.5)
    switch4 = place(snap(level_well_left - ndiff_to_well - bias_width(level_switch)),
                    snap(middle(level_row) - level_switch[0] / 2), "n", level_switch)
    width = snap(filter4.right + 0.6)

    # wells and taps
    # the wells reach under the gate straps of the pfet rows, so the long straps of the line
    # capacitors face vdd rather than the substrate
    well_bottom = snap(upper - 0.9)
    drawing.box(NWELL, well_left, well_bottom, well_left_end, snap(top - 0.05))
    drawing.box(NWELL, well_right, well_bottom, well_right_end, snap(top - 0.05))
    tap_row(drawing, well_left + well_margin, well_left_end - well_margin, ntap_y, "n")
    tap_row(drawing, well_right + well_margin, well_right_end - well_margin, ntap_y, "n")
    drawing.box(NWELL, level_well_left, level_well_bottom, level_well_right, level_well_top)
    level_tap = tap_row(drawing, level_row.left, level_row.right, level_tap_y, "n")
    tap_row(drawing, 0.3, width - 0.3, 0.195, "p")
    channel_tap = tap_row(drawing, 0.3, snap(filter4.left - 0.4), tap_y, "p")

    # rails, and the channel tap tied to vss at the left end and at the line 4 capacitor
    drawing.pin(MET1, "vss", 0, 0, width, rail)
    drawing.pin(MET1, "vdd", 0, vdd_bottom, width, top)
    drawing.box(MET1, 0.3, channel_tap - 0.145, filter4.columns[0], channel_tap + 0.145)
    bias_vertical(drawing, MET1, 0.45, rail, snap(channel_tap + 0.145), width=0.3)

    def to_vdd(x, y):
        drawing.box(MET1, x - 0.115, y, x + 0.115, vdd_bottom)

    def to_vss(x, y):
        drawing.box(MET1, x - 0.115, rail, x + 0.115, y)

    trunks = {trunk_en: [0.5], trunk_pgate: [], trunk_en_b: []}

    def drop(x, y, trunk):
        bias_drop(drawing, x, y, trunk)
        trunks[trunk].append(x)

    # inverter: gates tabbed out to the left to clear the output wire
    tab = snap(inverter_p.left - 0.55)
    for row in (inverter_n, inverter_p):
        drawing.box(MET1, tab - 0.15, row.gate_y - 0.145, row.gates[0][0], row.gate_y + 0.145)
        via1(drawing, tab, row.gate_y)
    bias_vertical(drawing, MET2, tab, inverter_n.gate_y, inverter_p.gate_y)
    via2(drawing, tab, trunk_en)
    trunks[trunk_en].append(tab)
    to_vss(inverter_n.columns[0], inverter_n.bottom)
    to_vdd(inverter_p.columns[0], inverter_p.top)
    output = inverter_n.columns[1]
    via1(drawing, output, middle(inverter_n))
    via1(drawing, output, middle(inverter_p))
    bias_vertical(drawing, MET2, output, middle(inverter_n), middle(inverter_p))
    via2(drawing, output, trunk_en_b)
    trunks[trunk_en_b].append(output)

    # transmission gates from pgate onto lines 1 and 3
    line_x = {}
    for name, low, high in (("vbp1", switch1_n, switch1_p), ("vbp3", switch3_n, switch3_p)):
        # via pads on columns closer than 0.46 are staggered to keep their met2 apart
        stagger = 0.2 if low.columns[1] - low.columns[0] < 0.46 else 0
        for x, kind in zip(low.columns, low.kinds):
            shift = stagger if kind == "source" else -stagger
            via1(drawing, x, middle(low) + shift)
            via1(drawing, x, middle(high) + shift)
            if kind == "source":
                bias_vertical(drawing, MET2, x, middle(low) + shift, middle(high) + shift)
                via2(drawing, x, trunk_pgate)
                trunks[trunk_pgate].append(x)
            else:
                bias_vertical(drawing, MET2, x, middle(low) + shift, max(line_y, middle(high) + shift))
                line_x[name] = x
        # the short gates leave no room between the columns, so each gate drops beside its row
        tab = snap(low.right + gate_tab)
        for row, trunk in ((low, trunk_en), (high, trunk_en_b)):
            drawing.box(MET1, row.gates[0][0], row.gate_y - 0.145, tab + 0.13, row.gate_y + 0.145)
            drop(tab, row.gate_y, trunk)

    # park devices pull lines 1 and 3 to vdd in power-down
    for name, row in (("vbp1", park1), ("vbp3", park3)):
        for x, kind in zip(row.columns, row.kinds):
            if kind == "source":
                to_vdd(x, row.top)
            else:
                via1(drawing, x, middle(row))
                bias_vertical(drawing, MET2, x, middle(row), line_y)
                bias_horizontal(drawing, MET2, min(x, line_x[name]), max(x, line_x[name]), line_y)
        drop(gate_centre(row), row.gate_y, trunk_en)

    # filter capacitors of lines 1 and 3, each line taken up over its own capacitor to its pin
    for name, row, tap_x in (("vbp1", filter1, snap(filter1.gates[0][0] + 0.5)),
                             ("vbp3", filter3, snap(filter3.gates[0][0] + 0.5))):
        for x in row.columns:
            to_vdd(x, row.top)
        via1(drawing, tap_x, row.gate_y)
        bias_vertical(drawing, MET2, tap_x, row.gate_y, top)
        bias_horizontal(drawing, MET2, min(tap_x, line_x[name]), max(tap_x, line_x[name]), line_y)
        drawing.pin(MET2, name, tap_x - 0.2, snap(top - 0.6), tap_x + 0.2, top)

    # line 2: switch from iref, park to vss, nfet filter capacitor tied down to the channel tap
    iref_x, vbn2_x = switch2.columns
    via1(drawing, iref_x, middle(switch2))
    via2(drawing, iref_x, mirror.gate_y)
    bias_vertical(drawing, MET2, iref_x, mirror.gate_y, middle(switch2))
    via1(drawing, vbn2_x, middle(switch2))
    bias_vertical(drawing, MET2, vbn2_x, middle(switch2), line_y)
    drop(gate_centre(switch2), switch2.gate_y, trunk_en)
    park2_drain, park2_source = park2.columns
    via1(drawing, park2_drain, middle(park2))
    bias_vertical(drawing, MET2, park2_drain, middle(park2), filter2.gate_y)
    bias_horizontal(drawing, MET2, vbn2_x, park2_drain, line_y)
    drawing.box(MET1, park2_source - 0.115, middle(park2) - 0.115, filter2.columns[0], middle(park2) + 0.115)
    drop(gate_centre(park2), park2.gate_y, trunk_en_b)
    for x in filter2.columns:
        drawing.box(MET1, x - 0.115, channel_tap, x + 0.115, filter2.bottom)
    pin_x = gate_centre(filter2)
    via1(drawing, pin_x, filter2.gate_y)
    bias_horizontal(drawing, MET2, park2_drain, pin_x, filter2.gate_y)
    bias_vertical(drawing, MET2, pin_x, filter2.gate_y, top)
    drawing.pin(MET2, "vbn2", pin_x - 0.2, snap(top - 0.6), pin_x + 0.2, top)

    # line 2 capacitor on en: its diffusion joins the line over the top of the row
    if line2_boost:
        for x in boost.columns:
            via1(drawing, x, middle(boost))
            bias_vertical(drawing, MET2, x, middle(boost), filter2.gate_y)
        bias_horizontal(drawing, MET2, pin_x, boost.columns[-1], filter2.gate_y)
        drop(gate_centre(boost), boost.gate_y, trunk_en)

    # reference and mirror row: sources down to vss, reference drain onto its gate
    per_unit = unit[2] // 2
    drains = [x for x, kind in zip(mirror.columns, mirror.kinds) if kind == "drain"]
    for x, kind in zip(mirror.columns, mirror.kinds):
        if kind == "source":
            to_vss(x, mirror.bottom)
    for index, x in enumerate(drains):
        if index // per_unit == mirror_units // 2:
            drawing.box(MET1, x - 0.115, mirror.top, x + 0.115, mirror.gate_y)
        else:
            drop(x, middle(mirror), trunk_pgate)

    # pfet diode row: drains onto the gate strap, sources up to vdd
    sources = [x for x, kind in zip(diodes.columns, diodes.kinds) if kind == "source"]
    for x, kind in zip(diodes.columns, diodes.kinds):
        if kind == "source":
            to_vdd(x, diodes.top)
        elif kind == "drain":
            drawing.box(MET1, x - 0.115, diodes.gate_y, x + 0.115, diodes.bottom)
    drop(sources[len(sources) // 2], diodes.gate_y, trunk_pgate)

    # line 4 riser: feed, park, capacitor and level diode
    feed_drain = feed_row.columns[1]
    park4_source, park4_drain = park4.columns
    to_vdd(feed_row.columns[0], feed_row.top)
    to_vdd(park4_source, park4.top)
    for x in (feed_drain, park4_drain):
        via1(drawing, x, middle(park4))
    bias_horizontal(drawing, MET2, feed_drain, line4_x, middle(park4))
    drop(gate_centre(feed_row), feed_row.gate_y, trunk_pgate)
    drop(gate_centre(park4), park4.gate_y, trunk_en)
    for x in filter4.columns:
        to_vss(x, filter4.bottom)
    drawing.box(MET1, line4_x - 0.13, filter4.gate_y - 0.145, filter4.gates[0][0], filter4.gate_y + 0.145)
    via1(drawing, line4_x, filter4.gate_y)
    level_drain, level_source = level_row.columns
    drawing.box(MET1, level_source - 0.115, level_tap, level_source + 0.115, level_row.bottom)
    drawing.box(MET1, level_row.right, level_tap - 0.145, line4_x, level_tap + 0.145)
    via1(drawing, line4_x, level_tap)
    bias_vertical(drawing, MET2, line4_x, level_tap, top)
    drawing.pin(MET2, "vcascode", line4_x - 0.2, snap(top - 0.6), line4_x + 0.2, top)

    # level diode drain onto its gate, switch 4 down to vss
    drawing.box(MET1, level_drain - 0.115, level_row.top, level_drain + 0.115, level_row.gate_y + 0.145)
    drawing.box(MET1, level_drain - 0.115, level_row.gate_y - 0.145, level_row.gates[0][0],
                level_row.gate_y + 0.145)
    switch4_source, switch4_drain = switch4.columns
    to_vss(switch4_source, switch4.bottom)
    drawing.box(MET1, switch4_drain, middle(level_row) - 0.115, level_drain, middle(level_row) + 0.115)
    drop(gate_centre(switch4), switch4.gate_y, trunk_en)

    # iref and en pins on the left edge, iref carried on met3 from the mirror gate strap
    iref_tap = snap(mirror.gates[0][0] + 0.3)
    via1(drawing, iref_tap, mirror.gate_y)
    via2(drawing, iref_tap, mirror.gate_y)
    via2(drawing, 0.5, mirror.gate_y)
    bias_horizontal(drawing, MET3, 0.5, max(iref_tap, iref_x), mirror.gate_y, width=0.33)
    drawing.pin(MET2, "iref", 0, mirror.gate_y - 0.2, 0.8, mirror.gate_y + 0.2)
    via2(drawing, 0.5, trunk_en)
    drawing.pin(MET2, "en", 0, trunk_en - 0.2, 0.8, trunk_en + 0.2)

    # trunks
    for y, xs in trunks.items():
        bias_horizontal(drawing, MET3, min(xs), max(xs), y, width=0.4)
    return drawing
