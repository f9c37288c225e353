#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from lay import Cell  # noqa: E402

SITE_W = 0.46          # unithd site width (tech/templates/hd1.tmpl)
W = 11 * SITE_W        # cell width: eleven sites

L = 0.15               # gate length
WN, WP = 0.42, 0.94    # device widths
YN = (0.235, 0.235 + WN)          # N diffusion
YP = (2.485 - WP, 2.485)          # P diffusion
CT = 0.17              # licon and mcon size

# Regions between gates, left to right (N row over P row):
#   strip 1:  VGND | C | n1 | B | X  | A | VGND | Xg | Z
#             p3       p4       p3       VPWR        Z
#   strip 2:  X | Zg | n2 | C | VGND | B | n2 | A | VGND
#             p4       X        p2       p1       VPWR
# Only X (L0, r2 to Xg) and Z (L1, r4 to Zg) cross the channel on li1.
# met1 carries the rest: A, B and C on three channel tracks, X and n2 on the
# N-row track, p3 and X on the low P-row track, p4 on the high one.

# gate left edges
G = {
    "C": 0.45, "B": 0.93, "A": 1.41, "Xg": 1.89,        # strip 1
    "Zg": 3.005, "C2": 3.485, "B2": 3.965, "A2": 4.445,        # strip 2
}
NETS = {"C": "C", "B": "B", "A": "A", "Xg": "X", "Zg": "Z", "C2": "C", "B2": "B", "A2": "A"}
STRIPS = ((0.165, 2.45), (2.72, 4.88))   # diffusion x ranges, N and P rows alike

# licon x of each diffusion contact
DC = {
    "r0": 0.225, "r1": 0.68, "r2": 1.16, "r3": 1.64, "r4": 2.22,
    "s0": 2.78, "s1": 3.235, "s2": 3.715, "s3": 4.195, "s4": 4.65,
}
YN_CT = (0.36, 0.53)                # N diffusion contact row
YN_MC = (0.425, 0.595)              # mcon on an N pad: met1 0.14 from the VGND rail (met1.2)
YP_LO = (1.815, 1.985)              # P contact with mcon stacked, under the low P-row track
YP_MID = (1.865, 2.035)             # second P contact of the Z column
YP_HI = (2.205, 2.375)              # P contact under the high P-row track
YP_HI_MC = (2.14, 2.31)             # its mcon: met1 0.14 from the VPWR rail
GC = (1.12, 1.29)                   # gate contacts, at the L1 of vr_sh__th22_1
L0 = (0.70, 0.87)                   # X level: 0.17 over the x-extended N pads
L1 = GC                             # Z level

# met1 track centres (0.14 wide); a 0.23 pad on one track keeps 0.14 from its neighbours
T_N = 0.51                          # N row: X, n2
T1, T2, T3 = 0.88, 1.205, 1.53      # channel: C, B, A
T_LO, T_HI = 1.90, 2.225            # P row: p3 and X, p4
TW = 0.14

PINS = {"Z": 2.53, "C": 3.45, "B": 3.91, "A": 4.83}   # li1 track x of each pin
PIN_Y = (0.78, 1.63)                # covers track points y 0.85, 1.19, 1.53


def gc(name):
    """gate centre"""
    return G[name] + L / 2


