#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from hd1 import (CT, L, SITE_W, VPWR_LI, YG_CT, YP_HI, YP_LO, column, contact,  # noqa: E402
                 diffusion, gates, licon, vgnd)
from lay import Cell, main  # noqa: E402

W = 3 * SITE_W         # cell width: three sites

# Columns, left to right: VGND and VPWR | A | Z. The gate contact sits over the
# supply column in the channel, between the VGND and VPWR li1 strips.
G = {"A": 0.45}                     # gate left edge
STRIP = (0.165, 0.885)              # diffusion x range
DC = {"s": 0.225, "d": 0.655}       # licon x of the supply and the Z contacts


def build():
    c = Cell("cells/inv/gen_inv.py")
    c.header(f"cell vr_sh__inv_1 template hd1 width {W:.3f}")

    c.comment("npc over the gate contact")
    c.rect("npc", 0, YG_CT[0] - 0.1, W, YG_CT[1] + 0.1)

    c.comment("diffusion: one strip, N and P rows")
    diffusion(c, (STRIP,))

    c.comment("gate: one poly column of an N and a P device")
    gates(c, G, {"A": "A"})

    c.comment("gate contact: poly pad from the gate over the supply column (licon.8, licon.8a)")
    c.rect("poly", DC["s"] - 0.05, YG_CT[0] - 0.08, G["A"] + L, YG_CT[1] + 0.08, "A")
    contact(c, DC["s"], YG_CT, "A")

    c.comment("diffusion contacts")

    # supplies: N to the VGND rail, both P contacts to the VPWR rail
    vgnd(c, DC["s"])
    for y in (YP_LO, YP_HI):
        licon(c, DC["s"], y, "VPWR")
    c.rect("li1", DC["s"], YP_LO[0] - 0.08, DC["s"] + CT, VPWR_LI, "VPWR")

    # Z: one li1 column from the N contact to the P contacts
    column(c, DC["d"], "Z")

    c.comment("pins: li1 stripes, each over three li1 track points (x 0.23 + 0.46 i, y 0.17 + 0.34 j)")
    c.comment("(the writer draws each pin box on li1 too)")
    c.pin("A", "li1", 0.145, 0.78, DC["s"] + CT, YP_LO[0] - 0.08 - 0.17, "input", "signal")   # track x 0.23
    c.pin("Z", "li1", DC["d"], 0.78, DC["d"] + CT, 1.63, "output", "signal")                  # track x 0.69
    return c


if __name__ == "__main__":
    main(build, "inv.lay")
