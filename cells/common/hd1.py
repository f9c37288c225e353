# ROWS
SITE_W = 0.46          # unithd site width (tech/templates/hd1.tmpl)
L = 0.15               # gate length
WN, WP = 0.42, 0.94    # device widths
YN = (0.235, 0.235 + WN)           # N diffusion
YP = (2.485 - WP, 2.485)           # P diffusion (poly end cap 0.13 stays 0.105 inside the top edge)
CT = 0.17              # licon and mcon size

# CONTACT ROWS
YN_CT = (0.36, 0.53)               # N diffusion licon
YP_LO = (1.865, 2.035)             # P diffusion licon, lower row
YP_HI = (2.205, 2.375)             # P diffusion licon, upper row
YP_MC = (2.14, 2.31)               # mcon on a P pad: met1 0.14 from the VPWR rail (met1.2)
YG_CT = (1.12, 1.29)               # gate licon: 0.255 from P diffusion (licon.9 + psdm.5a)
VGND_LI = -0.085                   # li1 rails, outer edges
VPWR_LI = 2.805


# DIFFUSION AND GATES
def gate_centres(edges):
    """centre x of each gate from its left edge"""
    return {name: x + L / 2 for name, x in edges.items()}


def diffusion(cell, strips):
    """N and P rows of each strip, x ranges alike"""
    for x1, x2 in strips:
        cell.rect("diff", x1, YN[0], x2, YN[1])
        cell.rect("diff", x1, YP[0], x2, YP[1])


def gates(cell, edges, nets):
    """one poly column per gate across both rows"""
    for name, x in edges.items():
        cell.rect("poly", x, YN[0] - 0.13, x + L, YP[1] + 0.13, nets[name])


# CONTACTS
def licon(cell, x, y, net):
    cell.rect("licon1", x, y[0], x + CT, y[1], net)


def contact(cell, x, y, net, wide=False):
    """licon with li1 0.08 past it (li.5), in x if wide, else in y"""
    licon(cell, x, y, net)
    if wide:
        cell.rect("li1", x - 0.08, y[0], x + CT + 0.08, y[1], net)
    else:
        cell.rect("li1", x, y[0] - 0.08, x + CT, y[1] + 0.08, net)


def gate_contact(cell, x, y, net, wide=False):
    """contact on a poly pad (licon.8, licon.8a)"""
    cell.rect("poly", x - 0.05, y[0] - 0.08, x + CT + 0.05, y[1] + 0.08, net)
    contact(cell, x, y, net, wide)


def mcon(cell, x, y, net):
    """mcon with met1 0.06 past it in x (met1.5) and 0.03 in y (met1.4)"""
    cell.rect("mcon", x, y[0], x + CT, y[1], net)
    cell.rect("met1", x - 0.06, y[0] - 0.03, x + CT + 0.06, y[1] + 0.03, net)


def vgnd(cell, x, wide=False):
    """N contact with a li1 strip to the VGND rail, its pad wide in x if wide"""
    if wide:
        contact(cell, x, YN_CT, "VGND", wide=True)
        cell.rect("li1", x, VGND_LI, x + CT, YN_CT[1], "VGND")
    else:
        licon(cell, x, YN_CT, "VGND")
        cell.rect("li1", x, VGND_LI, x + CT, YN_CT[1] + 0.08, "VGND")


def vpwr(cell, x, wide=False):
    """upper P contact with a li1 strip to the VPWR rail, its pad wide in x if wide"""
    if wide:
        contact(cell, x, YP_HI, "VPWR", wide=True)
        cell.rect("li1", x, YP_HI[0], x + CT, VPWR_LI, "VPWR")
    else:
        licon(cell, x, YP_HI, "VPWR")
        cell.rect("li1", x, YP_HI[0] - 0.08, x + CT, VPWR_LI, "VPWR")


def column(cell, x, net):
    """N contact and both P contacts on one li1 column"""
    for y in (YN_CT, YP_LO, YP_HI):
        licon(cell, x, y, net)
    cell.rect("li1", x, YN_CT[0] - 0.08, x + CT, YP_HI[1] + 0.08, net)


def p_row(cell, x, net):
    """upper P contact with an mcon to the met1 track over the P row"""
    licon(cell, x, YP_HI, net)
    cell.rect("li1", x - 0.08, YP_MC[0], x + CT + 0.08, YP_HI[1], net)   # 0.17 over a lane at 1.80..1.97
    mcon(cell, x, YP_MC, net)
