import math
import sys

import klayout.db as kdb

# sky130 layers
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# rules used below, in um
GRID = 0.005
SD = 0.29            # source or drain region between gates, one contact wide
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
WELL_SPACE = 1.27
TAP_WIDTH = 0.41


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(value * 1000))


class Drawing:
    """One cell being drawn, with its layers looked up once."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {}
        self.ports = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.layer(spec)).insert(kdb.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        return (x1, y1, x2, y2)

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layer(LABEL[spec])).insert(kdb.Text(text, kdb.Trans(nm(x), nm(y))))

    def pin(self, spec, text, x1, y1, x2, y2):
        self.box(spec, x1, y1, x2, y2)
        self.box(PIN[spec], x1, y1, x2, y2)
        self.label(spec, text, (x1 + x2) / 2, (y1 + y2) / 2)
        self.ports[text] = (spec, x1, y1, x2, y2)

    def place(self, other, x, y, mirror_x=False):
        trans = kdb.Trans(kdb.Trans.M0 if mirror_x else kdb.Trans.R0, nm(x), nm(y))
        self.cell.insert(kdb.CellInstArray(other.cell.cell_index(), trans))

    def bbox(self):
        box = self.cell.bbox()
        return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def cuts(start, stop, size, pitch, enclosure):
    """Centres of a row of cuts inside [start, stop], centred."""
    room = stop - start - 2 * enclosure
    count = max(1, int(math.floor((room - size) / pitch + 1e-9)) + 1)
    span = (count - 1) * pitch
    first = snap((start + stop) / 2 - span / 2)
    return [snap(first + index * pitch) for index in range(count)]


# contacts and vias

def contact_column(drawing, x, y1, y2):
    """Diffusion or tap contacts along x between y1 and y2, with li1 and met1 strips over them."""
    for y in cuts(y1, y2, CONTACT, CONTACT_PITCH, 0.08):
        drawing.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.box(LI, x - 0.085, y1, x + 0.085, y2)
    for y in cuts(y1, y2, CONTACT, MCON_PITCH, 0.08):
        drawing.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.box(MET1, x - 0.115, y1, x + 0.115, y2)


def via1(drawing, x, y):
    drawing.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    drawing.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    drawing.box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(drawing, x, y):
    drawing.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    drawing.box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(drawing, x, y):
    drawing.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.box(MET3, x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    drawing.box(MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via4(drawing, x, y):
    drawing.box(VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    drawing.box(MET4, x - 0.59, y - 0.59, x + 0.59, y + 0.59)
    drawing.box(MET5, x - 0.71, y - 0.71, x + 0.71, y + 0.71)


def poly_contact(drawing, x1, x2, y):
    """A horizontal poly strap from x1 to x2 centred on y, contacted to li1 and met1 along its length."""
    if x2 - x1 < 0.45:
        centre = (x1 + x2) / 2
        x1, x2 = snap(centre - 0.225), snap(centre + 0.225)
    drawing.box(POLY, x1, y - 0.165, x2, y + 0.165)
    drawing.box(NPC, x1 - 0.02, y - 0.185, x2 + 0.02, y + 0.185)
    for x in cuts(x1, x2, CONTACT, CONTACT_PITCH, 0.08):
        drawing.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.box(LI, x1 + 0.0, y - 0.085, x2 - 0.0, y + 0.085)
    for x in cuts(x1, x2, CONTACT, MCON_PITCH, 0.08):
        drawing.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.box(MET1, x1, y - 0.145, x2, y + 0.145)


# transistors

class Row:
    """Geometry of a drawn transistor row, for the block that routes it."""

    def __init__(self):
        self.columns = []     # x of each source or drain column, left to right
        self.kinds = []       # 'source', 'drain' or 'outer' for each column
        self.gates = []       # (x1, x2) of each active gate
        self.dummies = []     # (x1, x2) of each dummy gate
        self.bottom = 0.0     # lower edge of the diffusion
        self.top = 0.0        # upper edge of the diffusion
        self.left = 0.0
        self.right = 0.0
        self.gate_y = 0.0     # centre of the gate strap
        self.dummy_y = 0.0    # centre of the dummy gate strap


def mos_row(drawing, x0, y0, kind, width, length, fingers, dummies=0, gate_side="top",
            first="source", implant=True):
    """A row of fingers on one diffusion, gates strapped on gate_side, dummies at both ends.

    The end columns are sources when fingers is even. A dummy finger gets its own strap on
    the other side and ties, with the outer column beyond it, to the end source column, so
    that it is a shorted device.
    """
    row = Row()
    count = fingers + 2 * dummies
    pitch = length + SD
    row.left = x0
    row.right = snap(x0 + SD * (count + 1) + length * count)
    row.bottom = y0
    row.top = snap(y0 + width)
    drawing.box(DIFF, row.left, row.bottom, row.right, row.top)
    if implant:
        drawing.box(NSDM if kind == "n" else PSDM, row.left - IMPLANT_ENCLOSURE, row.bottom - IMPLANT_ENCLOSURE,
                    row.right + IMPLANT_ENCLOSURE, row.top + IMPLANT_ENCLOSURE)

    # columns
    for index in range(count + 1):
        x = snap(x0 + SD / 2 + index * pitch)
        row.columns.append(x)
        inner = index - dummies
        if inner < 0 or inner > fingers:
            row.kinds.append("outer")
        elif inner % 2 == 0:
            row.kinds.append(first)
        else:
            row.kinds.append("drain" if first == "source" else "source")
        contact_column(drawing, x, row.bottom, row.top)

    # gates
    strap_y = row.top + 0.365 if gate_side == "top" else row.bottom - 0.365
    dummy_y = row.bottom - 0.45 if gate_side == "top" else row.top + 0.45
    row.gate_y = strap_y
    row.dummy_y = dummy_y
    for index in range(count):
        x1 = snap(x0 + SD + index * pitch)
        x2 = snap(x1 + length)
        active = dummies <= index < dummies + fingers
        if active:
            row.gates.append((x1, x2))
            y_end = strap_y
        else:
            row.dummies.append((x1, x2))
            y_end = dummy_y
        drawing.box(POLY, x1, min(row.bottom - 0.13, y_end), x2, max(row.top + 0.13, y_end))
    gate_left, gate_right = row.gates[0][0], row.gates[-1][1]
    poly_contact(drawing, gate_left, gate_right, strap_y)

    # each dummy, its outer column and the end column are one net
    for side in range(dummies and 2):
        outer = 0 if side == 0 else count
        end = dummies if side == 0 else count - dummies
        x_outer, x_end = row.columns[outer], row.columns[end]
        for x1, x2 in row.dummies[side * dummies:(side + 1) * dummies]:
            dummy_strap(drawing, x1, x2, dummy_y)
        edge = row.bottom if gate_side == "top" else row.top
        for x in (x_outer, x_end):
            drawing.box(MET1, x - 0.115, edge, x + 0.115, dummy_y)
        drawing.box(MET1, x_outer, dummy_y - 0.145, x_end, dummy_y + 0.145)
    return row


def dummy_strap(drawing, x1, x2, y):
    """Poly pad on a dummy finger, wide enough for one contact."""
    centre = (x1 + x2) / 2
    half = max(0.165, (x2 - x1) / 2)
    drawing.box(POLY, centre - half, y - 0.165, centre + half, y + 0.165)
    drawing.box(NPC, centre - half - 0.02, y - 0.185, centre + half + 0.02, y + 0.185)
    drawing.box(LICON, centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
    drawing.box(LI, centre - 0.085, y - 0.165, centre + 0.085, y + 0.165)
    drawing.box(MCON, centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
    drawing.box(MET1, centre - 0.115, y - 0.145, centre + 0.115, y + 0.145)


def tap_row(drawing, x1, x2, y, kind):
    """A contacted substrate (kind 'p') or well (kind 'n') tap strip of TAP_WIDTH along x."""
    drawing.box(TAP, x1, y, x2, y + TAP_WIDTH)
    drawing.box(PSDM if kind == "p" else NSDM, x1 - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
                x2 + IMPLANT_ENCLOSURE, y + TAP_WIDTH + IMPLANT_ENCLOSURE)
    centre = y + TAP_WIDTH / 2
    for x in cuts(x1, x2, CONTACT, CONTACT_PITCH, 0.08):
        drawing.box(LICON, x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
    drawing.box(LI, x1 + 0.0, centre - 0.085, x2 - 0.0, centre + 0.085)
    for x in cuts(x1, x2, CONTACT, MCON_PITCH, 0.08):
        drawing.box(MCON, x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
    drawing.box(MET1, x1, centre - 0.145, x2, centre + 0.145)
    return centre


# capacitors

MIM_UNIT = 4.2
MIM_PITCH = 6.0


def mim_unit(drawing, x, y, size=MIM_UNIT):
    """One cap_mim_m3_1 of size x size with its lower left capm corner at (x, y); met4 top plate."""
    drawing.box(MET3, x - 0.3, y - 0.3, x + size + 0.3, y + size + 0.3)
    drawing.box(CAPM, x, y, x + size, y + size)
    positions = cuts(x, x + size, 0.2, 0.8, 0.3)
    for vx in positions:
        for vy in cuts(y, y + size, 0.2, 0.8, 0.3):
            drawing.box(VIA3, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    drawing.box(MET4, x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)


class MimArray:
    """Geometry of a drawn unit array, for the block that routes it."""

    def __init__(self):
        self.sheet = None     # met3 bottom plate under the whole array
        self.spine = None     # met4 strap of the top plates across the whole sheet
        self.active = []      # (x, y) capm corner of each active unit
        self.dummies = []     # (x, y) capm corner of each dummy unit


def mim_array(drawing, x, y, active, columns, pitch=MIM_PITCH, size=MIM_UNIT, margin=1.0):
    """Active mim units in rows of columns, inside one ring of dummy units; (x, y) is the sheet's lower left.

    The active top plates join a met4 spine that runs along the gap above the middle active row and
    leaves the sheet at both ends between two dummies. Every bottom plate is one met3 sheet, and each
    dummy ties its top plate down to that sheet by a via3 tab on its outer side.
    """
    if active < 1 or active % columns:
        raise ValueError("active units must fill whole rows")
    rows = active // columns
    ring_columns, ring_rows = columns + 2, rows + 2
    array = MimArray()
    left, bottom = x + margin, y + margin
    width = (ring_columns - 1) * pitch + size + 2 * margin
    height = (ring_rows - 1) * pitch + size + 2 * margin
    array.sheet = drawing.box(MET3, x, y, x + width, y + height)

    # units
    for row in range(ring_rows):
        for column in range(ring_columns):
            ux, uy = snap(left + column * pitch), snap(bottom + row * pitch)
            mim_unit(drawing, ux, uy, size)
            inner = 0 < column < ring_columns - 1 and 0 < row < ring_rows - 1
            (array.active if inner else array.dummies).append((ux, uy))

    # top plates of the active units
    spine_row = 1 + (rows - 1) // 2
    spine_y = snap(bottom + spine_row * pitch + size + (pitch - size) / 2)
    array.spine = drawing.box(MET4, x, spine_y - 0.4, x + width, spine_y + 0.4)
    for column in range(1, ring_columns - 1):
        centre = left + column * pitch + size / 2
        low = min(bottom + pitch + size / 2, spine_y)
        high = max(bottom + rows * pitch + size / 2, spine_y)
        drawing.box(MET4, centre - 0.5, low, centre + 0.5, high)

    # dummy top plates down to the sheet
    for ux, uy in array.dummies:
        column = round((ux - left) / pitch)
        row = round((uy - bottom) / pitch)
        if row == 0:
            mim_tie(drawing, ux + size / 2, uy, "down")
        elif row == ring_rows - 1:
            mim_tie(drawing, ux + size / 2, uy + size, "up")
        elif column == 0:
            mim_tie(drawing, ux, uy + size / 2, "left")
        else:
            mim_tie(drawing, ux + size, uy + size / 2, "right")
    return array


def mim_tie(drawing, x, y, side):
    """A met4 tab from a unit's top plate over the capm edge at (x, y) to two via3 on the sheet outside it."""
    reach = 0.7
    if side in ("down", "up"):
        sign = -1 if side == "down" else 1
        drawing.box(MET4, x - 0.5, y - sign * 0.2, x + 0.5, y + sign * reach)
        for vx in (x - 0.2, x + 0.2):
            vy = y + sign * 0.4
            drawing.box(VIA3, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    else:
        sign = -1 if side == "left" else 1
        drawing.box(MET4, x - sign * 0.2, y - 0.5, x + sign * reach, y + 0.5)
        for vy in (y - 0.2, y + 0.2):
            vx = x + sign * 0.4
            drawing.box(VIA3, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)


# bias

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


def draw_bias(layout):
    drawing = Drawing(layout, "vetsample_bias")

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

    # upper band, right well: line 3 clear of the mirror row, the diode row, the line 3 capacitor
    line3_span = bias_width(park) + space
    well_right = max(snap(filter2.right + ndiff_to_well), snap(mirror.right + space - line3_span - well_margin))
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


# first stage

def drains_down(drawing, row):
    """Each drain column taken down on met2 to a via on the vss rail."""
    for x, kind in zip(row.columns, row.kinds):
        if kind == "drain":
            via1(drawing, x, row.bottom + 0.6)
            drawing.box(MET2, x - 0.15, 0.4, x + 0.15, row.bottom + 0.6)
            via1(drawing, x, 0.4)


def bus_vias(drawing, y, *rows):
    """via1 from every column of the given kind of each (row, kind) onto a met2 bus at y."""
    for row, wanted in rows:
        for x, kind in zip(row.columns, row.kinds):
            if kind == wanted:
                via1(drawing, x, y)


def sources_up(drawing, row, top):
    """Source and outer columns extended on met1 up to a rail edge at top."""
    for x, kind in zip(row.columns, row.kinds):
        if kind in ("source", "outer"):
            drawing.box(MET1, x - 0.115, row.top, x + 0.115, top)


def gate_pin_down(drawing, row, name):
    """The gate strap taken down on met2 from its centre to a pin on the bottom edge."""
    x = snap((row.gates[0][0] + row.gates[-1][1]) / 2)
    via1(drawing, x, row.gate_y)
    drawing.box(MET2, x - 0.15, 0.0, x + 0.15, row.gate_y)
    drawing.pin(MET2, name, x - 0.25, 0.0, x + 0.25, 0.6)


def gate_entry(drawing, row, name, pin_half):
    """A pin on the left edge carried on met2 to the gate strap, which runs out on met1 to meet it."""
    y = row.gate_y
    entry_x = snap(row.left - 0.6)
    drawing.box(MET1, entry_x - 0.13, y - 0.145, row.gates[0][0] + 0.1, y + 0.145)
    via1(drawing, entry_x, y)
    drawing.box(MET2, 0.0, y - 0.15, entry_x, y + 0.15)
    drawing.pin(MET2, name, 0.0, y - pin_half, 0.6, y + pin_half)
    return entry_x


def clock_drops(drawing, names, xs, switch_n, switch_p, height):
    """Both clock phases down from the top edge, and a met1 strap from the first to each switch gate.

    The via that joins each phase to its gate strap is left to the caller.
    """
    for name, x in zip(names, xs):
        drawing.box(MET2, x - 0.15, switch_n.gate_y - 0.2, x + 0.15, height)
        drawing.pin(MET2, name, x - 0.15, height - 0.5, x + 0.15, height)
    for row in (switch_n, switch_p):
        drawing.box(MET1, xs[0] - 0.2, row.gate_y - 0.145, row.gates[0][0], row.gate_y + 0.145)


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


# second stage

def to_bus(drawing, x, y, bus_y):
    """A column taken up on met2 from y to a bus at bus_y."""
    via1(drawing, x, y)
    drawing.box(MET2, x - 0.15, y, x + 0.15, bus_y)


def to_rail(drawing, x, y, rail_y):
    """A column extended on met1 from y to a rail edge at rail_y."""
    drawing.box(MET1, x - 0.115, rail_y, x + 0.115, y)


def tap_column(drawing, x1, y1, y2):
    """A contacted substrate tap strip of TAP_WIDTH along y with met1 over it."""
    drawing.box(TAP, x1, y1, x1 + TAP_WIDTH, y2)
    drawing.box(PSDM, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
                x1 + TAP_WIDTH + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
    contact_column(drawing, x1 + TAP_WIDTH / 2, y1, y2)


def stack_to_met4(drawing, x, y):
    """via1, via2 and via3 on one spot, with a met3 pad large enough for its area rule."""
    via1(drawing, x, y)
    via2(drawing, x, y)
    drawing.box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    via3(drawing, x, y)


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


# output follower

def well_tap_column(drawing, x1, y1, y2):
    """A contacted n-tap strip of TAP_WIDTH along y with met1 over it, inside a well drawn by the caller."""
    drawing.box(TAP, x1, y1, x1 + TAP_WIDTH, y2)
    drawing.box(NSDM, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
                x1 + TAP_WIDTH + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
    contact_column(drawing, x1 + TAP_WIDTH / 2, y1, y2)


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


# clock generator

# slots from left to right, each an nfet under the channel and a pfet over it
# (name, width, length, left column net, gate net, right column net)
CLOCK_ENABLE = [
    (("enable_invert_n", 0.42, 0.15, "vss", "en", "en_b"),
     ("enable_invert_p", 0.42, 0.15, "vdd", "en", "en_b")),
    (("late_delay_n", 0.42, 1.0, "vss", "en_b", "en_mid"),
     ("late_delay_p", 0.42, 1.0, "vdd", "en_b", "en_mid")),
    (("late_invert_n", 0.42, 0.15, "vss", "en_mid", "en_b_late"),
     ("late_invert_p", 0.42, 0.15, "vdd", "en_mid", "en_b_late")),
    (("input_enable_n", 0.42, 0.15, "vss", "en_b", "clk_b_gated"),
     ("input_enable_p", 0.84, 0.25, "vdd", "en_b", "input_stack")),
    (("input_clock_n", 0.84, 0.15, "vss", "clk", "clk_b_gated"),
     ("input_clock_p", 0.84, 0.25, "input_stack", "clk", "clk_b_gated")),
    (("gated_late_n", 0.42, 0.15, "vss", "en_b_late", "clk_gated"),
     ("gated_late_p", 0.42, 0.25, "vdd", "en_b_late", "gated_stack1")),
    (("gated_enable_n", 0.42, 0.15, "vss", "en_b", "clk_gated"),
     ("gated_enable_p", 0.42, 0.25, "gated_stack1", "en_b", "gated_stack2")),
    (("gated_clock_n", 0.42, 0.15, "vss", "clk_b_gated", "clk_gated"),
     ("gated_clock_p", 0.42, 0.15, "gated_stack2", "clk_b_gated", "clk_gated")),
]


def clock_phase(k, clock, feedback):
    """Slots of one phase: latch nand, feedback delay, true and complement outputs."""
    nand, stack, delay, chain, tail = f"nand{k}", f"nand{k}_stack", f"delay{k}", f"chain{k}", f"tail{k}"
    passed, inverse, phi = f"pass{k}", f"inverse{k}", f"phi{k}"
    return [
        ((f"latch{k}_pull_down", 0.42, 0.15, "vss", clock, stack),
         (f"latch{k}_pull_up", 0.84, 0.15, "vdd", clock, nand)),
        ((f"latch{k}_feedback_down", 0.42, 0.15, stack, feedback, nand),
         (f"latch{k}_feedback_up", 0.42, 0.15, "vdd", feedback, nand)),
        ((f"delay{k}_pull_down", 0.42, 0.15, "vss", nand, tail),
         (f"delay{k}_reset", 0.42, 0.25, "vdd", nand, delay)),
        ((f"delay{k}_limit_bottom", 0.42, 2.5, tail, "vdd", chain), None),
        ((f"delay{k}_limit_top", 0.42, 2.5, chain, "vdd", delay), None),
        ((f"delay{k}_capacitor", 1.0, 1.0, "vss", delay, "vss"), None),
        ((f"delay{k}_invert_n", 0.42, 0.15, "vss", delay, f"fb{k}"),
         (f"delay{k}_invert_p", 0.84, 0.15, "vdd", delay, f"fb{k}")),
        ((f"pass{k}_n", 0.84, 0.15, nand, "vdd", passed), None),
        (None, (f"pass{k}_p", 0.84, 0.15, nand, "vss", passed)),
        ((f"inverse{k}_n", 0.42, 0.15, "vss", nand, inverse),
         (f"inverse{k}_p", 0.84, 0.25, "vdd", nand, inverse)),
        ((f"phi{k}_n", 0.42, 0.15, "vss", passed, phi),
         (f"phi{k}_p", 0.84, 0.25, "vdd", passed, phi)),
        ((f"phi{k}_b_n", 0.42, 0.15, "vss", inverse, f"{phi}_b"),
         (f"phi{k}_b_p", 0.84, 0.15, "vdd", inverse, f"{phi}_b")),
    ]


# latch and output slots of the two phases interleave, so that each net runs as far as its twin.
# the delay of phase 2 is drawn in mirrored order, so that fb1 and fb2 leave from the middle.
def mirrored(slot):
    return tuple(device and device[:3] + (device[5], device[4], device[3]) for device in slot)


CLOCK_PHASE1 = clock_phase(1, "clk_b_gated", "fb2")
CLOCK_PHASE2 = clock_phase(2, "clk_gated", "fb1")
CLOCK_SLOTS = (CLOCK_ENABLE
               + [CLOCK_PHASE1[0], CLOCK_PHASE2[0], CLOCK_PHASE2[1], CLOCK_PHASE1[1]]
               + CLOCK_PHASE1[2:7] + [mirrored(slot) for slot in CLOCK_PHASE2[6:1:-1]]
               + [slot for pair in zip(CLOCK_PHASE1[7:], CLOCK_PHASE2[7:]) for slot in pair])

# channel track of each net, counted up from the nfet side, as printed by layout/clock_tracks.py.
# where an nfet riser of one net passes within 0.45 um of a pfet riser of another, the nfet net
# sits on the lower track, so that the two risers never overlap in height.
CLOCK_TRACKS = {
    "en": 0,
    "en_b": 0,
    "nand1_stack": 0,
    "tail1": 0,
    "chain1": 0,
    "chain2": 0,
    "tail2": 0,
    "pass1": 0,
    "phi1": 0,
    "clk": 1,
    "clk_gated": 1,
    "nand2_stack": 1,
    "fb2": 1,
    "pass2": 1,
    "phi2": 1,
    "en_mid": 2,
    "en_b_late": 2,
    "gated_stack1": 2,
    "nand1": 2,
    "inverse1": 2,
    "phi1_b": 2,
    "clk_b_gated": 3,
    "nand2": 3,
    "inverse2": 3,
    "phi2_b": 3,
    "input_stack": 4,
    "gated_stack2": 4,
    "fb1": 4,
    "delay1": 5,
    "delay2": 5,
}

CLOCK_VSS_TOP = 0.7
CLOCK_NFET_Y = 1.25
CLOCK_FIRST_TRACK = 3.1
CLOCK_TRACK_PITCH = 0.5
CLOCK_SLOT_SPACE = 0.7
CLOCK_GATE_OFFSET = 0.45
CLOCK_RISER = 0.075


def clock_device(drawing, x0, spec, kind, nfet_y, pfet_top, pins):
    """One single-finger device of a slot, adding the points where its channel nets are picked up."""
    _, width, length, left, gate, right = spec
    if kind == "n":
        row = mos_row(drawing, x0, nfet_y, "n", width, length, 1, gate_side="top")
        rail, rail_y, edge = "vss", CLOCK_VSS_TOP, row.bottom
        inner_y, outer_y = row.top - 0.16, row.bottom - 0.2
    else:
        row = mos_row(drawing, x0, snap(pfet_top - width), "p", width, length, 1, gate_side="bottom")
        rail, rail_y, edge = "vdd", pfet_top + 0.6, row.top
        inner_y, outer_y = row.bottom + 0.16, row.top + 0.2
    left_x, right_x = row.columns

    # gate pick-up left of the device
    gate_x = snap(left_x - CLOCK_GATE_OFFSET)
    drawing.box(MET1, gate_x - 0.13, row.gate_y - 0.145, row.gates[0][0], row.gate_y + 0.145)
    via1(drawing, gate_x, row.gate_y)
    pins.setdefault(gate, []).append((gate_x, row.gate_y, kind))

    # the left column is picked up beyond the diffusion, so that its riser clears the via on the right one
    for net, x, pick_y in ((left, left_x, outer_y), (right, right_x, inner_y)):
        if net == rail:
            drawing.box(MET1, x - 0.115, rail_y, x + 0.115, edge)
            continue
        if x == left_x:
            drawing.box(MET1, x - 0.115, pick_y, x + 0.115, edge)
        via1(drawing, x, pick_y)
        pins.setdefault(net, []).append((x, pick_y, kind))
    return row.right


def clock_devices(drawing):
    """Places every slot and returns the pick-up points of each net, the block width and the pfet row top."""
    pins = {}
    tracks = max(CLOCK_TRACKS.values(), default=0) + 1
    top_track = CLOCK_FIRST_TRACK + (tracks - 1) * CLOCK_TRACK_PITCH
    pfet_top = snap(top_track + 1.7)
    x = 1.5
    for nfet, pfet in CLOCK_SLOTS:
        right = x
        if nfet:
            right = max(right, clock_device(drawing, x, nfet, "n", CLOCK_NFET_Y, pfet_top, pins))
        if pfet:
            right = max(right, clock_device(drawing, x, pfet, "p", CLOCK_NFET_Y, pfet_top, pins))
        x = snap(right + CLOCK_SLOT_SPACE)
    width = snap(x + 0.6)
    return pins, width, pfet_top


def draw_clocks(layout):
    drawing = Drawing(layout, "vetsample_clocks")
    pins, width, pfet_top = clock_devices(drawing)
    vdd_bottom = snap(pfet_top + 0.6)
    vdd_top = snap(pfet_top + 1.35)

    # rails and taps
    tap_row(drawing, 0.3, width - 0.3, CLOCK_VSS_TOP / 2 - TAP_WIDTH / 2, "p")
    drawing.pin(MET1, "vss", 0, 0, width, CLOCK_VSS_TOP)
    tap_y = snap((vdd_bottom + vdd_top) / 2 - TAP_WIDTH / 2 - 0.025)
    tap_row(drawing, 0.3, width - 0.3, tap_y, "n")
    drawing.pin(MET1, "vdd", 0, vdd_bottom, width, vdd_top)
    drawing.box(NWELL, 0, snap(pfet_top - 0.84 - WELL_ENCLOSURE), width, snap(tap_y + TAP_WIDTH + WELL_ENCLOSURE))

    # supply gates rise or fall straight to their rail
    for net, rail_y in (("vdd", (vdd_bottom + vdd_top) / 2), ("vss", CLOCK_VSS_TOP / 2)):
        for x, y, kind in pins.pop(net, []):
            drawing.box(MET2, x - CLOCK_RISER, min(y, rail_y), x + CLOCK_RISER, max(y, rail_y))
            via1(drawing, x, rail_y)

    # channel wires
    ports = {"clk": 0.0, "en": 0.0, "phi1": width, "phi1_b": width, "phi2": width, "phi2_b": width}
    for net, points in sorted(pins.items()):
        y = CLOCK_FIRST_TRACK + CLOCK_TRACKS[net] * CLOCK_TRACK_PITCH
        xs = [x for x, _, _ in points]
        x1, x2 = min(xs), max(xs)
        if net in ports:
            via_x = 0.3 if ports[net] == 0 else snap(width - 0.3)
            via1(drawing, via_x, y)
            x1, x2 = min(x1, via_x), max(x2, via_x)
            drawing.pin(MET2, net, via_x - 0.3, y - 0.16, via_x + 0.3, y + 0.16)
        drawing.box(MET1, x1 - 0.13, y - 0.13, x2 + 0.13, y + 0.13)
        for x, pick_y, kind in points:
            drawing.box(MET2, x - CLOCK_RISER, min(y, pick_y), x + CLOCK_RISER, max(y, pick_y))

        # close landings of one net share one via and their met2, to avoid a notch between pads
        landed = None
        for x in sorted(set(xs)):
            if landed is not None and x - landed < 0.6:
                drawing.box(MET2, landed - 0.16, y - 0.13, x + 0.16, y + 0.13)
                continue
            via1(drawing, x, y)
            landed = x
    return drawing


# top cell

def port(block, name, x, y):
    """Centre of a block's port pin once the block is placed at (x, y)."""
    _, x1, y1, x2, y2 = block.ports[name]
    return snap(x + (x1 + x2) / 2), snap(y + (y1 + y2) / 2)


def wire(drawing, layer, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire of the given width between two centre points."""
    half = width / 2
    drawing.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def draw_top(layout, blocks):
    drawing = Drawing(layout, "vetsample")
    bias, stage1, stage2, output, clocks = (blocks[name] for name in (
        "vetsample_bias", "vetsample_stage1", "vetsample_stage2", "vetsample_output", "vetsample_clocks"))
    gap = 2.0
    edge = 3.0

    # signal row left to right, the output raised so that hold2 runs straight across
    stage1_x = edge
    stage2_x = snap(stage1_x + stage1.bbox()[2] + gap)
    output_x = snap(stage2_x + stage2.bbox()[2] + gap)
    output_y = snap(port(stage2, "hold2", 0, 0)[1] - port(output, "hold2", 0, 0)[1])
    bias_y = snap(-bias.bbox()[3] - 4.0)
    clocks_y = 29.0
    drawing.place(stage1, stage1_x, 0.0)
    drawing.place(stage2, stage2_x, 0.0)
    drawing.place(output, output_x, output_y)
    drawing.place(bias, edge, bias_y)
    drawing.place(clocks, edge, clocks_y)
    right = snap(output_x + output.bbox()[2] + 1.0)

    # rails across the gaps of the signal row
    for name in ("vss", "vdd"):
        _, _, y1, _, y2 = stage1.ports[name]
        drawing.box(MET1, stage2_x - gap, y1, stage2_x, y2)
        drawing.box(MET1, output_x - gap, y1, output_x - gap + 1.4, y2)
        _, _, z1, _, z2 = output.ports[name]
        drawing.box(MET1, output_x - gap + 0.6, min(y1, output_y + z1), output_x - gap + 1.4,
                    max(y2, output_y + z2))
        drawing.box(MET1, output_x - gap + 0.6, output_y + z1, output_x, output_y + z2)

    # hold1 and hold2 across the gaps, hold2 between the vss guards of its two blocks
    hold1_y = port(stage1, "hold1", stage1_x, 0)[1]
    wire(drawing, MET2, stage2_x - gap, hold1_y, stage2_x, hold1_y, 0.3)
    drawing.label(MET2, "hold1", stage2_x - gap / 2, hold1_y)
    hold2_y = port(stage2, "hold2", stage2_x, 0)[1]
    wire(drawing, MET2, output_x - gap, hold2_y, output_x, hold2_y, 0.3)
    for y1, y2 in ((hold2_y - 1.1, hold2_y - 0.7), (hold2_y + 0.7, hold2_y + 1.1)):
        drawing.box(MET2, output_x - gap, y1, output_x, y2)
    drawing.label(MET2, "hold2", output_x - gap / 2, hold2_y)

    # met5 plane on vss over both hold arrays, tied down through the corner dummies' top plates,
    # so that no chip-level wire passes over hold1 or hold2
    for block, block_x in ((stage1, stage1_x), (stage2, stage2_x)):
        x1, y1, x2, y2 = block.hold_area
        drawing.box(MET5, block_x + x1 - 0.5, y1 - 0.5, block_x + x2 + 0.5, y2 + 0.5)
        columns = sorted({x for x, _ in block.hold.dummies})
        rows = sorted({y for _, y in block.hold.dummies})
        for x in (columns[0], columns[-1]):
            for y in (rows[0], rows[-1]):
                via4(drawing, block_x + x + MIM_UNIT / 2, y + MIM_UNIT / 2)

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


def build(folder, names=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    blocks = {}
    for draw in (draw_bias, draw_stage1, draw_stage2, draw_output, draw_clocks):
        drawing = draw(layout)
        blocks[drawing.cell.name] = drawing
    top = draw_top(layout, blocks)
    for drawing in list(blocks.values()) + [top]:
        name = drawing.cell.name
        if names and name not in names:
            continue
        if drawing.cell.bbox().empty():
            continue
        drawing.cell.write(f"{folder}/{name}.gds")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
