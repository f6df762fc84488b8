import math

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


def stack_to_met4(drawing, x, y):
    """via1, via2 and via3 on one spot, with a met3 pad large enough for its area rule."""
    via1(drawing, x, y)
    via2(drawing, x, y)
    drawing.box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    via3(drawing, x, y)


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


def tap_column(drawing, x1, y1, y2):
    """A contacted substrate tap strip of TAP_WIDTH along y with met1 over it."""
    drawing.box(TAP, x1, y1, x1 + TAP_WIDTH, y2)
    drawing.box(PSDM, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
                x1 + TAP_WIDTH + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
    contact_column(drawing, x1 + TAP_WIDTH / 2, y1, y2)


def well_tap_column(drawing, x1, y1, y2):
    """A contacted n-tap strip of TAP_WIDTH along y with met1 over it, inside a well drawn by the caller."""
    drawing.box(TAP, x1, y1, x1 + TAP_WIDTH, y2)
    drawing.box(NSDM, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
                x1 + TAP_WIDTH + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
    contact_column(drawing, x1 + TAP_WIDTH / 2, y1, y2)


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


# block wiring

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
