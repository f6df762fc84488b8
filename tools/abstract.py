#!/usr/bin/env python3
"""Checks the abstract (LEF) of a top cell against its port table and its built GDS.

Every port must be a pin on one layer that reaches the outline's edge with no obstruction of that
layer over it, and li1 and met1 to met5 must be obstructed everywhere else.  A chip router may
still use the spacing halo that the writer leaves around a pin, so area within PIN_HALO_UM of a
pin on its own layer may stay open.
"""

import argparse
import sys

import klayout.db as kdb

PORTS = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "vin": ("INPUT", "ANALOG"),
    "clk": ("INPUT", "CLOCK"),
    "en": ("INPUT", "SIGNAL"),
    "iref": ("INPUT", "ANALOG"),
    "vout": ("OUTPUT", "ANALOG"),
}
PD_PORTS = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "vinp": ("INPUT", "ANALOG"),
    "vinn": ("INPUT", "ANALOG"),
    "clk": ("INPUT", "CLOCK"),
    "en": ("INPUT", "SIGNAL"),
    "iref": ("INPUT", "ANALOG"),
    "voutp": ("OUTPUT", "ANALOG"),
    "voutn": ("OUTPUT", "ANALOG"),
}
PORT_TABLES = {"vetsample": PORTS, "vetsample_pd": PD_PORTS}
COVERED_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
PIN_HALO_UM = 0.5
GDS_GRID_UM = 0.001

# statements that carry nothing this check needs
IGNORED = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "CLASS", "FOREIGN",
           "SYMMETRY", "SITE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "UNITS", "DATABASE"}


class AbstractError(Exception):
    pass


class Pin:
    def __init__(self, name):
        self.name = name
        self.direction = None
        self.use = None
        self.rects = []           # (layer, box in nm)


class Abstract:
    def __init__(self):
        self.macro = None
        self.origin = None
        self.size = None          # (width, height) in nm
        self.pins = {}
        self.obstruction = {}     # layer: Region

    def outline(self):
        return kdb.Box(0, 0, *self.size)


def nm(text, line_number):
    try:
        return int(round(float(text) * 1000))
    except ValueError:
        raise AbstractError(f"line {line_number}: '{text}' is not a number") from None


