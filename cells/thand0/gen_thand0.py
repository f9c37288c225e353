#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from hd1 import (CT, L, SITE_W, YG_CT, YN_CT, YP_HI, YP_LO, column, diffusion,  # noqa: E402
                 gate_centres, gate_contact, gates, licon, mcon, p_row, vgnd, vpwr)
from lay import Cell, main  # noqa: E402

W = 15 * SITE_W        # cell width: fifteen sites

# Regions and gates, left to right (N row, then P row):
#   pair 1: n1 |SB| X |SA2| n2 |SD| VGND |SC| n1 |SA1| VGND |O| Z
#           VPWR    p5      p7      p5        p6       VPWR    Z
#   pair 2: X |HZ| n3 |HD| VGND |HC| n3 |HB| VGND |HA| n3
#           p7     X      p3       p2      p1       VPWR
# Gates are named by their N device. X crosses the Z column at r6 on the
# met1 track over the N row, and reaches the gate of O on a poly strap
# under the Z column, because every channel track there is taken.
G = {
    "SB": 0.42, "SA2": 0.92, "SD": 1.42, "SC": 1.92, "SA1": 2.42, "O": 2.92,
    "HZ": 4.13, "HD": 4.89, "HC": 5.37, "HB": 5.85, "HA": 6.33,
}
NET = {
    "SB": "B", "SA2": "A", "SD": "D", "SC": "C", "SA1": "A", "O": "X",
    "HZ": "Z", "HD": "D", "HC": "C", "HB": "B", "HA": "A",
}
PAIR1 = (0.135, 3.53)               # diffusion strip pair 1, x range
PAIR2 = (3.80, 6.765)               # diffusion strip pair 2

# licon x of each contacted region (r: pair 1, s: pair 2)
DC = {
    "r0": 0.195, "r1": 0.66, "r2": 1.16, "r3": 1.66, "r4": 2.16, "r5": 2.66, "r6": 3.30,
    "s0": 3.86, "s1": 4.54, "s2": 5.12, "s3": 5.60, "s4": 6.08, "s5": 6.535,
}
STRAP = 3.64                        # licon x of the X poly strap, 0.17 right of the Z column
JOG = DC["r4"] + CT + 0.06 + 0.14    # X from T1 down to the N row track, met1.2 from n1's pad at r4
C_UP = JOG + 0.14 + 0.14 + 0.06      # mcon x where C leaves LA for T1, met1.2 from the jog

YN_MC = (0.41, 0.58)                # mcon on an N pad: met1 0.14 from the VGND rail

# channel levels, li1 lanes and met1 tracks on the same centres
LA = (0.78, 0.95)
LB = YG_CT                          # gate contacts
LC = (1.46, 1.63)
LD = (1.80, 1.97)
STRAP_CT = (0.845, 1.015)           # licon.14: 0.19 from the N diffusion
ROW_N = (0.425, 0.565)              # met1 track over the N pads
ROW_P = (2.155, 2.295)              # met1 track over the P pads
GC = gate_centres(G)


def dc(d):
    """diffusion contact centre"""
    return DC[d] + CT / 2


