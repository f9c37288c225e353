#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from lay import Cell, main  # noqa: E402

H = 5.44               # dh1 height
W = 0.46               # one vr_dh_site
CT = 0.17              # licon and mcon size
X = (0.145, 0.315)     # tap and contact column

# p taps inside the template's psdm bands 0.19..0.975 and 4.465..5.25 (0.125 enclosure)
PTAP = (0.315, 0.85)
PTAP_CT = (0.435, 0.605)   # licon.7: 0.12 below the contact
# n tap inside the nsdm band 1.395..4.045 and the nwell 1.305..4.135
NTAP = (1.525, 3.915)
NTAP_CT = [2.04 + 0.34 * i for i in range(5)]   # contact centres, the middle one at 2.72
LI_EXT = 0.08          # li.5 past the contacts in y


def mirror(y1, y2):
    return round(H - y2, 3), round(H - y1, 3)


def build():
    cell = Cell("cells/tap/gen_tap.py")
    cell.header(f"cell vr_dh__tap_1 template dh1 width {W:.3f} class=welltap")
    rect = cell.rect

    cell.comment("p taps to the outer VGND rails")
    for flip in (False, True):
        tap, ct = PTAP, PTAP_CT
        li = (-0.085, PTAP_CT[1] + LI_EXT)
        if flip:
            tap, ct, li = mirror(*tap), mirror(*ct), mirror(*li)
        rect("tap", X[0], tap[0], X[1], tap[1], "VGND")
        rect("licon1", X[0], ct[0], X[1], ct[1], "VGND")
        rect("li1", X[0], li[0], X[1], li[1], "VGND")

    cell.comment("n tap under the middle VPWR rail")
    rect("tap", X[0], NTAP[0], X[1], NTAP[1], "VPWR")
    for c in NTAP_CT:
        rect("licon1", X[0], c - CT / 2, X[1], c + CT / 2, "VPWR")
    rect("li1", X[0], NTAP_CT[0] - CT / 2 - LI_EXT, X[1], NTAP_CT[-1] + CT / 2 + LI_EXT, "VPWR")
    rect("mcon", X[0], 2.72 - CT / 2, X[1], 2.72 + CT / 2, "VPWR")

    cell.comment("li1 across the cell where kit fill and taps carry their VPWR li1 rail")
    rect("li1", 0, 2.635, W, 2.805, "VPWR")
    return cell


if __name__ == "__main__":
    main(build, "tap.lay")
