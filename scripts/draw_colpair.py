"""Draws levwake_colpair into build/layout/levwake_colpair.gds, with the plan of scripts/gen_colpair.py.

Run: python3 scripts/draw_colpair.py [out.gds]
"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from gen_colpair import FIRING_ROWS, LOAD_COLUMNS, ROWS, TRIM_COLUMNS  # noqa: E402

OUT = ROOT / "build" / "layout" / "levwake_colpair.gds"

# sky130 GDS layers (libs.tech/klayout/tech/sky130A.lyp, magic/sky130A.tech cifinput)
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def licon(cell, x, y):
    square(cell, LICON, x, y, 0.17)


def mcon(cell, x, y):
    """mcon with its 0.29 x 0.32 metal1 pad (area above the 0.083 um2 minimum)."""
    square(cell, MCON, x, y, 0.17)
    rect(cell, MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def via1(cell, x, y, m2=True):
    square(cell, VIA, x, y, 0.15)
    rect(cell, MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    if m2:
        rect(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    rect(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect(cell, MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    rect(cell, MET3, x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    rect(cell, MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def poly_contact(cell, x, y, wide_x=True, li=True):
    """Licon on a poly pad (0.08 enclosure along one axis), its li pad (0.08 along x) and its npc."""
    ex, ey = (0.08, 0.05) if wide_x else (0.05, 0.08)
    rect(cell, POLY, x - 0.085 - ex, y - 0.085 - ey, x + 0.085 + ex, y + 0.085 + ey)
    licon(cell, x, y)
    if li:
        rect(cell, LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    rect(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def label(cell, layer, text, x, y, w=0.14, h=0.14):
    """A port: a pin shape and its text on the metal's pin purpose, which Magic reads as a port."""
    pin = PIN[layer]
    rect(cell, pin, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    cell.add(gdstk.Label(text, (x, y), layer=pin[0], texttype=pin[1]))


# bit cell: three vertical diffusions A (write-access q, pull-down q, read stack), B (pull-ups, in
# the nwell) and C (pull-down qb, write-access qb); horizontal poly gates; vss rails on metal1 at
# both side edges, vdd on metal1 over B; bitlines on metal2 (drawn by the column)
W, H = 4.46, 2.25
AL = 0.82                      # A diffusion, 0.42 wide
AM, AR = AL + 0.21, AL + 0.42
XQ = AR + 0.475                # qb poly contact, in the A-B gap, 0.21 clear of a poly endcap on A
XW = AR + 0.3                  # wwl poly contact, in the A-B gap
BL = AR + 0.95
BM, BR = BL + 0.21, BL + 0.42
XP = BR + 0.5                  # q poly contact, in the B-C gap
CL = XP + 0.3
CM, CR = CL + 0.21, CL + 0.42
XV = CR + 0.36                 # left edge of the wwl poly that comes down to C's access gate
NW0, NW1 = BL - 0.3, BR + 0.3  # nwell stripe of the column
XWBL = 0.52                    # wbl pad; the replica's vss shield runs on metal2 over it
# heights of contact centres (a0 a2 a4 a8, b2 b4 b6, c4 c6 c8), gate centres (a1 a3 a5 a7, b3 b5, c5 c7)
# and poly contacts (wwl rwl qb q); "top" is the wwl poly that crosses over B to reach C7.
# Contact to gate: 0.085 + 0.055 + l/2; rs (between a5 and a7) has no contact, 0.25 of diffusion.
Y = {"a8": 0.28, "a7": 0.495, "a5": 0.895, "a4": 1.11, "a3": 1.325, "a2": 1.54, "a1": 1.755, "a0": 1.97,
     "b2": 1.59, "b3": 1.325, "b4": 1.06, "b5": 0.795, "b6": 0.53,
     "c4": 1.11, "c5": 0.895, "c6": 0.68, "c7": 0.465, "c8": 0.25,
     "wwl": 1.95, "rwl": 0.45, "qb": 1.11, "q": 1.3, "top": 1.895}

# wordline tracks on metal3, two a row, across every column; a cell reaches its rwl track through a via
# stack at XRV, between the rbl and wblb lines, its wwl track straight above its wwl contact.
# The replica's twl comes down from metal4 over its vdd rail at the height TWL_DROP, between the tracks.
TRACK_RWL, TRACK_WWL, TRACK_W = 0.67, Y["wwl"], 0.3
XRV, TWL_DROP = 1.75, 1.31

# replica firing cells: the lower read gate (A5) is cut from qb and bent round the left of A to a
# contact of its own between A4's vss li and the wbl pad. Metal1 takes it under rblr to a via at XFV,
# metal2 over the vdd rail to XF2 and metal3 to the firing track on metal4 at the column's right edge,
# as far from rblr and twl as the column allows. The twl stack sits at XTW to leave room for the via.
FIRING_POLY = 0.12
XF, XFM, YF = 0.285, 0.52, 1.48
XFV, XTW, XF2, XFT = 1.46, 1.91, 3.2, 4.05
FIRING_JOG = (1.64, 1.9)


def rails(cell, width, height, vdd=True):
    """Vertical metal1 rails: vss at both side edges (shared with the neighbour), vdd over B."""
    rect(cell, MET1, 0, 0, 0.23, height)
    rect(cell, MET1, width - 0.23, 0, width, height)
    if vdd:
        rect(cell, MET1, BM - 0.2, 0, BM + 0.2, height)


def gate(cell, x0, x1, yc, length):
    rect(cell, POLY, x0, yc - length / 2, x1, yc + length / 2)


def bitcell(firing=False):
    c = gdstk.Cell("levwake_colpair_bitfire" if firing else "levwake_colpair_bit")
    rect(c, DIFF, AL, 0.135, AR, 2.115)
    rect(c, DIFF, BL, 0.385, BR, 1.735)
    rect(c, DIFF, CL, 0.105, CR, 1.255)
    rect(c, NWELL, NW0, 0, NW1, H)
    rect(c, PSDM, NW0, 0, NW1, H)
    rect(c, NSDM, 0, 0, NW0, H)
    rect(c, NSDM, NW1, 0, W, H)

    # poly: wwl (A1, over the top, down the right side to C7), rwl (A7), qb (A3-B3, A5), q (B5-C5)
    gate(c, AL - 0.13, XW, Y["a1"], 0.15)
    gate(c, XW, XV + 0.15, Y["top"], 0.15)
    rect(c, POLY, XV, Y["c7"] - 0.075, XV + 0.15, Y["top"] + 0.075)
    gate(c, CL - 0.13, XV + 0.15, Y["c7"], 0.15)
    poly_contact(c, XW, Y["wwl"])
    gate(c, XWBL - 0.165, AR + 0.13, Y["a7"], 0.15)
    poly_contact(c, XWBL, Y["rwl"])
    gate(c, AL - 0.13, XQ, Y["a3"], 0.15)
    gate(c, XQ - 0.135, BR + 0.13, Y["b3"], 0.25)
    if firing:
        gate(c, FIRING_POLY, AR + 0.13, Y["a5"], 0.15)
        rect(c, POLY, FIRING_POLY, Y["a5"] - 0.075, FIRING_POLY + 0.15, YF)
        poly_contact(c, XF, YF)
        rect(c, LI, XF - 0.165, YF - 0.085, XFM + 0.085, YF + 0.085)
        mcon(c, XFM, YF)
        rect(c, POLY, XQ - 0.135, Y["qb"], XQ + 0.135, Y["a3"] + 0.075)
    else:
        gate(c, AL - 0.13, XQ, Y["a5"], 0.15)
        rect(c, POLY, XQ - 0.135, Y["a5"] - 0.075, XQ + 0.135, Y["a3"] + 0.075)
    poly_contact(c, XQ, Y["qb"], wide_x=False)
    gate(c, BL - 0.13, XP, Y["b5"], 0.25)
    rect(c, POLY, XP - 0.135, Y["c5"] - 0.075, XP + 0.135, Y["q"])
    gate(c, XP - 0.135, CR + 0.13, Y["c5"], 0.15)
    poly_contact(c, XP, Y["q"], wide_x=False, li=False)

    # diffusion contacts
    for key in ("a0", "a2", "a4", "a8"):
        licon(c, AM, Y[key])
    for key in ("b2", "b4", "b6"):
        licon(c, BM, Y[key])
    for key in ("c4", "c6", "c8"):
        licon(c, CM, Y[key])

    # li: q, qb, vss, vdd and the pads
    rect(c, LI, AM - 0.165, 1.455, XP + 0.085, 1.675)                 # q: A2, B2 and on to its contact
    rect(c, LI, XP - 0.085, Y["q"] - 0.165, XP + 0.085, 1.675)
    rect(c, LI, XQ - 0.085, 0.445, BM + 0.165, 0.615)                 # qb: B6 to its contact
    rect(c, LI, XQ - 0.085, 0.445, XQ + 0.085, Y["qb"] + 0.165)
    rect(c, LI, BM - 0.085, 0.445, BM + 0.085, 0.765)
    rect(c, LI, BM - 0.085, 0.595, CM + 0.165, 0.765)                 # and on to C6
    # A4 and C4 to the vss rails; the mcon sits on the cell's edge, shared with the neighbour's
    rect(c, LI, -0.085, Y["a4"] - 0.085, AM + 0.085, Y["a4"] + 0.085)
    rect(c, LI, AM - 0.085, Y["a4"] - 0.165, AM + 0.085, Y["a4"] + 0.165)
    rect(c, LI, CM - 0.085, Y["c4"] - 0.085, W + 0.085, Y["c4"] + 0.085)
    rect(c, LI, CM - 0.085, Y["c4"] - 0.165, CM + 0.085, Y["c4"] + 0.165)
    square(c, MCON, 0, Y["a4"], 0.17)
    square(c, MCON, W, Y["c4"], 0.17)
    rect(c, LI, BM - 0.165, Y["b4"] - 0.085, BM + 0.165, Y["b4"] + 0.085)
    square(c, MCON, BM, Y["b4"], 0.17)
    rect(c, LI, XWBL - 0.085, Y["a0"] - 0.085, AM + 0.165, Y["a0"] + 0.085)  # wbl
    mcon(c, XWBL, Y["a0"])
    rect(c, LI, AM - 0.165, Y["a8"] - 0.085, AM + 0.165, Y["a8"] + 0.085)    # rbl
    mcon(c, AM, Y["a8"])
    via1(c, AM, Y["a8"])
    rect(c, LI, CM - 0.085, Y["c8"] - 0.165, CM + 0.085, Y["c8"] + 0.165)    # wblb
    mcon(c, CM, Y["c8"])
    via1(c, CM, Y["c8"])
    mcon(c, XW, Y["wwl"])
    mcon(c, XWBL, Y["rwl"])
    rails(c, W, H)
    return c


def bittap(width=W, ntap=True):
    """A row of well ties for a column: ptap under both vss rails, ntap under the vdd rail."""
    name = "levwake_colpair_tap" if ntap else "levwake_colpair_porttap"
    c = gdstk.Cell(name)
    h = 0.9
    for x0, x1, xc in ((0.135, 0.6, 0.35), (width - 0.6, width - 0.135, width - 0.35)):
        rect(c, TAP, x0, 0.3, x1, 0.6)
        licon(c, xc, 0.45)
        xm = 0 if xc < width / 2 else width          # on the edge, shared with the neighbour's
        rect(c, LI, min(xm - 0.085, xc - 0.165), 0.365, max(xm + 0.085, xc + 0.165), 0.535)
        square(c, MCON, xm, 0.45, 0.17)
    if ntap:
        # the right ptap's psdm stops 0.125 over the tap (psd.5a); nsdm fills the strip above it,
        # so that the bit cell's C diffusion, 0.105 over this row and over the ptap, keeps its 0.125
        # enclosure by nsdm (nsd.5a)
        rect(c, PSDM, 0, 0, 0.735, h)
        rect(c, PSDM, width - 0.735, 0, width, 0.6 + 0.125)
        rect(c, NSDM, 0.735, 0, width - 0.735, h)
        rect(c, NSDM, width - 0.735, 0.6 + 0.125, width, h)
    else:
        rect(c, PSDM, 0, 0, width, h)
    if ntap:
        rect(c, NWELL, NW0, 0, NW1, h)
        rect(c, TAP, BM - 0.3, 0.3, BM + 0.3, 0.6)
        licon(c, BM, 0.45)
        rect(c, LI, BM - 0.165, 0.365, BM + 0.165, 0.535)
        square(c, MCON, BM, 0.45, 0.17)
    rails(c, width, h, vdd=ntap)
    if not ntap:
        rect(c, MET1, PV - 0.15, 0, PV + 0.15, h)
    return c, h


# read port of a load or trim column: an idle cell's read stack, vss at the bottom, the storage gate
# on vdd, the access gate on vss and the drain on the column's rblr wire at the top (the dummy's on
# vss). The storage gates take vdd from a metal1 rail of the column's own over their poly contacts.
WP = 1.6
PL, PM, PR = 0.82, 1.03, 1.24
PV = XWBL
P_SOURCE, P_RD, P_RA, P_DRAIN, P_RA_CONTACT, P_RA_TIE = 0.28, 0.495, 0.895, 1.11, 1.15, 1.5


def port(dummy=False):
    name = "levwake_colpair_portdummy" if dummy else "levwake_colpair_port"
    c = gdstk.Cell(name)
    rails(c, WP, H, vdd=False)
    rect(c, MET1, PV - 0.15, 0, PV + 0.15, H)
    rect(c, DIFF, PL, 0.135, PR, P_DRAIN + 0.145)
    rect(c, NSDM, 0, 0, WP, H)

    # storage gate on vdd, access gate on vss
    gate(c, PV - 0.165, PR + 0.13, P_RD, 0.15)
    poly_contact(c, PV, 0.45)
    mcon(c, PV, 0.45)
    gate(c, PV - 0.165, PR + 0.13, P_RA, 0.15)
    rect(c, POLY, PV - 0.165, P_RA - 0.075, PV + 0.165, P_RA_CONTACT + 0.135)
    poly_contact(c, PV, P_RA_CONTACT)
    # its mcon sits above the bit cell's edge mcon that the first load column abuts
    rect(c, LI, PV - 0.085, P_RA_CONTACT, PV + 0.085, P_RA_TIE + 0.085)
    rect(c, LI, 0.03, P_RA_TIE - 0.085, PV + 0.085, P_RA_TIE + 0.085)
    square(c, MCON, 0.115, P_RA_TIE, 0.17)

    # source to the right vss rail
    licon(c, PM, P_SOURCE)
    rect(c, LI, PM - 0.165, P_SOURCE - 0.085, WP - 0.03, P_SOURCE + 0.085)
    square(c, MCON, WP - 0.115, P_SOURCE, 0.17)

    # drain
    licon(c, PM, P_DRAIN)
    rect(c, LI, PM - 0.165, P_DRAIN - 0.085, PM + 0.165, P_DRAIN + 0.085)
    mcon(c, PM, P_DRAIN)
    if dummy:
        rect(c, MET1, PM, P_DRAIN - 0.09, WP - 0.1, P_DRAIN + 0.09)
    else:
        via1(c, PM, P_DRAIN)
    return c


# sense: precharge pfet (w=1 l=0.15) and the skewed inverter (pfet w=2 l=0.18, nfet w=0.84 l=1)
WS, HS = 2.6, 5.1
SN = 0.1                        # everything above the bottom ptap sits SN higher
S_RBL = (1.55, 1.92)             # the inverter's gate contact, between the nfet and the pfets
S_SO = (0.645, 1.92)
S_PCB = (1.88, 2.85)
S_DRAIN = (2.095, 3.7)          # precharge drain (rbl)
S_ENTRY = 2.095                 # where the bitline comes in on metal2 from the top


def sense():
    c = gdstk.Cell("levwake_colpair_sense")
    # substrate tie and vss rail
    rect(c, TAP, 0.4, 0.15, 2.34, 0.45)
    rect(c, PSDM, 0, 0, WS, 0.575)
    rect(c, MET1, 0, 0, WS, 0.6)
    rect(c, LI, 0.5, 0.215, 2.24, 0.385)
    for x in (0.7, 1.4, 2.0):
        licon(c, x, 0.3)
        square(c, MCON, x, 0.3, 0.17)
    # nfet so | gate rbl (l=1) | vss
    n0, n1 = 0.7 + SN, 1.54 + SN
    rect(c, DIFF, 0.5, n0, 2.07, n1)
    rect(c, NSDM, 0, 0.575, WS, n1 + 0.125)
    for y in (0.95 + SN, 1.29 + SN):
        licon(c, 0.645, y)
        licon(c, 1.925, y)
    rect(c, LI, 1.84, 0.215, 2.01, 1.29 + SN + 0.165)
    # pfets in the nwell: inverter so | gate rbl (l=0.18) | vdd; precharge vdd | gate pcb | rbl
    p0 = 2.1 + SN
    rect(c, NWELL, 0, 1.9 + SN, WS, HS)
    rect(c, PSDM, 0, 1.9 + SN, WS, 4.25 + SN)
    rect(c, DIFF, 0.5, p0, 1.25, p0 + 2.0)
    rect(c, DIFF, 1.52, p0 + 1.0, 2.24, p0 + 2.0)
    ys = [p0 + 0.145 + 0.34 * k for k in range(6)]
    for y in ys:
        licon(c, 0.645, y)
        licon(c, 1.105, y)
    for y in ys[3:]:
        licon(c, 1.665, y)
        licon(c, 2.095, y)
    # gate poly: l=1 over the nfet, widening pad between, l=0.18 over the inverter pfet
    rect(c, POLY, 0.785, n0 - 0.13, 1.785, S_RBL[1] + 0.135)
    rect(c, POLY, 0.785, S_RBL[1], 0.965, p0 + 2.13)
    poly_contact(c, *S_RBL, wide_x=False)
    rect(c, POLY, 1.805, S_PCB[1], 1.955, p0 + 2.13)
    poly_contact(c, *S_PCB, wide_x=False)
    # li: so joins both drains; vdd contacts up to the ntap strip
    rect(c, LI, 0.56, 0.95 + SN - 0.165, 0.73, ys[-1] + 0.165)
    rect(c, LI, 1.02, ys[0] - 0.165, 1.19, 4.66 + SN)
    rect(c, LI, 1.58, ys[3] - 0.165, 1.75, 4.66 + SN)
    rect(c, LI, 2.01, ys[3] - 0.165, 2.18, ys[-1] + 0.165)
    mcon(c, *S_SO)
    mcon(c, *S_RBL)
    mcon(c, *S_PCB)
    mcon(c, *S_DRAIN)
    # ntap under the vdd rail
    rect(c, TAP, 0.4, 4.4 + SN, 2.34, 4.75 + SN)
    rect(c, NSDM, 0, 4.25 + SN, WS, HS)
    rect(c, LI, 0.5, 4.49 + SN, 2.24, 4.66 + SN)
    for x in (0.7, 1.4, 2.0):
        licon(c, x, 4.575 + SN)
        square(c, MCON, x, 4.575 + SN, 0.17)
    rect(c, MET1, 0, 4.35 + SN, WS, 4.85 + SN)
    # bitline: metal2 from the top edge to the precharge drain and the gate contact
    via1(c, *S_DRAIN)
    via1(c, *S_RBL)
    rect(c, MET2, S_ENTRY - 0.13, S_RBL[1] - 0.13, S_ENTRY + 0.13, HS)
    rect(c, MET2, S_RBL[0] - 0.13, S_RBL[1] - 0.13, S_ENTRY + 0.13, S_RBL[1] + 0.13)
    return c


def build():
    """Floor plan, left to right: column 0, the replica, the load columns, the trim columns; bottom to
    top: the senses, a channel with the metal3 rblr strap, then the rows with a well-tie row below,
    in the middle and above, and a metal1 vss strap over all. vdd meets on the senses' rail."""
    lib = gdstk.Library("levwake", unit=1e-6, precision=1e-9)
    bit, (tap, th), (porttap, _) = bitcell(), bittap(), bittap(WP, ntap=False)
    bitfire = bitcell(firing=True)
    real, dummy, sen = port(False), port(True), sense()
    top = gdstk.Cell("levwake_colpair")
    for cell in (bit, bitfire, tap, porttap, real, dummy, sen):
        lib.add(cell)
    lib.add(top)

    # rows, bottom to top: tap, dummy, rows 0..7, tap, rows 8..15, dummy, tap
    half = ROWS // 2
    slots = ["tap", "dummy0"] + list(range(half)) + ["tap"] + list(range(half, ROWS)) + ["dummy1", "tap"]
    ys, taps, y = {}, [], 0.0
    for slot in slots:
        if slot == "tap":
            taps.append(y)
            y += th
        else:
            ys[slot] = y
            y += H
    ytop = y
    cell_rows = ["dummy0"] + list(range(ROWS)) + ["dummy1"]

    columns = [("c", 0.0), ("r", W)] + [(f"l{k}", 2 * W + k * WP) for k in range(LOAD_COLUMNS)] \
        + [(f"t{k}", 2 * W + (LOAD_COLUMNS + k) * WP) for k in range(TRIM_COLUMNS)]
    width = 2 * W + (LOAD_COLUMNS + TRIM_COLUMNS) * WP
    for name, x in columns:
        bitlike = name in ("c", "r")
        for yt in taps[:-1]:
            top.add(gdstk.Reference(tap if bitlike else porttap, (x, yt)))
        # the top tap row is mirrored: its nsdm strip goes down to the dummy row, as no cell is above
        top.add(gdstk.Reference(tap if bitlike else porttap, (x, taps[-1] + th), x_reflection=True))
        for row in cell_rows:
            cell = bit if bitlike else (dummy if isinstance(row, str) else real)
            if name == "r" and row in FIRING_ROWS:
                cell = bitfire
            top.add(gdstk.Reference(cell, (x, ys[row])))
        # vss rails up to the top strap
        rect(top, MET1, x, ytop, x + 0.23, ytop + 0.3)
        rect(top, MET1, x + (W if bitlike else WP) - 0.23, ytop, x + (W if bitlike else WP), ytop + 0.3)
    rect(top, MET1, 0, ytop + 0.3, width, ytop + 0.8)
    rect(top, MET1, -0.2, 0, 0, ytop + 0.8)             # the outer rails hold the edge mcons
    rect(top, MET1, width, 0, width + 0.2, ytop + 0.8)
    label(top, MET1, "vss", 1.0, ytop + 0.55)

    y0 = taps[0]                           # bottom of the array
    # column 0: wbl on metal2 with a via on every cell; rbl and wblb lines; dummies' wordlines to vss
    rect(top, MET2, XWBL - 0.13, y0, XWBL + 0.13, ytop + 0.6)
    rect(top, MET2, CM - 0.13, y0, CM + 0.13, ytop + 0.6)
    label(top, MET2, "wbl", XWBL, ytop + 0.45)
    label(top, MET2, "wblb", CM, ytop + 0.45)
    for row in cell_rows:
        yr = ys[row]
        via1(top, XWBL, yr + Y["a0"], m2=False)
        if isinstance(row, str):
            # dummy: q tied to its vss contact on li, so the cell holds 0 from power-up
            rect(top, LI, AM - 0.085, yr + Y["a4"], AM + 0.085, yr + Y["a2"])
            # rwl to the vss rail on metal1, wwl over metal3 to a widened left rail
            rect(top, MET1, 0.2, yr + Y["rwl"] - 0.09, XWBL, yr + Y["rwl"] + 0.09)
            via1(top, XW, yr + Y["wwl"])
            via2(top, XW, yr + Y["wwl"])
            rect(top, MET3, -0.55, yr + Y["wwl"] - 0.165, XW + 0.165, yr + Y["wwl"] + 0.165)
            rect(top, MET1, -0.6, yr + Y["wwl"] - 0.25, 0.1, yr + Y["wwl"] + 0.25)
            via1(top, -0.3, yr + Y["wwl"])
            via2(top, -0.3, yr + Y["wwl"])
        else:
            # rwl on metal1 past the rbl pad to its via stack; wwl straight up
            rect(top, MET1, XWBL - 0.145, yr + 0.58, XRV + 0.09, yr + 0.76)
            via1(top, XRV, yr + TRACK_RWL)
            via2(top, XRV, yr + TRACK_RWL)
            via1(top, XW, yr + TRACK_WWL)
            via2(top, XW, yr + TRACK_WWL)

    # replica: wbl to vss and wwl to vdd in every cell; rwl to twl in the firing rows, else to vss.
    # The wbl track carries the vss shield beside rblr, and twl runs on metal4 over the vdd rail.
    # The firing cells' lower read gates join the firing track on metal4 at the right edge.
    xr = W
    xtwl = xr + BM
    rect(top, MET2, xr + XWBL - 0.13, y0, xr + XWBL + 0.13, ytop)
    rect(top, MET2, xr + CM - 0.13, y0 - 0.8, xr + CM + 0.13, ytop)
    for row in cell_rows:
        yr = ys[row]
        rect(top, MET1, xr + 0.2, yr + Y["a0"] - 0.09, xr + XWBL, yr + Y["a0"] + 0.09)
        via1(top, xr + XWBL, yr + Y["a0"], m2=False)
        rect(top, MET1, xr + XW, yr + Y["wwl"] - 0.09, xr + BM, yr + Y["wwl"] + 0.09)
        if row in FIRING_ROWS:
            rect(top, MET1, xr + XWBL - 0.145, yr + 0.58, xr + XTW + 0.09, yr + 0.76)
            rect(top, MET1, xr + XTW - 0.09, yr + 0.58, xr + XTW + 0.09, yr + TWL_DROP)
            via1(top, xr + XTW, yr + TWL_DROP)
            via2(top, xr + XTW, yr + TWL_DROP)
            rect(top, MET3, xr + XTW - 0.165, yr + TWL_DROP - 0.19, xtwl + 0.19, yr + TWL_DROP + 0.19)
            via3(top, xtwl, yr + TWL_DROP)
            rect(top, MET1, xr + XFM, yr + YF - 0.08, xr + XFV, yr + YF + 0.08)
            via1(top, xr + XFV, yr + YF)
            rect(top, MET2, xr + XFV - 0.13, yr + YF, xr + XFV + 0.13, yr + FIRING_JOG[1])
            rect(top, MET2, xr + XFV - 0.13, yr + FIRING_JOG[0], xr + XF2 + 0.14, yr + FIRING_JOG[1])
            rect(top, MET2, xr + XF2 - 0.14, yr + TWL_DROP, xr + XF2 + 0.14, yr + FIRING_JOG[1])
            via2(top, xr + XF2, yr + TWL_DROP)
            rect(top, MET3, xr + XF2 - 0.19, yr + TWL_DROP - 0.19, xr + XFT + 0.19, yr + TWL_DROP + 0.19)
            via3(top, xr + XFT, yr + TWL_DROP)
        else:
            rect(top, MET1, xr + 0.2, yr + Y["rwl"] - 0.09, xr + XWBL, yr + Y["rwl"] + 0.09)
    rect(top, MET4, xtwl - 0.2, ys[min(FIRING_ROWS)] + TWL_DROP - 0.2, xtwl + 0.2, ytop + 0.8)
    label(top, MET4, "twl", xtwl, ytop + 0.55)
    rect(top, MET4, xr + XFT - 0.165, ys[min(FIRING_ROWS)] + TWL_DROP - 0.2, xr + XFT + 0.165, ytop + 0.8)
    label(top, MET4, "firing", xr + XFT, ytop + 0.55)

    # wordline tracks across every column, ports at the left end
    for row in range(ROWS):
        for name, yt in (("rwl", TRACK_RWL), ("wwl", TRACK_WWL)):
            y = ys[row] + yt
            rect(top, MET3, -0.2, y - TRACK_W / 2, width + 0.2, y + TRACK_W / 2)
            label(top, MET3, f"{name}{row}", 0.15, y)
    # replica wblb to its vdd rail, below the array
    via1(top, xr + CM, y0 - 0.65)
    rect(top, MET1, xr + BM - 0.2, y0 - 0.81, xr + CM + 0.145, y0 - 0.49)

    # read bitlines: column 0's rbl, the replica's and every load and trim column's rblr
    ystrap = y0 - 2.6                      # metal3 rblr strap, 1.2 tall
    rect(top, MET2, AM - 0.13, y0 - 1.6, AM + 0.13, ytop)
    rect(top, MET2, xr + AM - 0.13, ystrap + 0.95, xr + AM + 0.13, ytop)
    via2(top, xr + AM, ystrap + 0.95)
    for name, x in columns[2:]:
        rect(top, MET2, x + PM - 0.13, ystrap + 0.95, x + PM + 0.13, ytop)
        via2(top, x + PM, ystrap + 0.95)
    xs = [0.6 + k * WS for k in range(2 + LOAD_COLUMNS)]
    rect(top, MET3, xr + AM - 0.165, ystrap, max(xs[-1] + S_ENTRY, columns[-1][1] + PM) + 0.165, ystrap + 1.2)
    label(top, MET3, "rblr", xr + AM + 0.6, ystrap + 0.6)
    label(top, MET2, "rbl", AM, y0 - 1.2)

    # senses below: column 0, replica, then one per load column; vdd rail on top, vss below
    ysense = ystrap - 0.5 - HS
    for k, xs_k in enumerate(xs):
        top.add(gdstk.Reference(sen, (xs_k, ysense)))
        if k == 0:
            rect(top, MET2, AM - 0.13, y0 - 1.6, xs_k + S_ENTRY + 0.13, y0 - 1.34)
            rect(top, MET2, xs_k + S_ENTRY - 0.13, ysense + HS - 0.1, xs_k + S_ENTRY + 0.13, y0 - 1.34)
        else:
            rect(top, MET2, xs_k + S_ENTRY - 0.13, ysense + HS - 0.1, xs_k + S_ENTRY + 0.13, ystrap + 0.25)
            via2(top, xs_k + S_ENTRY, ystrap + 0.25)
        if k >= 2:                      # the load copies' precharge is off: gate on vdd
            rect(top, MET1, xs_k + 1.3, ysense + S_PCB[1] - 0.1, xs_k + S_PCB[0], ysense + S_PCB[1] + 0.1)
            rect(top, MET1, xs_k + 1.3, ysense + S_PCB[1] - 0.1, xs_k + 1.5, ysense + 4.5 + SN)
        out = ["so", "trip"][k] if k < 2 else f"ld{k - 2}"
        label(top, MET1, out, xs_k + S_SO[0], ysense + S_SO[1])
    rect(top, MET1, xs[0] + S_PCB[0], ysense + S_PCB[1] - 0.1, xs[1] + S_PCB[0], ysense + S_PCB[1] + 0.1)
    label(top, MET1, "pcb", xs[0] + S_PCB[0] + 1.0, ysense + S_PCB[1])
    label(top, MET1, "vdd", xs[1] + 1.0, ysense + 4.6 + SN)
    # vdd rails of every column down to the senses' vdd rail; the left vss rail down to theirs
    for x in (0.0, W):
        rect(top, MET1, x + BM - 0.2, ysense + 4.5, x + BM + 0.2, y0)
    for name, x in columns[2:]:
        rect(top, MET1, x + PV - 0.15, ysense + 4.5, x + PV + 0.15, y0)
    # the senses' vdd rail, carried on under every column's vdd rail however few senses there are
    rail_end = max(xs[-1] + WS, W + BM + 0.2, columns[-1][1] + PV + 0.15)
    rect(top, MET1, xs[0], ysense + 4.35 + SN, rail_end, ysense + 4.85 + SN)
    rect(top, MET1, -0.2, ysense, 0.23, y0)
    rect(top, MET1, -0.2, ysense, xs[0], ysense + 0.6)
    return lib


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
