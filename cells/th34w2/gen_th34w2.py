#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from hd1 import (CT, L, SITE_W, VGND_LI, VPWR_LI, YG_CT, YN_CT, YP_HI, YP_MC,  # noqa: E402
                 contact, diffusion, gate_centres, gates, licon, mcon, p_row)
from lay import Cell, main  # noqa: E402

W = 17 * SITE_W        # cell width: seventeen sites

END = 0.285            # strip end: licon.11 0.055, contact, diffusion 0.06 past it
BREAK = 0.27           # diffusion spacing between the strip pairs

# STRIPS
# Gates left to right, each with the space before it (poly edge to poly edge).
# Strip 1 N: X |A| n3 |D| VGND |C| n3 |B| VGND |X| Z
#         P: VPWR |A| p4 |D| p6 |C| p5 |B| VPWR |X| Z
# Strip 2 N: VGND |D| n2 |C| n1 |B| X |Z| n4 |D| VGND |C| n4 |B| VGND |A| n4
#         P: p4 |D| p7 |C| p4 |B| p7 |Z| X |D| p3 |C| p2 |B| p1 |A| VPWR
# Diffusion regions are r0..r5 in strip 1 and s0..s8 in strip 2, left to right.
# Spaces of 0.33 hold two poly pads (0.27 wide) 0.21 apart (poly.2).
X0 = 0.195                          # strip 1 left diffusion edge; puts the pins on tracks
STRIP1 = [("A1", "A", 0), ("D1", "D", 0.455), ("C1", "C", 0.33), ("B1", "B", 0.33), ("X", "X", 0.455)]
STRIP2 = [("D2", "D", 0), ("C2", "C", 0.28), ("B2", "B", 0.33), ("Z", "Z", 0.35),
          ("D3", "D", 0.61), ("C3", "C", 0.33), ("B3", "B", 0.33), ("A2", "A", 0.33)]

# ROUTING
# li1 levels between the rows and in the P row:
#   LN  n3 (strip 1)
#   L0  Z from its column to a riser over D2; X from s3 to s4 under the Z contact
#   L1  gate contacts
#   L2  Z from the riser to its gate
#   LP  X from r0 to its gate (strip 1); p7 (strip 2)
# met1 tracks, bottom to top: MN (X, then n4), TA (C), TB (B), TC (D), TD (A),
# MP (p4). Each input reaches its track from the gate contact by li1 over the
# gate, or by a met1 stub where the li1 level is taken. P contacts sit on the
# upper row so that LP passes under them.
LN = (0.70, 0.87)                   # below V contacts (1.04) by li.3
L0 = (0.78, 0.95)
L1 = YG_CT                          # gate contacts
L2 = (1.46, 1.63)
LP = (1.80, 1.97)
MCON_Y = {                          # mcon bottom on each track
    "MN": 0.41,                     # met1 pad 0.14 from the VGND rail
    "TA": L0[0], "TB": L1[0], "TC": L2[0], "TD": LP[0],
    "MP": YP_MC[0],
}


def layout():
    """Gate left edges and the x extent of each strip pair."""
    g = {}
    x = X0 + END
    for name, _, space in STRIP1:
        x += space
        g[name] = x
        x += L
    strip1 = (X0, x + END)
    x = strip1[1] + BREAK + END
    for name, _, space in STRIP2:
        x += space
        g[name] = x
        x += L
    strip2 = (strip1[1] + BREAK, x + END)
    return g, strip1, strip2


G, STRIP1_X, STRIP2_X = layout()
NET = {name: net for name, net, _ in STRIP1 + STRIP2}


GC = gate_centres(G)


def right(name):
    return G[name] + L


# diffusion licon x: 0.055 from the gate (licon.11) or centred in the space
DC = {
    "r0": G["A1"] - 0.055 - CT,
    "r1": G["D1"] - 0.055 - CT,
    "r2": right("D1") + 0.08,
    "r3": right("C1") + 0.055,
    "r4": right("B1") + 0.14,
    "r5": right("X") + 0.055,
    "s0": G["D2"] - 0.055 - CT,
    "s1": right("D2") + 0.055,
    "s2": right("C2") + 0.08,
    "s3": right("B2") + 0.055,
    "s4": right("Z") + 0.26,        # X column 0.17 clear of the Z contact's li1
    "s5": right("D3") + 0.08,
    "s6": right("C3") + 0.08,
    "s7": right("B3") + 0.08,
    "s8": right("A2") + 0.055,
}

