from bias import draw_bias


def draw_bias_pd(layout):
    return draw_bias(layout, "vetsample_bias_pd", line2_boost=(30, 10, 3))
