#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from hd1 import (CT, SITE_W, YG_CT, YN_CT, YP_HI, YP_MC, column, contact, diffusion,  # noqa: E402
                 gate_centres, gate_contact, gates, mcon, vgnd, vpwr)
from lay import Cell, main  # noqa: E402

W = 11 * SITE_W        # cell width: eleven sites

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
YN_MC = (0.425, 0.595)              # mcon on an N pad: met1 0.155 from the VGND rail
YP_STACK = (1.815, 1.985)           # P contact with mcon stacked, under the low P-row track
L0 = (0.70, 0.87)                   # X level: 0.17 over the x-extended N pads
L1 = YG_CT                          # Z level

# met1 track centres (0.14 wide); a 0.23 pad on one track keeps 0.14 from its neighbours
T_N = 0.51                          # N row: X, n2
T1, T2, T3 = 0.88, 1.205, 1.53      # channel: C, B, A
T_LO, T_HI = 1.90, 2.225            # P row: p3 and X, p4
TW = 0.14

PINS = {"Z": 2.53, "C": 3.45, "B": 3.91, "A": 4.83}   # li1 track x of each pin
PIN_Y = (0.78, 1.63)                # covers track points y 0.85, 1.19, 1.53
GC = gate_centres(G)


def build():
    c = Cell("cells/th23w2/gen_th23w2.py")
    c.header(f"cell vr_sh__th23w2_1 template hd1 width {W:.3f}")

    c.comment("npc over the gate contacts")
    c.rect("npc", 0, YG_CT[0] - 0.1, W, YG_CT[1] + 0.1)

    c.comment("diffusion: two strips, N and P rows")
    diffusion(c, STRIPS)

    c.comment("gates: one poly column per input of an N and a P device")
    gates(c, G, NETS)

    c.comment("gate contacts: licon on a poly pad (licon.8, licon.8a), li1 over it (li.5)")
    for g in G:
        gate_contact(c, GC[g] - CT / 2, YG_CT, NETS[g], wide=g == "A")   # X passes under A on L0

    c.comment("diffusion contacts")

    c.comment("supplies: li1 strips to the rails")
    for d in ("r0", "r3", "s2", "s4"):
        vgnd(c, DC[d], wide=d == "r3")     # r3 x-extended: X passes over it on L0
    for d in ("r3", "s4"):
        vpwr(c, DC[d], wide=d == "r3")     # r3 x-extended: 0.17 over the X column of Xg

    c.comment("Z: one li1 column from the N contact to the P contacts")
    column(c, DC["r4"], "Z")

    c.comment("N-row pads: X (r2, s0) and n2 (s1, s3)")
    for d, net in (("r2", "X"), ("s0", "X"), ("s1", "n2"), ("s3", "n2")):
        contact(c, DC[d], YN_CT, net)
        mcon(c, DC[d], YN_MC, net)

    c.comment("P-row pads: p3 (r0, r2) and X (s1) low, p4 (r1, s0) high")
    for d, net in (("r0", "p3"), ("r2", "p3"), ("s1", "X")):
        contact(c, DC[d], YP_STACK, net, wide=True)
        mcon(c, DC[d], YP_STACK, net)
    for d in ("r1", "s0"):
        contact(c, DC[d], YP_HI, "p4")
        mcon(c, DC[d], YP_MC, "p4")

    c.comment("X: level L0 from r2 to Xg, up the Xg column to the low P-row track")
    c.rect("li1", DC["r2"], YN_CT[0] - 0.08, DC["r2"] + CT, L0[1], "X")
    c.rect("li1", DC["r2"], L0[0], GC["Xg"] + CT / 2, L0[1], "X")
    x = GC["Xg"] - CT / 2
    c.rect("li1", x, L0[0], x + CT, YP_STACK[1], "X")
    mcon(c, x, YP_STACK, "X")

    c.comment("Z: level L1 from the Z column to Zg, pin beside the column")
    c.rect("li1", DC["r4"], L1[0], GC["Zg"] + CT / 2, L1[1], "Z")

    c.comment("met1 tracks")

    def track(yc, x1, x2, net):
        c.rect("met1", x1, yc - TW / 2, x2, yc + TW / 2, net)

    track(T_N, DC["r2"] + CT / 2, DC["s0"] + CT / 2, "X")
    track(T_N, DC["s1"] + CT / 2, DC["s3"] + CT / 2, "n2")
    track(T_LO, DC["r0"] + CT / 2, DC["r2"] + CT / 2, "p3")
    track(T_LO, GC["Xg"], DC["s1"] + CT / 2, "X")
    track(T_HI, DC["r1"] + CT / 2, DC["s0"] + CT / 2, "p4")

    c.comment("inputs: mcon on each gate contact's li1, one channel track per input")
    for net, yc, g1, g2 in (("C", T1, "C", "C2"), ("B", T2, "B", "B2"), ("A", T3, "A", "A2")):
        ym = (yc - CT / 2, yc + CT / 2)
        for g in (g1, g2):
            x = GC[g] - CT / 2
            c.rect("li1", x, min(ym[0], YG_CT[0]), x + CT, max(ym[1], YG_CT[1]), net)
            mcon(c, x, ym, net)
        track(yc, GC[g1], GC[g2], net)

    c.comment("pins: li1 stripes, each over three li1 track points (x 0.23 + 0.46 i, y 0.17 + 0.34 j)")
    c.comment("(the writer draws each pin box on li1 too)")
    c.pin("Z", "li1", DC["r4"] + CT, PIN_Y[0], PINS["Z"] + 0.085, PIN_Y[1], "output", "signal")
    c.pin("C", "li1", PINS["C"] - 0.085, PIN_Y[0], PINS["C"] + 0.085, PIN_Y[1], "input", "signal")
    c.pin("B", "li1", PINS["B"] - 0.085, PIN_Y[0], PINS["B"] + 0.085, PIN_Y[1], "input", "signal")
    c.pin("A", "li1", GC["A2"] + CT / 2, PIN_Y[0], PINS["A"] + 0.085, PIN_Y[1], "input", "signal")
    return c


if __name__ == "__main__":
    main(build, "th23w2.lay")