# gate licon x: centred unless the contact sits over a neighbouring space
GX = {name: GC[name] - CT / 2 for name in G}
GX["A1"] = G["A1"] + 0.115          # 0.17 clear of the X column in r0
GX["X"] = G["X"] - 0.135            # 0.17 clear of the Z column in r5
GX["D2"] = G["D2"] - 0.365          # over s0, 0.17 clear of the Z riser over D2
Z_RISER = G["D2"] + 0.055

# gate licon y and li1 style: H is 0.08 past the licon in x, so levels pass
# 0.17 above and below; V is 0.08 past it in y
GY = {name: L1 for name in G}
GY["C2"] = (1.04, 1.21)             # V contact that stays 0.17 under Z on L2
STYLE = {name: "V" for name in G}
for name in ("D2", "B2", "Z"):
    STYLE[name] = "H"


def build():
    c = Cell("cells/th34w2/gen_th34w2.py")
    c.header(f"cell vr_sh__th34w2_1 template hd1 width {W:.3f}")

    def track(name, x1, x2, net):
        y = MCON_Y[name]
        c.rect("met1", x1, y + 0.015, x2, y + CT - 0.015, net)

    def via(x, name, net):
        """mcon on a track"""
        y = MCON_Y[name]
        mcon(c, x, (y, y + CT), net)

    c.comment("npc over the gate contacts")
    c.rect("npc", 0, 0.745, W, L1[1] + 0.1)

    # DIFFUSION AND GATES
    c.comment("diffusion: two strip pairs, N and P rows break at the same places")
    diffusion(c, (STRIP1_X, STRIP2_X))

    c.comment("gates: one poly column per input of an N and a P device")
    gates(c, G, NET)

    c.comment("gate contacts: licon on a poly pad (licon.8, licon.8a), li1 over it (li.5)")
    for name in G:
        x, (y1, y2), net = GX[name], GY[name], NET[name]
        c.rect("poly", min(x - 0.05, G[name]), y1 - 0.08, max(x + CT + 0.05, right(name)), y2 + 0.08, net)
        contact(c, x, (y1, y2), net, wide=STYLE[name] == "H")

    # DIFFUSION CONTACTS
    c.comment("diffusion contacts")

    c.comment("VGND: li1 to the rail, 0.08 past the licon in x so LN passes 0.17 above")
    for d in ("r2", "r4", "s0", "s5", "s7"):
        licon(c, DC[d], YN_CT, "VGND")
        c.rect("li1", DC[d] - 0.08, VGND_LI, DC[d] + CT + 0.08, YN_CT[1], "VGND")

    c.comment("VPWR: li1 to the rail, 0.08 past the licon in x so LP passes 0.17 below")
    for d in ("r0", "r4", "s8"):
        licon(c, DC[d], YP_HI, "VPWR")
        c.rect("li1", DC[d] - 0.08, YP_HI[0], DC[d] + CT + 0.08, VPWR_LI, "VPWR")

    c.comment("N contacts to MN")
    for d, net in (("r0", "X"), ("s3", "X"), ("s4", "n4"), ("s6", "n4"), ("s8", "n4")):
        contact(c, DC[d], YN_CT, net)
        via(DC[d], "MN", net)

    c.comment("P contacts to MP")
    for d in ("r1", "s0", "s2"):
        p_row(c, DC[d], "p4")

    c.comment("li1 columns from N contacts up between the rows")
    licon(c, DC["r1"], YN_CT, "n3")
    licon(c, DC["r3"], YN_CT, "n3")
    for d, net, top in (("r0", "X", LP[1]), ("r1", "n3", LN[1]), ("r3", "n3", LN[1]), ("s3", "X", L0[1])):
        c.rect("li1", DC[d], YN_CT[0] - 0.08, DC[d] + CT, top, net)

    c.comment("li1 columns from P contacts down between the rows")
    for d, net, bottom in (("s1", "p7", LP[0]), ("s3", "p7", LP[0]), ("s4", "X", L0[0])):
        licon(c, DC[d], YP_HI, net)
        c.rect("li1", DC[d], bottom, DC[d] + CT, YP_HI[1] + 0.08, net)

    c.comment("Z: one li1 column from the N contact to the P contact")
    licon(c, DC["r5"], YN_CT, "Z")
    licon(c, DC["r5"], YP_HI, "Z")
    c.rect("li1", DC["r5"], YN_CT[0] - 0.08, DC["r5"] + CT, YP_HI[1] + 0.08, "Z")

    # LI1 ROUTES
    c.comment("n3: LN from r1 to r3")
    c.rect("li1", DC["r1"], LN[0], DC["r3"] + CT, LN[1], "n3")

    c.comment("X: LP from r0 to its gate, riser from the gate contact")
    c.rect("li1", DC["r0"], LP[0], GX["X"] + CT, LP[1], "X")
    c.rect("li1", GX["X"], L1[1], GX["X"] + CT, LP[1], "X")

    c.comment("X: L0 from s3 to s4 under the Z contact")
    c.rect("li1", DC["s3"], L0[0], DC["s4"] + CT, L0[1], "X")

    c.comment("Z: L0 from its column, riser over D2, L2 to its gate")
    c.rect("li1", DC["r5"], L0[0], Z_RISER + CT, L0[1], "Z")
    c.rect("li1", Z_RISER, L0[0], Z_RISER + CT, L2[1], "Z")
    c.rect("li1", Z_RISER, L2[0], GX["Z"] + CT, L2[1], "Z")
    c.rect("li1", GX["Z"], L1[1], GX["Z"] + CT, L2[1], "Z")

    c.comment("p7: LP from s1 to s3")
    c.rect("li1", DC["s1"], LP[0], DC["s3"] + CT, LP[1], "p7")

    c.comment("inputs: li1 over the gate from the contact to the track level")
    for name, y1, y2 in (("A1", L1[1], L2[1]), ("D1", L1[1], L2[1]), ("C1", L1[1], L2[1]),
                         ("B1", L1[1], L2[1]), ("D2", L1[1], L2[1]), ("C2", L0[0], GY["C2"][0]),
                         ("D3", L1[1], L2[1]), ("C3", L0[0], L1[0]), ("A2", L1[1], LP[1])):
        c.rect("li1", GX[name], y1, GX[name] + CT, y2, NET[name])

    # MET1
    c.comment("MN: X from r0 to s3, n4 from s4 to s8")
    track("MN", DC["r0"], DC["s3"] + CT, "X")
    track("MN", DC["s4"], DC["s8"] + CT, "n4")

    c.comment("MP: p4 from r1 to s2")
    track("MP", DC["r1"], DC["s2"] + CT, "p4")

    c.comment("TA: C, C1 drops from its contact to TA on met1")
    via(GX["C1"], "TB", "C")
    c.rect("met1", GX["C1"] - 0.06, MCON_Y["TA"] + 0.015, GX["C1"] + CT + 0.06, MCON_Y["TB"], "C")
    via(GX["C2"], "TA", "C")
    via(GX["C3"], "TA", "C")
    track("TA", GX["C1"], GX["C3"] + CT, "C")

    c.comment("TB: B")
    for name in ("B1", "B2", "B3"):
        via(GX[name], "TB", "B")
    track("TB", GX["B1"], GX["B3"] + CT, "B")

    c.comment("TC: D")
    for name in ("D1", "D2", "D3"):
        via(GX[name], "TC", "D")
    track("TC", GX["D1"], GX["D3"] + CT, "D")

    c.comment("TD: A, A1 rises from L2 to TD on met1 as LP is X in strip 1")
    via(GX["A1"], "TC", "A")
    c.rect("met1", GX["A1"] - 0.06, MCON_Y["TC"] + CT, GX["A1"] + CT + 0.06, MCON_Y["TD"] + CT - 0.015, "A")
    via(GX["A2"], "TD", "A")
    track("TD", GX["A1"], GX["A2"] + CT, "A")

    # PINS
    c.comment("pins: li1 stripes over li1 track points (x 0.23 + 0.46 i, y 0.17 + 0.34 j)")
    for name in ("A1", "B1", "C1", "D1"):
        c.pin(NET[name], "li1", GX[name], L1[0] - 0.08, GX[name] + CT, L2[1], "input", "signal")
    c.pin("Z", "li1", DC["r5"], L0[0], DC["r5"] + CT, L2[1], "output", "signal")
    return c


if __name__ == "__main__":
    main(build, "th34w2.lay")