def read(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise AbstractError(f"cannot read {path}: {error.strerror}") from None
    abstract = Abstract()
    context = []              # MACRO, PIN, PORT, OBS as they open
    layer = None
    pin = None
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        body = [word for word in words[1:] if word != ";"]
        if ended:
            raise AbstractError(f"line {number}: text after END LIBRARY")
        if keyword in IGNORED:
            continue
        if keyword == "MACRO" and not context:
            if abstract.macro is not None:
                raise AbstractError(f"line {number}: a second MACRO")
            abstract.macro = body[0] if body else None
            context.append("MACRO")
        elif keyword == "ORIGIN" and context == ["MACRO"] and len(body) == 2:
            abstract.origin = (nm(body[0], number), nm(body[1], number))
        elif keyword == "SIZE" and context == ["MACRO"] and len(body) == 3 and body[1] == "BY":
            abstract.size = (nm(body[0], number), nm(body[2], number))
        elif keyword == "PIN" and context == ["MACRO"] and len(body) == 1:
            if body[0] in abstract.pins:
                raise AbstractError(f"line {number}: pin {body[0]} twice")
            pin = abstract.pins[body[0]] = Pin(body[0])
            context.append("PIN")
        elif keyword == "DIRECTION" and context == ["MACRO", "PIN"] and body:
            pin.direction = " ".join(body)
        elif keyword == "USE" and context == ["MACRO", "PIN"] and len(body) == 1:
            pin.use = body[0]
        elif keyword == "PORT" and context == ["MACRO", "PIN"]:
            context.append("PORT")
            layer = None
        elif keyword == "OBS" and context == ["MACRO"]:
            context.append("OBS")
            layer = None
        elif keyword == "LAYER" and context[-1:] in (["PORT"], ["OBS"]) and len(body) == 1:
            layer = body[0]
        elif keyword == "RECT" and context[-1:] in (["PORT"], ["OBS"]) and len(body) == 4:
            if layer is None:
                raise AbstractError(f"line {number}: RECT before any LAYER")
            x1, y1, x2, y2 = (nm(value, number) for value in body)
            if x2 <= x1 or y2 <= y1:
                raise AbstractError(f"line {number}: empty or inverted RECT")
            box = kdb.Box(x1, y1, x2, y2)
            if context[-1] == "PORT":
                pin.rects.append((layer, box))
            else:
                abstract.obstruction.setdefault(layer, kdb.Region()).insert(box)
        elif keyword == "END" and body == ["LIBRARY"] and not context:
            ended = True
        elif keyword == "END" and context and context[-1] in ("PORT", "OBS") and not body:
            context.pop()
        elif keyword == "END" and context == ["MACRO", "PIN"] and body == [pin.name]:
            context.pop()
        elif keyword == "END" and context == ["MACRO"] and body == [abstract.macro]:
            context.pop()
        else:
            raise AbstractError(f"line {number}: not understood: {line.strip()}")
    if context or not ended:
        raise AbstractError("the file ends before END LIBRARY")
    if abstract.macro is None or abstract.size is None or abstract.origin is None:
        raise AbstractError("no MACRO with an ORIGIN and a SIZE")
    return abstract


def touches_edge(box, outline):
    return box.left == outline.left or box.bottom == outline.bottom or \
        box.right == outline.right or box.top == outline.top


def problems(abstract, ports=PORTS, gds_size=None):
    """Every way in which the abstract fails the port table and the outline, as text."""
    found = []
    outline = abstract.outline()
    if abstract.origin != (0, 0):
        found.append(f"origin at {abstract.origin[0] / 1000:g}, {abstract.origin[1] / 1000:g} um, not 0, 0")
    if gds_size is not None and abstract.size != gds_size:
        found.append(f"size {abstract.size[0] / 1000:g} by {abstract.size[1] / 1000:g} um, but the GDS outline is "
                     f"{gds_size[0] / 1000:g} by {gds_size[1] / 1000:g} um")

    # pins
    for name in sorted(set(abstract.pins) - set(ports)):
        found.append(f"pin {name} is not a port")
    for name in sorted(set(ports) - set(abstract.pins)):
        found.append(f"port {name} has no pin")
    pin_area = {}
    for name, pin in sorted(abstract.pins.items()):
        if name not in ports:
            continue
        direction, use = ports[name]
        if pin.direction != direction:
            found.append(f"pin {name} has direction {pin.direction}, not {direction}")
        if pin.use != use:
            found.append(f"pin {name} has use {pin.use}, not {use}")
        layers = {layer for layer, _ in pin.rects}
        for layer, box in pin.rects:
            pin_area.setdefault(layer, kdb.Region()).insert(box)
        if len(layers) != 1:
            found.append(f"pin {name} is on {len(layers)} layers, not one")
            continue
        layer = layers.pop()
        blocked = abstract.obstruction.get(layer, kdb.Region())
        reachable = False
        for _, box in pin.rects:
            if not outline.contains(box.p1) or not outline.contains(box.p2):
                found.append(f"pin {name} reaches outside the outline")
            elif touches_edge(box, outline) and (blocked & kdb.Region(box)).is_empty():
                reachable = True
        if not reachable:
            found.append(f"pin {name} has no shape on the outline's edge free of {layer} obstruction")

    # obstruction over the rest of the outline
    halo = int(round(PIN_HALO_UM * 1000))
    for layer in COVERED_LAYERS:
        open_area = kdb.Region(outline) - abstract.obstruction.get(layer, kdb.Region())
        open_area -= pin_area.get(layer, kdb.Region()).sized(halo)
        if not open_area.is_empty():
            spot = open_area.bbox()
            found.append(f"{layer} is open over {open_area.area() / 1e6:.3g} um2 "
                         f"(first near {spot.left / 1000:g}, {spot.bottom / 1000:g} um)")
    return found


def gds_outline(path):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise AbstractError(f"cannot read {path}: {error}") from None
    box = layout.top_cell().dbbox()
    if abs(box.left) > GDS_GRID_UM / 2 or abs(box.bottom) > GDS_GRID_UM / 2:
        raise AbstractError(f"the GDS outline starts at {box.left:g}, {box.bottom:g} um, not 0, 0")
    return (int(round(box.width() * 1000)), int(round(box.height() * 1000)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("lef")
    parser.add_argument("--gds", help="the built GDS whose outline SIZE must equal")
    arguments = parser.parse_args()
    try:
        abstract = read(arguments.lef)
        if abstract.macro not in PORT_TABLES:
            raise AbstractError(f"no port table for macro {abstract.macro}")
        found = problems(abstract, PORT_TABLES[abstract.macro],
                         gds_size=gds_outline(arguments.gds) if arguments.gds else None)
    except AbstractError as error:
        print(f"abstract: error: {error}")
        return 1
    for problem in found:
        print(f"abstract {abstract.macro}: {problem}")
    if found:
        return 1
    print(f"abstract {abstract.macro}: {len(abstract.pins)} pins on the outline's edge, "
          f"{', '.join(COVERED_LAYERS)} obstructed elsewhere")
    return 0


if __name__ == "__main__":
    sys.exit(main())
