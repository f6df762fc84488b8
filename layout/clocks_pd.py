from clocks import CLOCK_SLOTS, CLOCK_TRACKS, draw_clocks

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

# the wider devices keep every net on the track it has in the single-ended cell, which
# layout/clock_tracks.py clocks_pd prints and the layout tests compare
CLOCK_PD_TRACKS = CLOCK_TRACKS


def draw_clocks_pd(layout):
    return draw_clocks(layout, "vetsample_clocks_pd", CLOCK_PD_SLOTS, CLOCK_PD_TRACKS)
