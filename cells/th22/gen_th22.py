#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from lay import Cell  # noqa: E402

SITE_W = 0.46          # unithd site width (tech/templates/hd1.tmpl)
W = 10 * SITE_W        # cell width: ten sites

L = 0.15               # gate length
WN, WP = 0.42, 0.94    # device widths
YN = (0.235, 0.235 + WN)          # N diffusion
YP = (2.485 - WP, 2.485)          # P diffusion (poly end cap 0.13 stays 0.105 inside the top edge)
CT = 0.17              # licon and mcon size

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
YN_CT = (0.36, 0.53)                # N diffusion contact row
YN_MC = (0.425, 0.595)              # mcon on an N pad: met1 0.14 from the VGND rail (met1.2)
YP_CT_LO = (1.865, 2.035)           # P diffusion contact rows
YP_CT_HI = (2.205, 2.375)
L0 = (0.78, 0.95)                   # channel levels (li1)
L0_CT = (0.845, 1.015)              # gate contact at L0: 0.19 from N diffusion (licon.14)
L1 = (1.12, 1.29)                   # gate contacts: 0.235 from P diffusion (licon.9 + psdm.5a)
L2 = (1.46, 1.63)


def gc(name):
    """gate centre"""
    return G[name] + L / 2


def build():
    c = Cell("cells/th22/gen_th22.py")
    c.header(f"cell vr_sh__th22_1 template hd1 width {W:.3f}")

    c.comment("npc over the gate contacts")
    c.rect("npc", 0, L0_CT[0] - 0.1, W, L1[1] + 0.1)

    c.comment("diffusion: main strip and inverter strip, N and P rows")
    for x1, x2 in (MAIN, INV):
        c.rect("diff", x1, YN[0], x2, YN[1])
        c.rect("diff", x1, YP[0], x2, YP[1])

    c.comment("gates: one poly column per input of an N and a P device")
    nets = {"A": "A", "B": "B", "Zg": "Z", "A2": "A", "B2": "B", "Xg": "X"}
    for g, x in G.items():
        c.rect("poly", x, YN[0] - 0.13, x + L, YP[1] + 0.13, nets[g])

    c.comment("gate contacts: licon on a poly pad (licon.8, licon.8a), li1 over it (li.5)")

    def gate_contact(g, lvl, li_xext):
        x = gc(g) - CT / 2
        c.rect("poly", x - 0.05, lvl[0] - 0.08, x + CT + 0.05, lvl[1] + 0.08, nets[g])
        c.rect("licon1", x, lvl[0], x + CT, lvl[1], nets[g])
        if li_xext:
            c.rect("li1", x - 0.08, lvl[0], x + CT + 0.08, lvl[1], nets[g])
        else:
            c.rect("li1", x, lvl[0] - 0.08, x + CT, lvl[1] + 0.08, nets[g])

    gate_contact("A", L1, False)
    gate_contact("B", L1, False)
    gate_contact("Zg", L1, True)
    gate_contact("A2", L1, True)
    gate_contact("B2", L1, True)
    gate_contact("Xg", L0_CT, True)

    c.comment("diffusion contacts")

    def ndc(d, net):
        c.rect("licon1", DC[d], YN_CT[0], DC[d] + CT, YN_CT[1], net)

    def pdc(d, net, rows):
        for y in rows:
            c.rect("licon1", DC[d], y[0], DC[d] + CT, y[1], net)

    # supplies: N to the VGND rail, P to the VPWR rail (li1 strips)
    for d in ("d0", "d4", "d6"):
        ndc(d, "VGND")
        c.rect("li1", DC[d], -0.085, DC[d] + CT, YN_CT[1] + 0.08, "VGND")
        pdc(d, "VPWR", (YP_CT_HI,))
        c.rect("li1", DC[d], YP_CT_HI[0] - 0.08, DC[d] + CT, 2.805, "VPWR")

    # X and Z: one li1 column from the N contact to the P contacts
    for d, net in (("d2", "X"), ("d7", "Z")):
        ndc(d, net)
        pdc(d, net, (YP_CT_LO, YP_CT_HI))
        c.rect("li1", DC[d], YN_CT[0] - 0.08, DC[d] + CT, YP_CT_HI[1] + 0.08, net)

    # n2 and p2: li1 pads, mcon, met1 bridge over the row
    for d in ("d3", "d5"):
        ndc(d, "n2")
        c.rect("li1", DC[d], YN_CT[0] - 0.08, DC[d] + CT, max(YN_CT[1] + 0.08, YN_MC[1]), "n2")
        c.rect("mcon", DC[d], YN_MC[0], DC[d] + CT, YN_MC[1], "n2")
        c.rect("met1", DC[d] - 0.06, YN_MC[0] - 0.03, DC[d] + CT + 0.06, YN_MC[1] + 0.03, "n2")
        pdc(d, "p2", (YP_CT_HI,))
        c.rect("li1", DC[d], YP_CT_HI[0] - 0.08, DC[d] + CT, YP_CT_HI[1] + 0.08, "p2")
        ym = (2.14, 2.31)   # mcon inside the li1 pad, met1 0.14 from the VPWR rail (met1.2)
        c.rect("mcon", DC[d], ym[0], DC[d] + CT, ym[1], "p2")
        c.rect("met1", DC[d] - 0.06, ym[0] - 0.03, DC[d] + CT + 0.06, ym[1] + 0.03, "p2")
    c.rect("met1", DC["d3"], 0.44, DC["d5"] + CT, 0.58, "n2")
    c.rect("met1", DC["d3"], 2.155, DC["d5"] + CT, 2.295, "p2")

    c.comment("X: level L0 from the X column to the inverter's gate")
    c.rect("li1", DC["d2"], L0[0], gc("Xg"), L0[1], "X")

    c.comment("Z: level L2 from the Z column back to Zg, down to its contact")
    c.rect("li1", gc("Zg") - CT / 2, L2[0], DC["d7"] + CT, L2[1], "Z")
    c.rect("li1", gc("Zg") - CT / 2, L1[0], gc("Zg") + CT / 2, L2[1], "Z")

    c.comment("A: met1 at the middle of the channel, from A (set) to A (hold)")
    for g in ("A", "A2"):
        x = gc(g) - CT / 2
        c.rect("mcon", x, L1[0], x + CT, L1[1], "A")
        c.rect("met1", x - 0.06, L1[0] - 0.03, x + CT + 0.06, L1[1] + 0.03, "A")
    c.rect("met1", gc("A"), L1[0] + 0.015, gc("A2"), L1[1] - 0.015, "A")

    c.comment("B: met1 above A, from B (set, contact raised to L2) to B (hold)")
    x = gc("B") - CT / 2             # B's pin (below) carries the li1 from L1 up to L2
    c.rect("mcon", x, L2[0], x + CT, L2[1], "B")
    c.rect("met1", x - 0.06, L2[0] - 0.03, x + CT + 0.06, L2[1] + 0.03, "B")
    x2 = gc("B2") - CT / 2
    c.rect("mcon", x2, L1[0], x2 + CT, L1[1], "B")
    c.rect("met1", x2 - 0.06, L1[0] - 0.03, x2 + CT + 0.06, L1[1] + 0.03, "B")
    c.rect("met1", gc("B"), L2[0] + 0.015, gc("B2") + 0.07, L2[1] - 0.015, "B")
    c.rect("met1", gc("B2") - 0.07, L1[0] - 0.03, gc("B2") + 0.07, L2[1] - 0.015, "B")

    c.comment("pins: li1 stripes, each over three li1 track points (x 0.23 + 0.46 i, y 0.17 + 0.34 j)")
    c.comment("(the writer draws each pin box on li1 too)")
    c.pin("A", "li1", 0.60, L0[0], 0.77, L2[1], "input", "signal")            # track x 0.69
    c.pin("B", "li1", x, L1[0] - 0.08, 1.175, L2[1], "input", "signal")       # track x 1.15
    c.pin("Z", "li1", DC["d7"], L0[0], 4.40, L2[1], "output", "signal")       # track x 4.37
    return c


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "th22.lay")
    build().write(out)


if __name__ == "__main__":
    main()
