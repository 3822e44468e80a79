#!/usr/bin/env python3
#-----------------------------------------------------------------------
# abstract_case.py      hand-drawn cell for abstract.test
#-----------------------------------------------------------------------

import argparse

import case_drawing

GATPOLY    = (5, 0)
METAL1     = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2     = (10, 0)

WIDTH  = 4.32
HEIGHT = 3.78

MAGIC_LEF = """\
VERSION 5.7 ;
  NOWIREEXTENSIONATPIN ON ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO abstract_case
  CLASS CORE ;
  FOREIGN abstract_case ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.800 0.660 2.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.697200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.800 1.800 4.060 2.000 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.500 0.300 1.630 3.400 ;
  END
END abstract_case
END LIBRARY
"""


class Drawing(case_drawing.Drawing):
    def label(self, name, x, y):
        self.text(METAL1_TEXT, name, x, y)

    def pin(self, name, left, bottom, right, top, mark):
        self.box(METAL1, left, bottom, right, top)
        self.box(METAL1_PIN, *mark)
        self.label(name, (mark[0] + mark[2]) / 2, (mark[1] + mark[3]) / 2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--metal1-gap", type=float, default=1.19)
    parser.add_argument("--metal2-gap", type=float, default=0.61)
    parser.add_argument("--halo-distance", type=float, default=0.41)
    parser.add_argument("--no-label", action="store_true")
    parser.add_argument("--shared", action="store_true")
    options = parser.parse_args()

    drawing = Drawing("abstract_case")

    # Rails
    drawing.pin("VSS", 0, -0.22, WIDTH, 0.22, (0, -0.22, WIDTH, 0.22))
    drawing.pin("VDD", 0, 3.56, WIDTH, 4.00, (0, 3.56, WIDTH, 4.00))

    # Pin A: a strip 1 um tall with a pin shape at its middle only
    if options.no_label:
        drawing.box(METAL1, 0.40, 1.40, 0.66, 2.40)
    else:
        drawing.pin("A", 0.40, 1.40, 0.66, 2.40, (0.40, 1.80, 0.66, 2.00))

    # Pin Y: an L of two strips; --shared puts its label on A's strip
    drawing.box(METAL1, 3.80, 0.60, 4.06, 3.00)
    drawing.box(METAL1, 3.30, 0.60, 4.06, 0.86)
    if options.shared:
        drawing.box(METAL1_PIN, 0.40, 1.50, 0.66, 1.70)
        drawing.label("Y", 0.53, 1.60)
    else:
        drawing.box(METAL1_PIN, 3.80, 1.80, 4.06, 2.00)
        drawing.label("Y", 3.93, 1.90)

    # Two bars 0.2 um apart beside A, at the halo distance from it
    left = 0.66 + options.halo_distance
    drawing.box(METAL1, left, 1.40, left + 0.16, 1.80)
    drawing.box(METAL1, left, 2.00, left + 0.16, 2.40)

    # Two vertical bars the Metal1 gap apart, clear of both pins
    drawing.box(METAL1, 1.70, 2.60, 1.90, 3.20)
    drawing.box(METAL1, 1.90 + options.metal1_gap, 2.60,
                2.10 + options.metal1_gap, 3.20)

    # Two Metal2 bars the Metal2 gap apart, and poly, which stays out
    drawing.box(METAL2, 1.20, 1.20, 1.40, 2.40)
    drawing.box(METAL2, 1.40 + options.metal2_gap, 1.20,
                1.60 + options.metal2_gap, 2.40)
    drawing.box(GATPOLY, 1.50, 0.30, 1.63, 3.40)

    drawing.layout.write(options.gds)
    with open(options.lef, "w") as handle:
        handle.write(MAGIC_LEF)


if __name__ == "__main__":
    main()
