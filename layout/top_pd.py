import klayout.db as kdb

from devices import MET1, MET2, MET3, MET4, Drawing, nm, snap, stack_to_met4, via1, via2
from top import draw_row, port, wire

# forks left to right, tracks and feeds from the row's bottom edge
PHASES = ("phi2_b", "phi2", "phi1_b", "phi1")
PHASE_TRACKS = {"phi1": 26.1, "phi1_b": 26.8, "phi2": 27.5, "phi2_b": 28.2}
LINES = ("vcascode", "vbp1", "vbp3", "vbn2")
LINE_TRACKS = {"vcascode": -0.85, "vbp1": -2.15, "vbp3": -3.45, "vbn2": -4.75}
LINE_FEEDS = {"vcascode": -5.45, "vbp1": -6.75, "vbp3": -8.05, "vbn2": -9.35}
SHIELD = 25.45


class Mirror:
    """The drawing seen through the horizontal axis, so that channel n is drawn with channel p's coordinates."""

    def __init__(self, drawing):
        self.drawing = drawing

    def box(self, spec, x1, y1, x2, y2):
        return self.drawing.box(spec, x1, -y1, x2, -y2)

    def label(self, spec, text, x, y):
        self.drawing.label(spec, text, x, -y)

    def pin(self, spec, text, x1, y1, x2, y2):
        self.drawing.pin(spec, text, x1, -y1, x2, -y2)

    def place(self, other, x, y, mirror_x=False):
        self.drawing.place(other, x, -y, not mirror_x)


