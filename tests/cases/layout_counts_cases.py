#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "m1_label": (68, 5), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")
        self.index = {name: self.layout.layer(*layer) for name, layer in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))


# An nfet gate 0.2 um long, its p-tap column and the column's vss strap
def gate(case, x, y=0.0):
    case.box("diff", x - 0.5, y, x + 0.7, y + 1.0)
    case.box("nsdm", x - 0.625, y - 0.125, x + 0.825, y + 1.125)
    case.box("poly", x, y - 0.2, x + 0.2, y + 1.2)


def tap_column(case, x):
    case.box("tap", x, -1.0, x + 0.17, 2.0)
    case.box("psdm", x - 0.125, -1.125, x + 0.295, 2.125)
    case.box("licon", x, 0.0, x + 0.17, 0.17)
    case.box("li", x, -1.0, x + 0.17, 2.0)
    case.box("mcon", x, 1.0, x + 0.17, 1.17)
    case.box("m1", x - 0.03, -1.0, x + 0.2, 2.0)
    case.label("m1_label", "vss", x + 0.085, 1.5)


# Gates at 6.1 um and 2.0 um from the tap column at x = 7.0, written in the order given
def distance_case(path, order):
    case = Case()
    for x in order:
        gate(case, x)
    tap_column(case, 7.0)
    case.write(path)


# One via2 alone and one pair, and a metal4 riser with 1 x 2 via3 at each end
def cut_case(path):
    case = Case()
    gate(case, 0.9)
    tap_column(case, 3.0)
    case.box("m2", 10.0, 0.0, 10.4, 0.4)
    case.box("m3", 10.0, 0.0, 10.4, 0.4)
    case.box("via2", 10.1, 0.1, 10.3, 0.3)
    case.box("m2", 12.0, 0.0, 12.8, 0.4)
    case.box("m3", 12.0, 0.0, 12.8, 0.4)
    case.box("via2", 12.1, 0.1, 12.3, 0.3)
    case.box("via2", 12.5, 0.1, 12.7, 0.3)
    case.box("m4", 20.0, 0.0, 20.6, 10.0)
    for y0 in (0.0, 9.4):
        case.box("m3", 20.0, y0, 20.6, y0 + 0.6)
        for y in (y0 + 0.04, y0 + 0.36):
            case.box("via3", 20.2, y, 20.4, y + 0.2)
    case.write(path)


# A p-tap ring 10 um on its centre lines with mcon along every side but for
# 3 um of its bottom side
def ring_case(path):
    case = Case()
    gate(case, 5.0, 4.0)
    w = 0.085
    for x0, y0, x1, y1 in ((-w, -w, 10 + w, w), (-w, 10 - w, 10 + w, 10 + w),
                           (-w, -w, w, 10 + w), (10 - w, -w, 10 + w, 10 + w)):
        case.box("tap", x0, y0, x1, y1)
        case.box("li", x0, y0, x1, y1)
        case.box("licon", x0, y0, x0 + 0.17, y0 + 0.17)
    case.box("psdm", -0.3, -0.3, 10.3, 10.3)
    for x0, x1 in ((0.5, 3.0), (6.0, 9.5)):
        case.box("mcon", x0, -w, x1, w)
    case.box("mcon", 0.5, 10 - w, 9.5, 10 + w)
    case.box("mcon", -w, 0.5, w, 9.5)
    case.box("mcon", 10 - w, 0.5, 10 + w, 9.5)
    case.box("m1", -0.115, -0.115, 10.115, 0.115)
    case.label("m1_label", "vss", 1.0, 0.0)
    case.write(path)


def main(argv):
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    distance_case(folder / "near_first.gds", (5.0, 0.9))
    distance_case(folder / "far_first.gds", (0.9, 5.0))
    cut_case(folder / "cuts.gds")
    ring_case(folder / "ring.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