def build():
    c = Cell("cells/th23w2/gen_th23w2.py")
    c.header(f"cell vr_sh__th23w2_1 template hd1 width {W:.3f}")

    c.comment("npc over the gate contacts")
    c.rect("npc", 0, GC[0] - 0.1, W, GC[1] + 0.1)

    c.comment("diffusion: two strips, N and P rows")
    for x1, x2 in STRIPS:
        c.rect("diff", x1, YN[0], x2, YN[1])
        c.rect("diff", x1, YP[0], x2, YP[1])

    c.comment("gates: one poly column per input of an N and a P device")
    for g, x in G.items():
        c.rect("poly", x, YN[0] - 0.13, x + L, YP[1] + 0.13, NETS[g])

    c.comment("gate contacts: licon on a poly pad (licon.8, licon.8a), li1 over it (li.5)")
    for g in G:
        x = gc(g) - CT / 2
        c.rect("poly", x - 0.05, GC[0] - 0.08, x + CT + 0.05, GC[1] + 0.08, NETS[g])
        c.rect("licon1", x, GC[0], x + CT, GC[1], NETS[g])
        if g == "A":                # X passes under it on L0
            c.rect("li1", x - 0.08, GC[0], x + CT + 0.08, GC[1], NETS[g])
        else:
            c.rect("li1", x, GC[0] - 0.08, x + CT, GC[1] + 0.08, NETS[g])

    c.comment("diffusion contacts")

    def licon(d, y, net):
        c.rect("licon1", DC[d], y[0], DC[d] + CT, y[1], net)

    def mcon(x, y, net):
        """mcon with its met1 pad, extended 0.06 along x (met1.5)"""
        c.rect("mcon", x, y[0], x + CT, y[1], net)
        c.rect("met1", x - 0.06, y[0] - 0.03, x + CT + 0.06, y[1] + 0.03, net)

    def n_pad(d, net):
        licon(d, YN_CT, net)
        c.rect("li1", DC[d], YN_CT[0] - 0.08, DC[d] + CT, YN_CT[1] + 0.08, net)
        mcon(DC[d], YN_MC, net)

    def p_lo(d, net):
        licon(d, YP_LO, net)
        c.rect("li1", DC[d] - 0.08, YP_LO[0], DC[d] + CT + 0.08, YP_LO[1], net)
        mcon(DC[d], YP_LO, net)

    def p_hi(d, net):
        licon(d, YP_HI, net)
        c.rect("li1", DC[d], YP_HI[0] - 0.08, DC[d] + CT, YP_HI[1] + 0.08, net)
        mcon(DC[d], YP_HI_MC, net)

    c.comment("supplies: li1 strips to the rails")
    for d in ("r0", "r3", "s2", "s4"):
        licon(d, YN_CT, "VGND")
        if d == "r3":               # x-extended: X passes over it on L0
            c.rect("li1", DC[d] - 0.08, YN_CT[0], DC[d] + CT + 0.08, YN_CT[1], "VGND")
            c.rect("li1", DC[d], -0.085, DC[d] + CT, YN_CT[1], "VGND")
        else:
            c.rect("li1", DC[d], -0.085, DC[d] + CT, YN_CT[1] + 0.08, "VGND")
    for d in ("r3", "s4"):
        licon(d, YP_HI, "VPWR")
        if d == "r3":               # x-extended: 0.17 over the X column of Xg
            c.rect("li1", DC[d] - 0.08, YP_HI[0], DC[d] + CT + 0.08, YP_HI[1], "VPWR")
            c.rect("li1", DC[d], YP_HI[0], DC[d] + CT, 2.805, "VPWR")
        else:
            c.rect("li1", DC[d], YP_HI[0] - 0.08, DC[d] + CT, 2.805, "VPWR")

    c.comment("Z: one li1 column from the N contact to the P contacts")
    licon("r4", YN_CT, "Z")
    licon("r4", YP_MID, "Z")
    licon("r4", YP_HI, "Z")
    c.rect("li1", DC["r4"], YN_CT[0] - 0.08, DC["r4"] + CT, YP_HI[1] + 0.08, "Z")

    c.comment("N-row pads: X (r2, s0) and n2 (s1, s3)")
    for d, net in (("r2", "X"), ("s0", "X"), ("s1", "n2"), ("s3", "n2")):
        n_pad(d, net)

    c.comment("P-row pads: p3 (r0, r2) and X (s1) low, p4 (r1, s0) high")
    for d, net in (("r0", "p3"), ("r2", "p3"), ("s1", "X")):
        p_lo(d, net)
    for d in ("r1", "s0"):
        p_hi(d, "p4")

    c.comment("X: level L0 from r2 to Xg, up the Xg column to the low P-row track")
    c.rect("li1", DC["r2"], YN_CT[0] - 0.08, DC["r2"] + CT, L0[1], "X")
    c.rect("li1", DC["r2"], L0[0], gc("Xg") + CT / 2, L0[1], "X")
    x = gc("Xg") - CT / 2
    c.rect("li1", x, L0[0], x + CT, YP_LO[1], "X")
    mcon(x, YP_LO, "X")

    c.comment("Z: level L1 from the Z column to Zg, pin beside the column")
    c.rect("li1", DC["r4"], L1[0], gc("Zg") + CT / 2, L1[1], "Z")

    c.comment("met1 tracks")

    def track(yc, x1, x2, net):
        c.rect("met1", x1, yc - TW / 2, x2, yc + TW / 2, net)

    track(T_N, DC["r2"] + CT / 2, DC["s0"] + CT / 2, "X")
    track(T_N, DC["s1"] + CT / 2, DC["s3"] + CT / 2, "n2")
    track(T_LO, DC["r0"] + CT / 2, DC["r2"] + CT / 2, "p3")
    track(T_LO, gc("Xg"), DC["s1"] + CT / 2, "X")
    track(T_HI, DC["r1"] + CT / 2, DC["s0"] + CT / 2, "p4")

    c.comment("inputs: mcon on each gate contact's li1, one channel track per input")
    for net, yc, g1, g2 in (("C", T1, "C", "C2"), ("B", T2, "B", "B2"), ("A", T3, "A", "A2")):
        ym = (yc - CT / 2, yc + CT / 2)
        for g in (g1, g2):
            x = gc(g) - CT / 2
            c.rect("li1", x, min(ym[0], GC[0]), x + CT, max(ym[1], GC[1]), net)
            mcon(x, ym, net)
        track(yc, gc(g1), gc(g2), net)

    c.comment("pins: li1 stripes, each over three li1 track points (x 0.23 + 0.46 i, y 0.17 + 0.34 j)")
    c.comment("(the writer draws each pin box on li1 too)")
    c.pin("Z", "li1", DC["r4"] + CT, PIN_Y[0], PINS["Z"] + 0.085, PIN_Y[1], "output", "signal")
    c.pin("C", "li1", PINS["C"] - 0.085, PIN_Y[0], PINS["C"] + 0.085, PIN_Y[1], "input", "signal")
    c.pin("B", "li1", PINS["B"] - 0.085, PIN_Y[0], PINS["B"] + 0.085, PIN_Y[1], "input", "signal")
    c.pin("A", "li1", gc("A2") + CT / 2, PIN_Y[0], PINS["A"] + 0.085, PIN_Y[1], "input", "signal")
    return c


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "th23w2.lay")
    build().write(out)


if __name__ == "__main__":
    main()
