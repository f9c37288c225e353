#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from hd1 import (CT, SITE_W, YG_CT, YN_CT, YP_HI, YP_MC, column, contact, diffusion,  # noqa: E402
                 gate_centres, gate_contact, gates, licon, mcon, vgnd, vpwr)
from lay import Cell, main  # noqa: E402

W = 10 * SITE_W        # cell width: ten sites

# Columns, left to right (N row; the P row is the same with VPWR, p1, p2):
#   main strip:      VGND | A | n1 | B | X | Zg | n2 | A | VGND | B | n2
#   inverter strip:  VGND | Xg | Z
# X is one li1 column from the N row to the P row, and A and B cross it on met1.
# The channel holds three li1 levels: L0 (X to the inverter's gate), L1 (gate
# contacts of Zg and of the hold A and B), L2 (Z back to Zg).

# gate left edges
G = {
    "A": 0.45, "B": 0.95,           # set chain
    "Zg": 1.775, "A2": 2.275, "B2": 2.775,   # hold chain
    "Xg": 3.765,                    # output inverter
}
MAIN = (0.165, 3.21)                # main diffusion strip x range
INV = (3.48, 4.405)                 # inverter strip x range

# licon x of each diffusion contact; X (d2) sits 0.17 right of B's pin and
# 0.17 left of Zg's gate-contact li1 (li.3)
DC = {
    "d0": 0.225, "d2": 1.345, "d3": 2.015, "d4": 2.515, "d5": 2.98,
    "d6": 3.54, "d7": 4.175,
}
YN_MC = (0.425, 0.595)              # mcon on an N pad: met1 0.155 from the VGND rail
L0 = (0.78, 0.95)                   # channel levels (li1)
L0_CT = (0.845, 1.015)              # gate contact at L0: 0.19 from N diffusion (licon.14)
L1 = YG_CT                          # gate contacts
L2 = (1.46, 1.63)
GC = gate_centres(G)


def build():
    c = Cell("cells/th22/gen_th22.py")
    c.header(f"cell vr_sh__th22_1 template hd1 width {W:.3f}")

    c.comment("npc over the gate contacts")
    c.rect("npc", 0, L0_CT[0] - 0.1, W, L1[1] + 0.1)

    c.comment("diffusion: main strip and inverter strip, N and P rows")
    diffusion(c, (MAIN, INV))

    c.comment("gates: one poly column per input of an N and a P device")
    nets = {"A": "A", "B": "B", "Zg": "Z", "A2": "A", "B2": "B", "Xg": "X"}
    gates(c, G, nets)

    c.comment("gate contacts: licon on a poly pad (licon.8, licon.8a), li1 over it (li.5)")
    for g, level, wide in (("A", L1, False), ("B", L1, False), ("Zg", L1, True),
                           ("A2", L1, True), ("B2", L1, True), ("Xg", L0_CT, True)):
        gate_contact(c, GC[g] - CT / 2, level, nets[g], wide)

    c.comment("diffusion contacts")

    # supplies: N to the VGND rail, P to the VPWR rail (li1 strips)
    for d in ("d0", "d4", "d6"):
        vgnd(c, DC[d])
        vpwr(c, DC[d])

    # X and Z: one li1 column from the N contact to the P contacts
    for d, net in (("d2", "X"), ("d7", "Z")):
        column(c, DC[d], net)

    # n2 and p2: li1 pads, mcon, met1 bridge over the row
    for d in ("d3", "d5"):
        licon(c, DC[d], YN_CT, "n2")
        c.rect("li1", DC[d], YN_CT[0] - 0.08, DC[d] + CT, max(YN_CT[1] + 0.08, YN_MC[1]), "n2")
        mcon(c, DC[d], YN_MC, "n2")
        contact(c, DC[d], YP_HI, "p2")
        mcon(c, DC[d], YP_MC, "p2")
    c.rect("met1", DC["d3"], 0.44, DC["d5"] + CT, 0.58, "n2")
    c.rect("met1", DC["d3"], 2.155, DC["d5"] + CT, 2.295, "p2")

    c.comment("X: level L0 from the X column to the inverter's gate")
    c.rect("li1", DC["d2"], L0[0], GC["Xg"], L0[1], "X")

    c.comment("Z: level L2 from the Z column back to Zg, down to its contact")
    c.rect("li1", GC["Zg"] - CT / 2, L2[0], DC["d7"] + CT, L2[1], "Z")
    c.rect("li1", GC["Zg"] - CT / 2, L1[0], GC["Zg"] + CT / 2, L2[1], "Z")

    c.comment("A: met1 at the middle of the channel, from A (set) to A (hold)")
    for g in ("A", "A2"):
        mcon(c, GC[g] - CT / 2, L1, "A")
    c.rect("met1", GC["A"], L1[0] + 0.015, GC["A2"], L1[1] - 0.015, "A")

    c.comment("B: met1 above A, from B (set, contact raised to L2) to B (hold)")
    x = GC["B"] - CT / 2             # B's pin (below) carries the li1 from L1 up to L2
    mcon(c, x, L2, "B")
    mcon(c, GC["B2"] - CT / 2, L1, "B")
    c.rect("met1", GC["B"], L2[0] + 0.015, GC["B2"] + 0.07, L2[1] - 0.015, "B")
    c.rect("met1", GC["B2"] - 0.07, L1[0] - 0.03, GC["B2"] + 0.07, L2[1] - 0.015, "B")

    c.comment("pins: li1 stripes, each over three li1 track points (x 0.23 + 0.46 i, y 0.17 + 0.34 j)")
    c.comment("(the writer draws each pin box on li1 too)")
    c.pin("A", "li1", 0.60, L0[0], 0.77, L2[1], "input", "signal")            # track x 0.69
    c.pin("B", "li1", x, L1[0] - 0.08, 1.175, L2[1], "input", "signal")       # track x 1.15
    c.pin("Z", "li1", DC["d7"], L0[0], 4.40, L2[1], "output", "signal")       # track x 4.37
    return c


if __name__ == "__main__":
    main(build, "th22.lay")
