#!/usr/bin/env python3
#-----------------------------------------------------------------------
# spacing_case.py       hand-drawn storage nodes for spacing.test
#-----------------------------------------------------------------------

import sys

import case_drawing

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
METAL2  = (10, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
TEXT    = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}


class Drawing(case_drawing.Drawing):
    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    # Contact at a point, taken up to the given metal and labelled there
    def stack(self, name, x, y, metal):
        self.square(CONT, x, y, 0.16)
        self.square(METAL1, x, y, 0.30)
        if metal in (METAL2, METAL3):
            self.square(VIA1, x, y, 0.19)
            self.square(METAL2, x, y, 0.40)
        if metal == METAL3:
            self.square(VIA2, x, y, 0.19)
            self.square(METAL3, x, y, 0.40)
        self.text(TEXT[metal], name, x, y)


def draw(path, gap, offset_x, offset_y):
    drawing = Drawing("spacing_case")

    # Copy a: one transistor, m_a left of the gate and s_a right of it
    drawing.box(ACTIV, 0.0, 0.0, 3.0, 1.0)
    drawing.box(GATPOLY, 1.3, -0.4, 1.7, 2.1)
    drawing.stack("m_a", 0.65, 0.5, METAL1)
    drawing.stack("s_a", 2.35, 0.5, METAL1)
    drawing.stack("clkp_a", 1.5, 1.85, METAL1)

    # Copy b: m_b in line with s_a, s_b in p diffusion above and beyond it
    drawing.box(ACTIV, 3.0 + gap, 0.0, 4.0 + gap, 1.0)
    drawing.stack("m_b", 3.5 + gap, 0.5, METAL3)

    left, bottom = 3.0 + offset_x, 1.0 + offset_y
    drawing.box(ACTIV, left, bottom, left + 1.0, bottom + 1.0)
    drawing.box(PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)
    drawing.stack("s_b", left + 0.5, bottom + 0.5, METAL2)

    drawing.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: spacing_case.py OUT.gds GAP OFFSET_X OFFSET_Y")
    draw(sys.argv[1], *(float(value) for value in sys.argv[2:]))
