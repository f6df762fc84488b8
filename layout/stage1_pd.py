from stage1 import draw_stage1


def draw_stage1_pd(layout):
    return draw_stage1(layout, "vetsample_stage1_pd", follower_length=0.17)
