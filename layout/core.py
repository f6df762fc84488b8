import sys

import klayout.db as kdb

from bias import draw_bias
from clocks import draw_clocks
from output import draw_output
from stage1 import draw_stage1
from stage2 import draw_stage2
from top import draw_top
from top_pd import draw_top_pd


def build(folder, names=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    blocks = {}
    for draw in (draw_bias, draw_stage1, draw_stage2, draw_output, draw_clocks):
        drawing = draw(layout)
        blocks[drawing.cell.name] = drawing
    tops = [draw_top(layout, blocks), draw_top_pd(layout, blocks)]
    for drawing in list(blocks.values()) + tops:
        name = drawing.cell.name
        if names and name not in names:
            continue
        if drawing.cell.bbox().empty():
            continue
        drawing.cell.write(f"{folder}/{name}.gds")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