def draw_top_pd(layout, blocks):
    drawing = Drawing(layout, "vetsample_pd")
    bias, stage1, stage2, output, clocks = (blocks[name] for name in (
        "vetsample_bias", "vetsample_stage1", "vetsample_stage2", "vetsample_output", "vetsample_clocks"))
    edge = 3.0
    pitch = 0.7
    row_y = 20.3
    vss_x, vdd_x, en_x = 0.35, 1.7, 2.6

    # clock generator on the axis, its phase pins below it
    clocks_y = -5.1
    drawing.place(clocks, edge, clocks_y)

    # fork slots, a jog and a column for each net
    # every phase and bias line forks exactly on the axis, so its two branches are mirror images
    # and only the feed from the block's pin to the fork is drawn once
    slot_x = snap(edge + clocks.bbox()[2] + 0.8)
    phase_jogs, phase_forks = {}, {}
    for index, name in enumerate(PHASES):
        phase_jogs[name] = snap(slot_x + 2 * index * pitch)
        phase_forks[name] = snap(phase_jogs[name] + pitch)
    slot_x = snap(phase_forks[PHASES[-1]] + pitch)
    line_forks, line_jogs = {}, {}
    for index, name in enumerate(LINES):
        line_forks[name] = snap(slot_x + 2 * index * pitch)
        line_jogs[name] = snap(line_forks[name] + pitch)

    # bias block beyond the forks
    en_drop = snap(line_jogs[LINES[-1]] + 0.8)
    iref_drop = snap(en_drop + 1.0)
    bias_x = snap(iref_drop + 0.8)
    bias_y = snap(-bias.bbox()[3] / 2)
    drawing.place(bias, bias_x, bias_y)
    stage1_x = snap(phase_forks[PHASES[-1]] + 3.0)

    # phase feeds
    for name in PHASES:
        x, y = port(clocks, name, edge, clocks_y)
        jog_x, fork_x = phase_jogs[name], phase_forks[name]
        drawing.box(MET2, x, y - 0.15, jog_x, y + 0.15)
        via2(drawing, jog_x, y)
        # the jog is as wide as the via pad, to leave no notch under the fork segment
        wire(drawing, MET3, jog_x, y, jog_x, 0.0, 0.33)
        wire(drawing, MET3, jog_x, 0.0, fork_x, 0.0, 0.3)
        drawing.label(MET3, name, (jog_x + fork_x) / 2, 0.0)

    # bias feeds
    for name in LINES:
        x, y = port(bias, name, bias_x, bias_y)
        feed_y = row_y + LINE_FEEDS[name]
        fork_x, jog_x = line_forks[name], line_jogs[name]
        wire(drawing, MET2, x, y, x, feed_y, 0.3)
        via2(drawing, x, feed_y)
        wire(drawing, MET3, jog_x, feed_y, x, feed_y, 0.3)
        wire(drawing, MET3, jog_x, feed_y, jog_x, 0.0, 0.3)
        wire(drawing, MET3, fork_x, 0.0, jog_x, 0.0, 0.3)
        via2(drawing, fork_x, 0.0)
        drawing.label(MET3, name, (fork_x + jog_x) / 2, 0.0)
    pins = {name: port(bias, name, bias_x, bias_y)[0] for name in LINES}
    feed_right = snap(max(pins.values()) + 1.0)

    # vdd plate under the forks, joined to the bias block's vdd strap
    drawing.box(MET1, line_forks[LINES[0]] - 0.5, bias_y + bias.ports["vss"][4] + 0.3, line_jogs[LINES[-1]] + 0.3,
                bias_y + bias.ports["vdd"][2])

    # channels
    def channel(side, suffix):
        _, stage2_x, output_x, output_y = draw_row(side, blocks, stage1_x, row_y, suffix)
        right = snap(output_x + output.bbox()[2] + 1.0)

        # bias branches
        for name in LINES:
            x = line_forks[name]
            wire(side, MET2, x, 0.0, x, row_y + LINE_TRACKS[name], 0.3)
            via2(side, x, row_y + LINE_TRACKS[name])
        ends = {}
        for name, block, block_x, block_y in (
                ("vbp1", stage1, stage1_x, row_y), ("vbp1", stage2, stage2_x, row_y),
                ("vbn2", stage2, stage2_x, row_y), ("vcascode", stage2, stage2_x, row_y),
                ("vbp3", output, output_x, output_y)):
            x, y = port(block, name, block_x, block_y)
            track_y = row_y + LINE_TRACKS[name]
            wire(side, MET3, line_forks[name], track_y, x, track_y, 0.3)
            via2(side, x, track_y)
            wire(side, MET2, x, track_y, x, y, 0.3)
            ends[name] = max(ends.get(name, x), x)

        # vdd plates under the pfet lines
        # vbn2's track and feed stay off them, as in the single-ended cell
        side.box(MET1, 1.3, row_y - 4.35, snap(max(ends.values()) + 1.0), row_y - 0.3)
        stack_to_met4(side, vdd_x, row_y - 2.3)
        side.box(MET1, 1.3, row_y - 8.95, feed_right, row_y - 5.2)
        stack_to_met4(side, vdd_x, row_y - 7.0)
        riser_x = port(output, "vbp3", output_x, output_y)[0]
        side.box(MET1, riser_x - 0.6, row_y - 0.3, riser_x + 0.6, snap(output_y - 0.4))

        # vdd shields between neighbouring tracks and between neighbouring feeds, tied down to the plates
        # the lines run side by side from the forks, so without them each would couple to the next
        for upper, lower in zip(LINES, LINES[1:]):
            for offsets, start, end in (
                    (LINE_TRACKS, line_forks[upper] + 0.6, min(ends[upper], ends[lower])),
                    (LINE_FEEDS, line_jogs[upper] + 0.6, max(pins[upper], pins[lower]))):
                y = row_y + (offsets[upper] + offsets[lower]) / 2
                wire(side, MET3, snap(start), y, end, y, 0.3)
                via1(side, en_drop, y)
                via2(side, en_drop, y)

        # phase branches over a vss shield
        # the shield reaches the vss spine on met2, under the phase columns
        shield_y = row_y + SHIELD
        shield_x = snap(phase_forks[PHASES[-1]] + pitch)
        shield_end = snap(port(stage2, "phi2_b", stage2_x, row_y)[0] + 1.2)
        wire(side, MET2, vss_x, shield_y, shield_x, shield_y, 0.3)
        via1(side, vss_x, shield_y)
        via2(side, shield_x, shield_y)
        wire(side, MET3, shield_x, shield_y, shield_end, shield_y, 0.3)
        for name, block, block_x in (("phi1", stage1, stage1_x), ("phi1_b", stage1, stage1_x),
                                     ("phi2", stage2, stage2_x), ("phi2_b", stage2, stage2_x)):
            x1 = phase_forks[name]
            x2, y2 = port(block, name, block_x, row_y)
            track_y = row_y + PHASE_TRACKS[name]
            wire(side, MET3, x1, 0.0, x1, track_y, 0.3)
            wire(side, MET3, x1, track_y, x2, track_y, 0.3)
            via2(side, x2, track_y)
            wire(side, MET2, x2, track_y, x2, y2, 0.3)

        # supplies
        wire(side, MET1, vss_x, 0.0, vss_x, shield_y, 0.7)
        _, _, y1, _, y2 = stage1.ports["vss"]
        side.box(MET1, vss_x, row_y + y1, stage1_x, row_y + y2)
        _, _, y1, _, y2 = stage1.ports["vdd"]
        high = row_y + (y1 + y2) / 2
        wire(side, MET4, vdd_x, 0.0, vdd_x, high, 0.8)
        stack_to_met4(side, vdd_x, high)
        side.box(MET1, vdd_x - 0.3, row_y + y1, stage1_x, row_y + y2)

        # input
        # vin passes the phase columns on met1, under a vss plate
        x, y = port(stage1, "vin", stage1_x, row_y)
        cross_x = snap(phase_jogs[PHASES[0]] - 2.0)
        entry_x = snap(stage1_x - 0.6)
        side.box(MET2, 0.0, y - 0.15, cross_x, y + 0.15)
        via1(side, cross_x, y)
        side.box(MET1, cross_x, y - 0.15, entry_x, y + 0.15)
        via1(side, entry_x, y)
        side.box(MET2, entry_x, y - 0.15, x, y + 0.15)
        side.pin(MET2, "vin" + suffix, 0.0, y - 0.15, 0.6, y + 0.15)
        side.box(MET2, cross_x + 0.45, row_y + 0.25, entry_x - 0.45, snap(y + 1.5))
        for tie_x in (cross_x + 0.75, (cross_x + entry_x) / 2, entry_x - 0.75):
            via1(side, snap(tie_x), row_y + 0.4)

        # output
        x, y = port(output, "vout", output_x, output_y)
        side.box(MET2, x - 0.15, y - 0.15, right, y + 0.15)
        side.pin(MET2, "vout" + suffix, right - 0.6, y - 0.15, right, y + 0.15)
        return right

    right = channel(drawing, "p")
    channel(Mirror(drawing), "n")

    # supplies of the axis blocks
    for block, block_x, block_y in ((clocks, edge, clocks_y), (bias, bias_x, bias_y)):
        _, _, y1, _, y2 = block.ports["vss"]
        drawing.box(MET1, vss_x, block_y + y1, block_x, block_y + y2)
        _, _, y1, _, y2 = block.ports["vdd"]
        stack_to_met4(drawing, vdd_x, block_y + (y1 + y2) / 2)
        drawing.box(MET1, vdd_x - 0.3, block_y + y1, block_x, block_y + y2)
    drawing.pin(MET1, "vss", 0.0, row_y + 1.0, 0.7, row_y + 3.0)
    drawing.pin(MET4, "vdd", 0.0, row_y + 10.0, vdd_x + 0.4, row_y + 11.0)

    # clk and en
    for name in ("clk", "en"):
        x, y = port(clocks, name, edge, clocks_y)
        drawing.box(MET2, 0.0, y - 0.15, x + 0.15, y + 0.15)
        drawing.pin(MET2, name, 0.0, y - 0.15, 0.6, y + 0.15)

    # en to the bias block
    # it crosses the forks on met4 exactly on the axis, so both channels' branches see the same crossing
    _, y = port(clocks, "en", edge, clocks_y)
    stack_to_met4(drawing, en_x, y)
    wire(drawing, MET4, en_x, y, en_x, 0.0, 0.3)
    wire(drawing, MET4, en_x, 0.0, en_drop, 0.0, 0.3)
    x, y = port(bias, "en", bias_x, bias_y)
    wire(drawing, MET4, en_drop, 0.0, en_drop, y, 0.3)
    stack_to_met4(drawing, en_drop, y)
    wire(drawing, MET2, en_drop, y, x, y, 0.3)

    # iref over the bias block
    # the right edge is the only side from which iref reaches the bias block without crossing a phase
    x, y = port(bias, "iref", bias_x, bias_y)
    drawing.box(MET4, iref_drop - 0.15, y - 0.15, right, y + 0.15)
    stack_to_met4(drawing, iref_drop, y)
    wire(drawing, MET2, iref_drop, y, x, y, 0.3)
    drawing.pin(MET4, "iref", right - 0.6, y - 0.15, right, y + 0.15)

    # outline from 0,0
    left, bottom, _, _ = drawing.bbox()
    drawing.cell.transform(kdb.Trans(-nm(left), -nm(bottom)))
    return drawing
