from devices import MET1, MET2, NWELL, TAP_WIDTH, WELL_ENCLOSURE, Drawing, mos_row, snap, tap_row, via1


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
    """One device of a slot, adding the points where its channel nets are picked up.

    A spec may end in a finger count, width being that of one finger. Columns then alternate
    between the left and the right net, starting with the left one.
    """
    _, width, length, left, gate, right = spec[:6]
    fingers = spec[6] if len(spec) > 6 else 1
    if kind == "n":
        row = mos_row(drawing, x0, nfet_y, "n", width, length, fingers, gate_side="top")
        rail, rail_y, edge = "vss", CLOCK_VSS_TOP, row.bottom
        inner_y, outer_y = row.top - 0.16, row.bottom - 0.2
    else:
        row = mos_row(drawing, x0, snap(pfet_top - width), "p", width, length, fingers, gate_side="bottom")
        rail, rail_y, edge = "vdd", pfet_top + 0.6, row.top
        inner_y, outer_y = row.bottom + 0.16, row.top + 0.2
    left_x = row.columns[0]

    # gate pick-up left of the device
    gate_x = snap(left_x - CLOCK_GATE_OFFSET)
    drawing.box(MET1, gate_x - 0.13, row.gate_y - 0.145, row.gates[0][0], row.gate_y + 0.145)
    via1(drawing, gate_x, row.gate_y)
    pins.setdefault(gate, []).append((gate_x, row.gate_y, kind))

    # the left column is picked up beyond the diffusion, so that its riser clears the via on the right one
    for index, x in enumerate(row.columns):
        net, pick_y = (left, outer_y) if index % 2 == 0 else (right, inner_y)
        if net == rail:
            drawing.box(MET1, x - 0.115, rail_y, x + 0.115, edge)
            continue
        if index % 2 == 0:
            drawing.box(MET1, x - 0.115, pick_y, x + 0.115, edge)
        via1(drawing, x, pick_y)
        pins.setdefault(net, []).append((x, pick_y, kind))
    return row.right


def clock_devices(drawing, slots=CLOCK_SLOTS, tracks=CLOCK_TRACKS):
    """Places every slot and returns the pick-up points of each net, the block width and the pfet row top."""
    pins = {}
    count = max(tracks.values(), default=0) + 1
    top_track = CLOCK_FIRST_TRACK + (count - 1) * CLOCK_TRACK_PITCH
    pfet_top = snap(top_track + 1.7)
    x = 1.5
    for nfet, pfet in slots:
        right = x
        if nfet:
            right = max(right, clock_device(drawing, x, nfet, "n", CLOCK_NFET_Y, pfet_top, pins))
        if pfet:
            right = max(right, clock_device(drawing, x, pfet, "p", CLOCK_NFET_Y, pfet_top, pins))
        x = snap(right + CLOCK_SLOT_SPACE)
    width = snap(x + 0.6)
    return pins, width, pfet_top


def draw_clocks(layout, name="vetsample_clocks", slots=CLOCK_SLOTS, tracks=CLOCK_TRACKS):
    drawing = Drawing(layout, name)
    pins, width, pfet_top = clock_devices(drawing, slots, tracks)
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
        y = CLOCK_FIRST_TRACK + tracks[net] * CLOCK_TRACK_PITCH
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
