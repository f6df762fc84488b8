from clocks import CLOCK_SLOTS, draw_clocks

# output stages, their drivers and the latch pull-ups for both channels' switches, as (finger width, fingers)
SIZES = {
    "phi1_n": (0.72, 2),
    "phi1_p": (0.84, 8),
    "phi1_b_n": (0.84, 2),
    "phi1_b_p": (0.84, 4),
    "phi2_n": (0.68, 3),
    "phi2_p": (0.84, 12),
    "phi2_b_n": (0.76, 2),
    "phi2_b_p": (0.79, 4),
    "pass1_n": (0.84, 4),
    "pass1_p": (0.84, 6),
    "pass2_n": (0.84, 4),
    "pass2_p": (0.84, 6),
    "inverse1_n": (0.84, 1),
    "inverse1_p": (0.84, 4),
    "inverse2_n": (0.84, 1),
    "inverse2_p": (0.84, 4),
    "latch1_pull_up": (0.84, 2),
    "latch2_pull_up": (0.84, 2),
}


def resized(device):
    if device is None or device[0] not in SIZES:
        return device
    width, fingers = SIZES[device[0]]
    return (device[0], width) + device[2:6] + (fingers,)


CLOCK_PD_SLOTS = [tuple(resized(device) for device in slot) for slot in CLOCK_SLOTS]

# channel track of each net, as printed by layout/clock_tracks.py clocks_pd
CLOCK_PD_TRACKS = {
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


def draw_clocks_pd(layout):
    return draw_clocks(layout, "vetsample_clocks_pd", CLOCK_PD_SLOTS, CLOCK_PD_TRACKS)