def build():
    c = Cell("cells/thand0/gen_thand0.py")
    c.header(f"cell vr_sh__thand0_1 template hd1 width {W:.3f}")

    c.comment("npc over the gate contacts and the strap contact")
    c.rect("npc", 0, STRAP_CT[0] - 0.1, W, LB[1] + 0.1)

    c.comment("diffusion: two strip pairs, N and P rows")
    diffusion(c, (PAIR1, PAIR2))

    c.comment("gates: one poly column per input of an N and a P device")
    gates(c, G, NET)

    # GATE CONTACTS
    c.comment("gate contacts: licon on a poly pad (licon.8, licon.8a), li1 across it (li.5)")
    for g in G:
        if g != "O":
            gate_contact(c, GC[g] - CT / 2, LB, NET[g], wide=g not in ("HD", "HB"))

    c.comment("O: poly strap from the gate under the Z column to a contact beside s0")
    c.rect("poly", G["O"] + L, STRAP_CT[0] - 0.08, STRAP - 0.05, STRAP_CT[0] + 0.07, "X")
    gate_contact(c, STRAP, STRAP_CT, "X")

    # DIFFUSION CONTACTS
    c.comment("diffusion contacts")

    def n_row(d, net):
        """N pad with an mcon to the met1 track over the N row"""
        licon(c, DC[d], YN_CT, net)
        c.rect("li1", DC[d], YN_CT[0] - 0.08, DC[d] + CT, YN_MC[1] + 0.03, net)
        mcon(c, DC[d], YN_MC, net)

    # supplies: li1 columns to the rails
    for d in ("r3", "r5", "s2", "s4"):
        vgnd(c, DC[d])
    for d in ("r0", "r5", "s5"):
        vpwr(c, DC[d], wide=True)

    # n1, n3, p7: pads on the row tracks
    for d in ("r0", "r4"):
        n_row(d, "n1")
    for d in ("s1", "s3", "s5"):
        n_row(d, "n3")
    for d in ("r2", "s0"):
        p_row(c, DC[d], "p7")
    c.rect("met1", dc("r0"), ROW_N[0], dc("r4"), ROW_N[1], "n1")
    c.rect("met1", dc("s1"), ROW_N[0], dc("s5"), ROW_N[1], "n3")
    c.rect("met1", dc("r2"), ROW_P[0], dc("s0"), ROW_P[1], "p7")

    c.comment("p5: li1 lane LD from r1 to r3")
    for d in ("r1", "r3"):
        licon(c, DC[d], YP_HI, "p5")
        c.rect("li1", DC[d], LD[0], DC[d] + CT, YP_HI[1] + 0.08, "p5")
    c.rect("li1", DC["r1"], LD[0], DC["r3"] + CT, LD[1], "p5")

    c.comment("Z: one li1 column from the N row to the P row, lane LC to the gate of HZ")
    column(c, DC["r6"], "Z")
    c.rect("li1", DC["r6"], LC[0], GC["HZ"] + CT / 2, LC[1], "Z")
    c.rect("li1", GC["HZ"] - CT / 2, LB[0], GC["HZ"] + CT / 2, LC[1], "Z")

    # X
    c.comment("X: r1 up to LA, met1 track T1 to a jog past r4, N row track to s0")
    licon(c, DC["r1"], YN_CT, "X")
    c.rect("li1", DC["r1"], YN_CT[0] - 0.08, DC["r1"] + CT, LA[1], "X")
    mcon(c, DC["r1"], LA, "X")
    c.rect("met1", dc("r1"), LA[0] + 0.015, JOG + 0.14, LA[1] - 0.015, "X")
    c.rect("met1", JOG, ROW_N[0], JOG + 0.14, LA[1] - 0.015, "X")
    c.rect("met1", JOG, ROW_N[0], dc("s0"), ROW_N[1], "X")
    n_row("s0", "X")

    c.comment("X: s0 up to LA, to the strap contact and along LA to the column at s1")
    c.rect("li1", DC["s0"], YN_CT[0] - 0.08, DC["s0"] + CT, LA[1], "X")
    c.rect("li1", STRAP, STRAP_CT[0] - 0.08, DC["s0"] + CT, LA[1], "X")
    c.rect("li1", DC["s0"], LA[0], DC["s1"] + CT, LA[1], "X")
    licon(c, DC["s1"], YP_LO, "X")
    licon(c, DC["s1"], YP_HI, "X")
    c.rect("li1", DC["s1"], LA[0], DC["s1"] + CT, YP_HI[1] + 0.08, "X")

    # INPUTS
    def stub(g, lane):
        """li1 from the gate contact up or down to a lane"""
        x = GC[g] - CT / 2
        c.rect("li1", x, min(LB[0], lane[0]), x + CT, max(LB[1], lane[1]), NET[g])

    def bar(g1, g2, lane, net):
        c.rect("met1", GC[g1], lane[0] + 0.015, GC[g2], lane[1] - 0.015, net)

    c.comment("A: lane LC from SA2 to SA1, met1 track TD from SA1 to HA")
    stub("SA2", LC)
    stub("SA1", LD)
    c.rect("li1", GC["SA2"] - CT / 2, LC[0], GC["SA1"] + CT / 2, LC[1], "A")
    stub("HA", LD)
    for g in ("SA1", "HA"):
        mcon(c, GC[g] - CT / 2, LD, "A")
    bar("SA1", "HA", LD, "A")

    c.comment("B: met1 track TC from SB to HB; li1 at the left edge for the pin")
    c.rect("li1", 0.145, LB[0], GC["SB"] + CT / 2, LC[1], "B")
    c.rect("li1", 0.145, LA[0], 0.315, LC[1], "B")
    stub("HB", LC)
    for g in ("SB", "HB"):
        mcon(c, GC[g] - CT / 2, LC, "B")
    bar("SB", "HB", LC, "B")

    c.comment("C: lane LA from SC past the jog, met1 track T1 to HC")
    stub("SC", LA)
    c.rect("li1", GC["SC"] - CT / 2, LA[0], C_UP + CT, LA[1], "C")
    stub("HC", LA)
    mcon(c, C_UP, LA, "C")
    mcon(c, GC["HC"] - CT / 2, LA, "C")
    c.rect("met1", C_UP + CT / 2, LA[0] + 0.015, GC["HC"], LA[1] - 0.015, "C")

    c.comment("D: met1 track TB from SD to HD; li1 below SD for the pin")
    c.rect("li1", GC["SD"] - 0.005, LA[0], GC["SD"] + 0.165, LB[1], "D")
    for g in ("SD", "HD"):
        mcon(c, GC[g] - CT / 2, LB, "D")
    bar("SD", "HD", LB, "D")

    # PINS
    c.comment("pins: li1 stripes over li1 track points (x 0.23 + 0.46 i, y 0.17 + 0.34 j)")
    c.pin("A", "li1", 1.065, LC[0], 2.155, LC[1], "input", "signal")          # x 1.15 1.61 2.07
    c.pin("B", "li1", 0.145, LA[0], 0.315, LC[1], "input", "signal")          # y 0.85 1.19 1.53
    c.pin("C", "li1", 1.985, LA[0], C_UP + CT, LA[1], "input", "signal")       # x 2.07 2.53 2.99
    c.pin("D", "li1", GC["SD"] - 0.005, LA[0], GC["SD"] + 0.165, LB[1], "input", "signal")  # y 0.85 1.19
    c.pin("Z", "li1", DC["r6"], LA[0], DC["r6"] + CT, LC[1], "output", "signal")  # y 0.85 1.19 1.53
    return c


if __name__ == "__main__":
    main(build, "thand0.lay")
