import klayout.db as kdb

from devices import MET1, MET2, MET3, MET4, MET5, MIM_UNIT, Drawing, nm, snap, stack_to_met4, via1, via2, via4


def port(block, name, x, y):
    """Centre of a block's port pin once the block is placed at (x, y)."""
    _, x1, y1, x2, y2 = block.ports[name]
    return snap(x + (x1 + x2) / 2), snap(y + (y1 + y2) / 2)


def wire(drawing, layer, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire of the given width between two centre points."""
    half = width / 2
    drawing.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def draw_row(drawing, blocks, x, y, suffix=""):
    """Stage 1, stage 2 and the output follower placed left to right from (x, y) and joined.

    Returns the x of each block and the y of the output, which is raised so that hold2 runs
    straight across.
    """
    stage1, stage2, output = (blocks[name] for name in (
        "vetsample_stage1", "vetsample_stage2", "vetsample_output"))
    gap = 2.0
    stage1_x = x
    stage2_x = snap(stage1_x + stage1.bbox()[2] + gap)
    output_x = snap(stage2_x + stage2.bbox()[2] + gap)
    output_y = snap(y + port(stage2, "hold2", 0, 0)[1] - port(output, "hold2", 0, 0)[1])
    drawing.place(stage1, stage1_x, y)
    drawing.place(stage2, stage2_x, y)
    drawing.place(output, output_x, output_y)

    # rails across the gaps
    for name in ("vss", "vdd"):
        _, _, y1, _, y2 = stage1.ports[name]
        y1, y2 = y + y1, y + y2
        drawing.box(MET1, stage2_x - gap, y1, stage2_x, y2)
        drawing.box(MET1, output_x - gap, y1, output_x - gap + 1.4, y2)
        _, _, z1, _, z2 = output.ports[name]
        drawing.box(MET1, output_x - gap + 0.6, min(y1, output_y + z1), output_x - gap + 1.4,
                    max(y2, output_y + z2))
        drawing.box(MET1, output_x - gap + 0.6, output_y + z1, output_x, output_y + z2)

    # hold1 and hold2 across the gaps, hold2 between the vss guards of its two blocks
    hold1_y = port(stage1, "hold1", stage1_x, y)[1]
    wire(drawing, MET2, stage2_x - gap, hold1_y, stage2_x, hold1_y, 0.3)
    drawing.label(MET2, "hold1" + suffix, stage2_x - gap / 2, hold1_y)
    hold2_y = port(stage2, "hold2", stage2_x, y)[1]
    wire(drawing, MET2, output_x - gap, hold2_y, output_x, hold2_y, 0.3)
    for y1, y2 in ((hold2_y - 1.1, hold2_y - 0.7), (hold2_y + 0.7, hold2_y + 1.1)):
        drawing.box(MET2, output_x - gap, y1, output_x, y2)
    drawing.label(MET2, "hold2" + suffix, output_x - gap / 2, hold2_y)

    # met5 plane on vss over both hold arrays, tied down through the corner dummies' top plates,
    # so that no chip-level wire passes over hold1 or hold2
    for block, block_x in ((stage1, stage1_x), (stage2, stage2_x)):
        x1, y1, x2, y2 = block.hold_area
        drawing.box(MET5, block_x + x1 - 0.5, y + y1 - 0.5, block_x + x2 + 0.5, y + y2 + 0.5)
        columns = sorted({x for x, _ in block.hold.dummies})
        rows = sorted({y for _, y in block.hold.dummies})
        for column in (columns[0], columns[-1]):
            for row in (rows[0], rows[-1]):
                via4(drawing, block_x + column + MIM_UNIT / 2, y + row + MIM_UNIT / 2)
    return stage1_x, stage2_x, output_x, output_y


def draw_top(layout, blocks):
    drawing = Drawing(layout, "vetsample")
    bias, stage1, stage2, output, clocks = (blocks[name] for name in (
        "vetsample_bias", "vetsample_stage1", "vetsample_stage2", "vetsample_output", "vetsample_clocks"))
    edge = 3.0

    # signal row, bias block below it and clock generator above
    stage1_x, stage2_x, output_x, output_y = draw_row(drawing, blocks, edge, 0.0)
    bias_y = snap(-bias.bbox()[3] - 4.0)
    clocks_y = 29.0
    drawing.place(bias, edge, bias_y)
    drawing.place(clocks, edge, clocks_y)
    right = snap(output_x + output.bbox()[2] + 1.0)

    # bias lines up from the bias block, each on its own met3 track
    # vbp1 and vbp3 run over a vdd plate, because wiring capacitance from a pfet line to any net
    # but vdd holds the line off the supply ripple
    line_tracks = {"vcascode": -0.85, "vbp1": -1.5, "vbp3": -2.2, "vbn2": -3.3}
    track_ends = []
    for name, block, block_x, block_y in (
            ("vbp1", stage1, stage1_x, 0.0), ("vbn2", stage2, stage2_x, 0.0), ("vbp3", output, output_x, output_y),
            ("vcascode", stage2, stage2_x, 0.0)):
        x1, y1 = port(bias, name, edge, bias_y)
        x2, y2 = port(block, name, block_x, block_y)
        track_y = line_tracks[name]
        track_ends.append((name, x1, x2))
        wire(drawing, MET2, x1, y1, x1, track_y, 0.3)
        via2(drawing, x1, track_y)
        wire(drawing, MET3, x1, track_y, x2, track_y, 0.3)
        via2(drawing, x2, track_y)
        wire(drawing, MET2, x2, track_y, x2, y2, 0.3)
        drawing.label(MET3, name, (x1 + x2) / 2, track_y)

    # vbp1 carried on along its track to the stage-2 limiter units
    x1, _ = port(stage1, "vbp1", stage1_x, 0.0)
    x2, y2 = port(stage2, "vbp1", stage2_x, 0.0)
    track_y = line_tracks["vbp1"]
    wire(drawing, MET3, x1, track_y, x2, track_y, 0.3)
    via2(drawing, x2, track_y)
    wire(drawing, MET2, x2, track_y, x2, y2, 0.3)

    # vdd plate under the pfet lines, and up under the vbp3 riser to the raised output follower
    vdd_x = 1.7
    line_right = max(max(x1, x2) for _, x1, x2 in track_ends)
    drawing.box(MET1, 1.3, -2.9, snap(line_right + 1.0), -0.3)
    stack_to_met4(drawing, vdd_x, -1.7)
    riser_x = next(x2 for name, _, x2 in track_ends if name == "vbp3")
    drawing.box(MET1, riser_x - 0.6, -0.3, riser_x + 0.6, snap(output_y - 0.4))

    # clock channel above the signal row, over a vss shield
    shield_y = 25.45
    shield_end = snap(port(stage2, "phi2_b", stage2_x, 0.0)[0] + 1.2)
    wire(drawing, MET3, 0.35, shield_y, shield_end, shield_y, 0.3)
    for index, (name, block, block_x) in enumerate((
            ("phi1", stage1, stage1_x), ("phi2", stage2, stage2_x),
            ("phi1_b", stage1, stage1_x), ("phi2_b", stage2, stage2_x))):
        x1, y1 = port(clocks, name, edge, clocks_y)
        x2, y2 = port(block, name, block_x, 0.0)
        turn_x = snap(x1 + 0.7 * (index + 1))
        track_y = {"phi1": 26.1, "phi1_b": 26.8, "phi2": 27.5, "phi2_b": 28.2}[name]
        wire(drawing, MET2, x1, y1, turn_x, y1, 0.3)
        wire(drawing, MET2, turn_x, y1, turn_x, track_y, 0.3)
        via2(drawing, turn_x, track_y)
        wire(drawing, MET3, turn_x, track_y, x2, track_y, 0.3)
        via2(drawing, x2, track_y)
        wire(drawing, MET2, x2, track_y, x2, y2, 0.3)
        drawing.label(MET3, name, (turn_x + x2) / 2, track_y)

    # vss up the left edge on met1, tied to every block and to the shield
    vss_x = 0.35
    bottom = bias_y
    top = clocks_y + clocks.ports["vss"][4]
    wire(drawing, MET1, vss_x, bottom, vss_x, top, 0.7)
    for block, block_y in ((bias, bias_y), (stage1, 0.0), (clocks, clocks_y)):
        _, _, y1, _, y2 = block.ports["vss"]
        drawing.box(MET1, vss_x, block_y + y1, edge, block_y + y2)
    via1(drawing, vss_x, shield_y)
    via2(drawing, vss_x, shield_y)
    drawing.pin(MET1, "vss", 0.0, 1.0, 0.7, 3.0)

    # vdd up the left side on met4
    _, _, y1, _, y2 = bias.ports["vdd"]
    low = bias_y + (y1 + y2) / 2
    _, _, y1, _, y2 = clocks.ports["vdd"]
    high = clocks_y + (y1 + y2) / 2
    wire(drawing, MET4, vdd_x, low, vdd_x, high, 0.8)
    for block, block_y in ((bias, bias_y), (stage1, 0.0), (clocks, clocks_y)):
        _, _, y1, _, y2 = block.ports["vdd"]
        stack_to_met4(drawing, vdd_x, block_y + (y1 + y2) / 2)
        drawing.box(MET1, vdd_x - 0.3, block_y + y1, edge, block_y + y2)
    drawing.pin(MET4, "vdd", 0.0, 10.0, vdd_x + 0.4, 11.0)

    # en to the bias block and the clock generator, up the left side on met4
    en_x = 2.6
    _, en_low = port(bias, "en", edge, bias_y)
    _, en_high = port(clocks, "en", edge, clocks_y)
    wire(drawing, MET4, en_x, en_low, en_x, en_high, 0.3)
    for y in (en_low, en_high):
        stack_to_met4(drawing, en_x, y)
        wire(drawing, MET2, en_x, y, edge, y, 0.3)
    drawing.box(MET2, 0.0, en_high - 0.15, en_x + 0.15, en_high + 0.15)
    drawing.pin(MET2, "en", 0.0, en_high - 0.15, 0.6, en_high + 0.15)

    # signal ports on the left and right edges
    for name, block, block_x, block_y in (("clk", clocks, edge, clocks_y), ("iref", bias, edge, bias_y),
                                          ("vin", stage1, stage1_x, 0.0)):
        x, y = port(block, name, block_x, block_y)
        drawing.box(MET2, 0.0, y - 0.15, x + 0.15, y + 0.15)
        drawing.pin(MET2, name, 0.0, y - 0.15, 0.6, y + 0.15)
    x, y = port(output, "vout", output_x, output_y)
    drawing.box(MET2, x - 0.15, y - 0.15, right, y + 0.15)
    drawing.pin(MET2, "vout", right - 0.6, y - 0.15, right, y + 0.15)

    # outline from 0,0, the frame that a chip-level floorplan places
    left, bottom, _, _ = drawing.bbox()
    drawing.cell.transform(kdb.Trans(-nm(left), -nm(bottom)))
    return drawing
