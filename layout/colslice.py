"""Column slice of sram32x8, drawn on klayout.db under sky130A logic rules."""
import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ["ip/bitcell.sp", "ip/column.sp", "ip/wdriver.sp", "ip/senseamp.sp"]


def read_sizes():
    """Type, w and l of every transistor in the block netlists, by instance name."""
    sizes = {}
    for name in NETLISTS:
        for line in (ROOT / name).read_text().splitlines():
            fields = line.split()
            if len(fields) < 6 or not fields[5].startswith("sky130_fd_pr__"):
                continue
            kind = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}[fields[5]]
            values = dict(re.findall(r"(\w+)=([\d.]+)", line))
            if fields[0] in sizes:
                raise ValueError(f"{fields[0]} is named twice in the block netlists")
            sizes[fields[0]] = (kind, float(values["w"]), float(values["l"]))
    return sizes


SIZES = read_sizes()

# drain, gate, source of each periphery device, as in ip/
NETS = {
    # column
    "xpc0": ("BL", "PCHB", "VDDP"), "xpc1": ("BLB", "PCHB", "VDDP"), "xeq": ("BL", "PCHB", "BLB"),
    "xmn0": ("BL", "SEL", "DL"), "xmp0": ("BL", "SELB", "DL"),
    "xmn1": ("BLB", "SEL", "DLB"), "xmp1": ("BLB", "SELB", "DLB"),

    # write driver
    "xcn": ("LCLKB", "LCLK", "VSS"), "xcp": ("LCLKB", "LCLK", "VDDP"),
    "xdp7": ("D1", "D", "VDDP"), "xdn7": ("D1", "D", "VSS"),
    "xdp8": ("D2", "D1", "VDDP"), "xdn8": ("D2", "D1", "VSS"),
    "xip0": ("XI1", "D2", "VDDP"), "xip1": ("X", "LCLK", "XI1"),
    "xin1": ("X", "LCLKB", "XI0"), "xin0": ("XI0", "D2", "VSS"),
    "xdn": ("DT", "X", "VSS"), "xdp": ("DT", "X", "VDDP"),
    "xfp0": ("XF1", "DT", "VDDP"), "xfp1": ("X", "LCLKB", "XF1"),
    "xfn1": ("X", "LCLK", "XF0"), "xfn0": ("XF0", "DT", "VSS"),
    "xen": ("DF", "DT", "VSS"), "xep": ("DF", "DT", "VDDP"),
    "xw1a": ("DLB", "WEN", "W1"), "xw1b": ("W1", "DT", "VSS"),
    "xw0a": ("DL", "WEN", "W0"), "xw0b": ("W0", "DF", "VSS"),
    "xh0": ("DL", "DLB", "VDDP"), "xh1": ("DLB", "DL", "VDDP"),

    # sense amplifier
    "xit": ("ST", "RDWB", "DL"), "xic": ("SC", "RDWB", "DLB"),
    "xnt0": ("ST", "SC", "TAIL"), "xnt1": ("ST", "SC", "TAIL"),
    "xnc0": ("SC", "ST", "TAIL"), "xnc1": ("SC", "ST", "TAIL"),
    "xpt": ("ST", "SC", "VDDP"), "xpc": ("SC", "ST", "VDDP"),
    "xrt1": ("rt", "SAE", "VDDP"), "xrt0": ("ST", "PCHB", "rt"),
    "xrc1": ("rc", "SAE", "VDDP"), "xrc0": ("SC", "PCHB", "rc"),
    "xtl": ("TAIL", "SAE", "VSS"),
    "xsn": ("S", "SC", "VSS"), "xsp": ("S", "SC", "VDDP"),
    "xrn": ("R", "ST", "VSS"), "xrp": ("R", "ST", "VDDP"),
    "xrbn": ("RB", "R", "VSS"), "xrbp": ("RB", "R", "VDDP"),
    "xlen": ("LEB", "LE", "VSS"), "xlep": ("LEB", "LE", "VDDP"),
    "xls2": ("LB", "LE", "LS1"), "xls1": ("LS1", "S", "LS0"), "xls0": ("LS0", "RB", "VSS"),
    "xlr2": ("LB", "LEB", "LR1"), "xlr1": ("LR1", "RB", "LR0"), "xlr0": ("LR0", "S", "VDDP"),
    "xclr": ("L", "QCLR", "VSS"),
    "xkn0": ("LB", "L", "VSS"), "xkp0": ("LB", "L", "VDDP"),
    "xkn1": ("L", "LB", "VSS"), "xkp1": ("L", "LB", "VDDP"),
    "xqn": ("QI", "LB", "VSS"), "xqp": ("QI", "LB", "VDDP"),
}

# Dummies at the ends of the pairs, at the pair's own length and finger width. Every terminal
# of a dummy must be on one net for LVS to drop it, and the NMOS dummy shares its diffusion
# with the pair's outer TAIL contacts, so its gate is on TAIL, not on VSS.
DUMMIES = {"dn": ("xnt0", "TAIL", "TAIL"), "dp": ("xpt", "VDDP", "VDDP")}

# devices drawn as mirror images of each other across the slice's centre
MIRRORED = [("xit", "xic"), ("xrt0", "xrc0"), ("xrt1", "xrc1"), ("xrn", "xsn"), ("xrp", "xsp"),
            ("xnt0", "xnc0"), ("xnt0", "xnt1"), ("xnc0", "xnc1"), ("xpt", "xpc"),
            ("xpc0", "xpc1"), ("xmn0", "xmn1"), ("xmp0", "xmp1"), ("xh0", "xh1"),
            ("xw0a", "xw1a"), ("xw0b", "xw1b"), ("xdn", "xen"), ("xdp", "xep")]

# layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, LI, MCON = (66, 44), (95, 20), (67, 20), (67, 44)
MET1, VIA, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM = (93, 44), (94, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# periphery grid: 25 slots of 0.45 um across the 11.8 um slice, slot 12 on its centre line
PITCH = 0.45
SLOTS = 25
TRACK = 0.5
EDGE = 0.47
PAD = 0.33
MIN_WIDTH = 0.42


def slot_x(slot):
    return 0.5 + slot * PITCH


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text, width=0.3, height=0.23):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.labels.append(text)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.box(MET1, x - 0.13, y - 0.145, x + 0.13, y + 0.145)

    def via(self, x, y, m1="y", m2="y"):
        self.square(VIA, x, y, 0.15)
        for layer, along in ((MET1, m1), (MET2, m2)):
            a, b = (0.16, 0.13) if along == "x" else (0.13, 0.16)
            self.box(layer, x - a, y - b, x + a, y + b)

    def via2(self, x, y, m2="y"):
        self.square(VIA2, x, y, 0.2)
        a, b = (0.185, 0.14) if m2 == "x" else (0.14, 0.185)
        self.box(MET2, x - a, y - b, x + a, y + b)
        self.box(MET3, x - 0.17, y - 0.17, x + 0.17, y + 0.17)

    def poly_contact(self, x, y, half_x=0.135, half_y=0.165):
        self.square(LICON, x, y, 0.17)
        self.box(POLY, x - half_x, y - half_y, x + half_x, y + half_y)
        self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def diff_contact(self, x, y, along="y"):
        self.square(LICON, x, y, 0.17)
        if along == "y":
            self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        else:
            self.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)


def bitcell(layout):
    """6T cell, 5.9 x 1.64 um, edge contacts shared with the mirrored neighbours."""
    cell = layout.create_cell("bitcell")
    d = Drawing(layout, cell)
    _, wpg, lpg = SIZES["xpg"]
    _, wpd, l = SIZES["xpd"]
    _, wpu, lpu = SIZES["xpu"]
    if lpu != l:
        raise ValueError("pullup and pulldown share their gate poly: give them one length")
    height = 1.64

    # x: pulldown strip, well, pullup, gate contacts, pullup, well, pulldown strip
    xl = 0.66
    well0 = xl + wpd + 0.34
    xpl = well0 + 0.18
    xa = xpl + wpu + 0.32
    xb = xa + 0.55
    xpr = xb + 0.32
    well1 = xpr + wpu + 0.18
    xr = well1 + 0.34 + wpd
    width = xr + 0.49

    # y of the wordline, the left gate (QB) and the right gate (Q)
    wl0, ya, yb = 0.14, 0.695, 1.125

    # pulldown strips; the jog sits 0.25 below the pulldown gate for its drain overhang
    d.box(DIFF, xl, -0.145, xl + wpg, 0.37)
    d.box(DIFF, xl, 0.37, xl + wpd, height + 0.145)
    d.box(DIFF, xr - wpg, -0.145, xr, ya)
    d.box(DIFF, xr - wpd, ya, xr, height + 0.145)
    xbl = xl + wpg / 2
    xblb = xr - wpg / 2
    for x, y in ((xbl, 0), (xl + wpd / 2, height), (xblb, 0), (xr - wpd / 2, height)):
        d.diff_contact(x, y)
    d.diff_contact(xbl, 0.455, "x")
    d.diff_contact(xblb, ya, "x")

    # pullup strips in the well, VDD shared at the lower edge
    d.box(DIFF, xpl, -0.145, xpl + wpu, 1.065)
    d.box(DIFF, xpr, -0.145, xpr + wpu, 1.495)
    xul, xur = xpl + wpu / 2, xpr + wpu / 2
    for x, y in ((xul, 0), (xul, 0.92), (xur, 0), (xur, 1.35)):
        d.diff_contact(x, y)

    # wordline poly, one piece a side, each with its contact
    d.box(POLY, 0.05, wl0, xl + wpg + 0.13, wl0 + lpg)
    d.box(POLY, xr - wpg - 0.13, wl0, width - 0.05, wl0 + lpg)
    for x in (0.215, width - 0.215):
        d.square(LICON, x, 0.275, 0.17)
        d.box(POLY, x - 0.165, wl0, x + 0.165, 0.41)
        d.box(LI, x - 0.085, 0.11, x + 0.085, 0.48)
        d.box(NPC, x - 0.185, 0, x + 0.185, 0.46)
        d.square(MCON, x, 0.395, 0.17)

    # cross-coupled gates, contacted in the gap between the pullups
    d.box(POLY, xl - 0.13, ya - l / 2, xb, ya + l / 2)
    d.box(POLY, xa, yb - l / 2, xr + 0.13, yb + l / 2)
    d.poly_contact(xb, ya, 0.165, 0.135)
    d.poly_contact(xa, yb, 0.165, 0.135)
    d.box(NPC, xa - 0.185, ya - 0.185, xb + 0.185, yb + 0.185)

    # Q and QB in li
    d.box(LI, xbl - 0.165, 0.37, xul + 0.085, 0.54)
    d.box(LI, xul - 0.085, 0.37, xul + 0.085, 1.085)
    d.box(LI, xul - 0.085, 0.835, xa + 0.085, 1.005)
    d.box(LI, xa - 0.085, 0.835, xa + 0.085, yb + 0.165)
    d.box(LI, xb - 0.085, ya - 0.085, xblb + 0.165, ya + 0.085)
    d.box(LI, xur - 0.085, ya - 0.085, xur + 0.085, 1.515)
    d.box(LI, xul - 0.085, -0.165, xur + 0.085, 0.165)

    # metal: wordline and VSSA across, bitlines, VDD and VSSA down
    xvdd = (xa + xb) / 2
    xvssa = (xvdd - 1.05, xvdd + 1.05)
    d.box(MET1, 0, 0.28, width, 0.51)
    d.box(MET1, 0, height - 0.145, width, height + 0.145)
    for x in (xbl, xvdd, xblb):
        d.square(MCON, x, 0, 0.17)
        d.box(MET1, x - 0.175, -0.13, x + 0.175, 0.13)
        d.via(x, 0, "x", "x")
        d.box(MET2, x - 0.13, 0, x + 0.13, height)
    for x in (xl + wpd / 2, xr - wpd / 2):
        d.square(MCON, x, height, 0.17)
    for x in xvssa:
        d.via(x, height, "x", "y")
        d.box(MET2, x - 0.13, 0, x + 0.13, height)

    # wells and implants
    d.box(NWELL, well0, 0, well1, height)
    d.box(PSDM, well0, 0, well1, height)
    d.box(NSDM, 0, 0, well0, height)
    d.box(NSDM, well1, 0, width, height)
    lines = {"BL": xbl, "BLB": xblb, "VDD": xvdd, "VSSA": xvssa[0]}
    return cell, width, height, (well0, well1), lines


def strap(layout, width, well, lines):
    """Tap rows at an end of the array: substrate taps to VSS, then the well tap to VDD."""
    cell = layout.create_cell("strap")
    d = Drawing(layout, cell)
    well0, well1 = well

    # implants in bands, so that no two of a kind meet at a corner
    d.box(NSDM, 0, -0.3, well0, 0)
    d.box(PSDM, well0, -0.3, well1, 0)
    d.box(NSDM, well1, -0.3, width, 0)
    d.box(PSDM, 0, -1.05, width, -0.3)
    d.box(NSDM, 0, -1.8, width, -1.05)
    d.box(NWELL, well0, -1.85, well1, 0)

    # substrate taps down to the VSS line
    for x0, x1 in ((0.3, well0 - 0.3), (well1 + 0.3, width - 0.3)):
        d.box(TAP, x0, -0.9, x1, -0.5)
        d.box(LI, x0 + 0.1, -0.785, x1 - 0.1, -0.615)
        d.box(MET1, x0 + 0.1, -2.3, x1 - 0.1, -0.55)
        for x in (x0 + 0.3, x1 - 0.3):
            d.square(LICON, x, -0.7, 0.17)
            d.square(MCON, x, -0.7, 0.17)
    d.box(MET1, 0, -2.3, width, -2.0)

    # well tap up to the VDD line
    xvdd = lines["VDD"]
    d.box(TAP, xvdd - 0.75, -1.6, xvdd + 0.75, -1.2)
    d.box(LI, xvdd - 0.62, -1.485, xvdd + 0.62, -1.315)
    for x in (xvdd - 0.45, xvdd, xvdd + 0.45):
        d.square(LICON, x, -1.4, 0.17)
    d.square(MCON, xvdd, -1.4, 0.17)
    d.via(xvdd, -1.4)
    d.box(MET2, xvdd - 0.13, -1.4, xvdd + 0.13, 0)
    return cell


# ---------------------------------------------------------------- floorplan

# Each tier bottom up: rails, rows and the tracks between them. A row lists its strips as
# (first slot, contacts and devices), None for a shared node without contact; a device named
# n times is drawn as n fingers of w / n. A track is a net, (net, first slot, last slot) to
# draw it at least that long, or a list of such at one height; None leaves a track free.

# output latch over the write data latch, sharing VDDP
TIER_C = [
    ("rail", "VSS"),
    ("row", "n", [(0, ["D1", "xdn7", "VSS", "xdn8", "D2"]),
                  (6, ["LCLKB", "xcn", "VSS", "xin0", None, "xin1", "X", "xfn1", None, "xfn0",
                       "VSS"]),
                  (18, ["DT", "xdn", "VSS", "xen", "DF"])]),
    ("tracks", ["D", "D1", "D2", "LCLKB", "DT", "LCLK", "X", "DF"]),
    ("row", "p", [(0, ["D1", "xdp7", "VDDP", "xdp8", "D2"]),
                  (6, ["LCLKB", "xcp", "VDDP", "xip0", None, "xip1", "X"]),
                  (13, ["X", "xfp1", None, "xfp0", "VDDP"]),
                  (18, ["DT", "xdp", "VDDP", "xep", "DF"])]),
    ("rail", "VDDP"),
    ("row", "p", [(0, ["QI", "xqp", "VDDP", "xrbp", "RB"]),
                  (6, ["L", "xkp1", "VDDP", "xkp0", "LB"]),
                  (14, ["LB", "xlr2", None, "xlr1", None, "xlr0", "VDDP", "xlep", "LEB"])]),
    ("tracks", ["LEB", "RB", "S", "LE", "L", "LB", "QI", "R", "QCLR"]),
    ("row", "n", [(0, ["QI", "xqn", "VSS", "xrbn", "RB"]),
                  (6, ["L", "xkn1", "VSS", "xkn0", "LB"]),
                  (14, ["VSS", "xls0", None, "xls1", None, "xls2", "LB"]),
                  (20, ["L", "xclr", "VSS", "xlen", "LEB"])]),
]

# The amplifier, mirrored about slot 12 with ST's side on the left and SC's on the right. The
# pairs are interdigitated, ST's drains at slots 6 and 14 and SC's at 10 and 18, so that the
# mirror takes every ST finger onto an SC finger. An ABBA fold put ST's drains outside SC's
# and left SC 1.9% more capacitance. Each drain column runs straight from the NMOS to the PMOS
# row and each gate is one poly with its pad in the core. In the core ST runs low at both ends
# and high between, and SC the other way round. They cross twice on the two middle tracks, with
# ST on the lower one both times, because one crossing alone left SC 0.2% heavier. ST and SC
# leave the core on met2 spines at slots 3 and 21, and never on met3.
TIER_B = [
    ("rail", "VSS"),
    ("row", "n", [(4, ["R", "xrn", "VSS"]),
                  (10, ["VSS", "xtl", "TAIL", "xtl", "VSS"]),
                  (18, ["VSS", "xsn", "S"])]),
    ("tracks", [["R", "S"], "SAE", ("VSS", 3, 21), "TAIL", [("ST", 3, 5), ("SC", 19, 21)]]),
    ("row", "n", [(2, ["TAIL", "dn", "TAIL", "xnt0", "ST", "xnt0", "TAIL", "xnc0", "SC", "xnc0",
                       "TAIL", "xnt1", "ST", "xnt1", "TAIL", "xnc1", "SC", "xnc1", "TAIL", "dn",
                       "TAIL"])]),
    ("tracks", [[("ST", 3, 6), ("SC", 10, 15), ("ST", 17, 19)], [("ST", 6, 9), ("ST", 14, 17)],
                [("SC", 7, 10), ("SC", 15, 18)], [("SC", 5, 7), ("ST", 9, 14), ("SC", 18, 21)]]),
    ("row", "p", [(2, ["VDDP", "dp", "VDDP", "xpt", "ST", "xpt", "VDDP", "xpc", "SC", "xpc",
                       "VDDP", "xpt", "ST", "xpt", "VDDP", "xpc", "SC", "xpc", "VDDP", "dp",
                       "VDDP"])]),
    ("rail", "VDDP"),
    ("row", "p", [(2, ["R", "xrp", "VDDP"]),
                  (7, ["DL", "xit", "ST", "xrt0", None, "xrt1", "VDDP", "xrc1", None, "xrc0",
                       "SC", "xic", "DLB"]),
                  (20, ["VDDP", "xsp", "S"])]),
    ("tracks", [["ST", "SC"], ("VDDP", 2, 22), "RDWB", None, "SAE", ["DL", "DLB"], "PCHB",
                ["R", "S"]]),
]

# precharge, equalizer, mux half and the write pull-downs, mirrored like the amplifier
TIER_A = [
    ("rail", "VDDP"),
    ("row", "p", [(3, ["VDDP", "xh0", "DL", "xmp0", "BL", "xpc0", "VDDP"]),
                  (11, ["BL", "xeq", "BLB"]),
                  (15, ["VDDP", "xpc1", "BLB", "xmp1", "DLB", "xh1", "VDDP"])]),
    ("tracks", ["PCHB", ("VDDP", 3, 21), ["BL", "BLB"], "SELB", "DL", "DLB", "SEL", "WEN",
                ["DF", "DT"]]),
    ("row", "n", [(5, ["DL", "xmn0", "BL"]),
                  (9, ["DL", "xw0a", None, "xw0b", "VSS", "xw1b", None, "xw1a", "DLB"]),
                  (17, ["BLB", "xmn1", "DLB"])]),
    ("rail", "VSS"),
]

# vertical wires between tracks, (net, x, layer): VSS and VDDP take their rails, the others
# every track of their net whose span covers them, and a met1 jog only tracks with a span.
# Each left one has its mirror on the right.
SPINES = [
    ("VSS", 0.3, MET3), ("VDDP", 11.5, MET3),
    ("R", 0.95, MET3), ("S", 10.85, MET3),
    ("SAE", 1.6, MET3), ("SAE", 10.2, MET3),
    ("ST", slot_x(3), MET2), ("SC", slot_x(21), MET2),
    ("ST", slot_x(6), MET1), ("SC", slot_x(10), MET1), ("ST", slot_x(14), MET1),
    ("SC", slot_x(18), MET1),
    ("DL", slot_x(5.5), MET3), ("DLB", slot_x(18.5), MET3),
    ("DF", slot_x(9), MET3), ("DT", slot_x(15), MET3),
    ("PCHB", slot_x(12), MET3),
]

PORTS = ["BL", "BLB", "DL", "DLB"] + [f"WL{i}" for i in range(16)] + [
    "PCHB", "SEL", "SELB", "D", "WEN", "LCLK", "SAE", "RDWB", "LE", "QCLR", "QI",
    "VDD", "VDDP", "VSSA", "VSS"]


# ---------------------------------------------------------------- strips and rows

def fingers(tiers):
    """Times each device is drawn, from the strips."""
    count = {}
    for tier in tiers:
        for item in tier:
            if item[0] == "row":
                for _, sequence in item[2]:
                    for name in sequence[1::2]:
                        count[name] = count.get(name, 0) + 1
    return count


def device(name, count):
    """Type, finger width, length, drain, gate, source of one drawn finger."""
    if name in DUMMIES:
        twin, side, gate = DUMMIES[name]
        kind, w, l = SIZES[twin]
        return kind, w / count[twin], l, side, gate, side
    kind, w, l = SIZES[name]
    return (kind, w / count[name], l) + NETS[name]


def strip_columns(kind, start, sequence, count):
    """Columns of one diffusion strip: (slot, "c" or "g", net, length, width, stagger)."""
    devices = [device(name, count) for name in sequence[1::2]]
    for name, dev in zip(sequence[1::2], devices):
        if dev[0] != kind:
            raise ValueError(f"{name} is not a {kind} device")
        if dev[1] < MIN_WIDTH - 1e-6:
            raise ValueError(f"{name}: a finger of {dev[1]:.3f} um is below {MIN_WIDTH} um")
    if sequence[0] is None or sequence[-1] is None:
        raise ValueError(f"strip {sequence} must end on contacts")
    for i in range(1, len(sequence), 2):
        _, _, _, drain, _, source = devices[i // 2]
        ends = {sequence[i - 1], sequence[i + 1]} - {None}
        if not ends <= {drain, source}:
            raise ValueError(f"{sequence[i]} drawn between {ends}, not {drain} and {source}")

    def slots(distance):
        return math.ceil(distance / PITCH - 1e-6)

    columns = [(start, "c", sequence[0], 0.17, devices[0][1], 0)]
    for i, item in enumerate(sequence[1:], 1):
        slot, _, _, size, _, stagger = columns[-1]
        if i % 2:
            _, w, l, _, gate, _ = devices[i // 2]
            if sequence[i - 1] is None:
                step, stagger = slots((size + l) / 2 + 0.21), 1 - stagger
            else:
                step, stagger = slots(0.14 + l / 2), 0
            columns.append((slot + step, "g", gate, l, w, stagger))
        elif item is not None:
            w = min(devices[i // 2 - 1][1], devices[i // 2][1]) if i < len(sequence) - 1 \
                else devices[-1][1]
            columns.append((slot + slots(0.14 + size / 2), "c", item, 0.17, w, 0))
    # series gates alternate their pads, mirrored in a strip's right half
    middle = (columns[0][0] + columns[-1][0]) / 2
    run = []
    for i, column in enumerate(columns + [(None, "c")]):
        if column[1] == "g":
            run.append(i)
            continue
        if len(run) > 1 and (columns[run[0]][0] + columns[run[-1]][0]) / 2 > middle:
            for i_run, stagger in zip(run, reversed([columns[k][5] for k in run])):
                columns[i_run] = columns[i_run][:5] + (stagger,)
        run = []
    if columns[-1][0] >= SLOTS:
        raise ValueError(f"strip {sequence} runs to slot {columns[-1][0]} of {SLOTS - 1}")
    return columns


def contact_rows(low, high):
    count = int((high - low - 0.29) / 0.36 + 1e-6) + 1
    first = (low + high) / 2 - (count - 1) * 0.18
    return [first + i * 0.36 for i in range(count)]


def parse_tracks(entries):
    """Rows of tracks: each a list of (net, first slot, last slot), empty where None."""
    rows = []
    for entry in entries:
        if entry is None:
            rows.append([])
            continue
        rows.append([(e, None, None) if isinstance(e, str) else e
                     for e in (entry if isinstance(entry, list) else [entry])])
    return rows


class Slice:
    """Every tier's rows, rails and tracks at their heights, then the wiring between them."""

    def __init__(self, d, tiers):
        self.d = d
        self.count = fingers(tiers)
        self.items = []
        self.metal1 = {}
        y = 0.0
        previous = None
        for tier in tiers:
            for item in tier:
                if item[0] == "rail":
                    if previous == ("rail", item[1]):
                        continue
                    y += EDGE if previous else 0.24
                    self.items.append({"what": "rail", "net": item[1], "y": y})
                    y += EDGE
                elif item[0] == "row":
                    strips = [strip_columns(item[1], start, seq, self.count) for start, seq in item[2]]
                    height = max(c[4] for columns in strips for c in columns)
                    self.items.append({"what": "row", "kind": item[1], "strips": strips,
                                       "low": y, "high": y + height})
                    y += height
                else:
                    rows = parse_tracks(item[1])
                    ys = [y + TRACK * (i + 1) for i in range(len(rows))]
                    self.items.append({"what": "tracks", "rows": rows, "ys": ys, "low": y,
                                       "high": y + TRACK * (len(rows) + 1)})
                    y += TRACK * (len(rows) + 1)
                previous = item[:2] if item[0] == "rail" else item[:1]
        # a row beside a rail sets its fingers flush with its channel side
        for index, item in enumerate(self.items):
            if item["what"] == "row":
                below, above = self.neighbours(index)
                item["flush"] = "high" if below and below["what"] == "rail" else "low"
        if self.items[-1]["what"] != "rail":
            raise ValueError("the last tier must end on a rail")
        self.top = y + 0.24 - EDGE

    def neighbours(self, index):
        below = self.items[index - 1] if index > 0 else None
        above = self.items[index + 1] if index + 1 < len(self.items) else None
        return below, above

    def tracks_of(self, item, net, x):
        """Heights of the net's tracks in one item whose explicit span, if any, covers x."""
        found = []
        if item is None or item["what"] != "tracks":
            return found
        for row, y in zip(item["rows"], item["ys"]):
            for name, first, last in row:
                if name == net and (first is None or slot_x(first) - 1e-6 <= x <= slot_x(last) + 1e-6):
                    found.append(y)
        return found

    def wire(self):
        """Targets of every column, then the tracks' spans."""
        self.reach = {}
        self.columns = []
        for index, item in enumerate(self.items):
            if item["what"] != "row":
                continue
            below, above = self.neighbours(index)
            for columns in item["strips"]:
                for column in columns:
                    self.columns.append(self.target(item, below, above, column))

    def target(self, row, below, above, column):
        """Where a column connects: its rail and shields, or the nearest track of its net."""
        slot, kind, net, l, w, stagger = column
        x = slot_x(slot)
        rails = [(side, item["y"]) for side, item in (("down", below), ("up", above))
                 if item and item["what"] == "rail" and item["net"] == net]
        tracks = [(side, y) for side, item in (("down", below), ("up", above))
                  for y in self.tracks_of(item, net, x)]
        if net in ("VSS", "VDDP"):
            if kind == "c" and net != {"n": "VSS", "p": "VDDP"}[row["kind"]]:
                raise ValueError(f"{net} contact in a {row['kind']} row at slot {slot}")
            targets = (tracks[:1] + rails) if kind == "g" and tracks else rails + tracks
            if kind == "g":
                targets = targets[:1]
        else:
            middle = (row["low"] + row["high"]) / 2
            tracks.sort(key=lambda t: abs(t[1] - middle))
            if len(tracks) > 1 and abs(abs(tracks[0][1] - middle) - abs(tracks[1][1] - middle)) < 1e-6:
                raise ValueError(f"{net} at slot {slot} is as near to two tracks: give them spans")
            targets = tracks[:1]
        if not targets:
            raise ValueError(f"{net} at slot {slot} reaches no track or rail")
        for target in targets:
            if target in tracks:
                self.reach.setdefault((net, target[1]), []).append(x)
        return {"row": row, "below": below, "above": above, "x": x, "slot": slot, "kind": kind,
                "net": net, "l": l, "w": w, "stagger": stagger, "targets": targets}

    def add_metal1(self, x, y0, y1, net):
        self.metal1.setdefault(round(x, 3), []).append((min(y0, y1), max(y0, y1), net))


def facing(s, column, gap):
    """Whether a gate of the same net across the gap shares its poly: wired to the same track,
    or, from a row of the other type, to tracks in this gap."""
    def inside(c):
        return all(gap["low"] < y < gap["high"] for _, y in c["targets"])

    for other in s.columns:
        if (other is not column and other["kind"] == "g" and other["slot"] == column["slot"]
                and other["net"] == column["net"] and gap in (other["below"], other["above"])):
            if other["targets"] == column["targets"]:
                return True
            if other["row"]["kind"] != column["row"]["kind"] and inside(other) and inside(column):
                return True
    return False


def bottom(row, w):
    return row["high"] - w if row["flush"] == "high" else row["low"]


def draw_rows(s):
    d = s.d
    npc = []
    rail_heights = {round(i["y"], 6) for i in s.items if i["what"] == "rail"}
    for item in s.items:
        if item["what"] != "row":
            continue

        # diffusion: one box a finger
        for columns in item["strips"]:
            for i, (slot, kind, net, l, w, stagger) in enumerate(columns):
                if kind == "g":
                    left = slot_x(columns[i - 1][0]) - (0.145 if i == 1 else 0)
                    right = slot_x(columns[i + 1][0]) + (0.145 if i == len(columns) - 2 else 0)
                    d.box(DIFF, left, bottom(item, w), right, bottom(item, w) + w)

    for c in s.columns:
        row, x, net = c["row"], c["x"], c["net"]
        low = bottom(row, c["w"])
        if c["kind"] == "c":
            ys = contact_rows(low, low + c["w"])
            for y in ys:
                d.square(LICON, x, y, 0.17)
                d.square(MCON, x, y, 0.17)
            d.box(LI, x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)
            span = (ys[0] - 0.145, ys[-1] + 0.145)
            s.add_metal1(x, *span, net)
            for side, y in c["targets"]:
                if round(y, 6) in rail_heights:
                    y0, y1 = min(span[0], y), max(span[1], y)
                else:
                    y0, y1 = min(span[0], y - 0.16), max(span[1], y + 0.16)
                    d.via(x, y, "y", "x")
                d.box(MET1, x - 0.13, y0, x + 0.13, y1)
                s.add_metal1(x, y0, y1, net)
            continue

        # gate: poly across the finger out to its pad, which faces the gap; a gate on the rail
        # beside it takes its pad on the other side and crosses the row in met1
        side, target = c["targets"][0]
        on_rail = round(target, 6) in rail_heights
        if on_rail:
            side = "down" if side == "up" else "up"
        gap = c["above"] if side == "up" else c["below"]
        l, w = c["l"], c["w"]
        if not on_rail and facing(s, c, gap):
            pad = (gap["low"] + gap["high"]) / 2
        elif side == "up":
            pad = row["high"] + PAD + 0.55 * c["stagger"]
        else:
            pad = row["low"] - PAD - 0.55 * c["stagger"]
        d.box(POLY, x - l / 2, min(low - 0.13, pad), x + l / 2, max(low + w + 0.13, pad))
        d.poly_contact(x, pad, max(l, 0.27) / 2)
        d.mcon(x, pad)
        npc.append((pad - 0.185, pad + 0.185))
        if on_rail:
            y0, y1 = min(pad - 0.145, target), max(pad + 0.145, target)
        else:
            y0, y1 = min(pad - 0.145, target - 0.16), max(pad + 0.145, target + 0.16)
            d.via(x, target, "y", "x")
        d.box(MET1, x - 0.13, y0, x + 0.13, y1)
        s.add_metal1(x, y0, y1, net)

    # nitride over the poly contacts, in bands across the slice
    npc.sort()
    bands = []
    for y0, y1 in npc:
        if bands and y0 < bands[-1][1] + 0.27:
            bands[-1][1] = max(bands[-1][1], y1)
        else:
            bands.append([y0, y1])
    for y0, y1 in bands:
        d.box(NPC, 0, y0, 11.8, y1)


def check_metal1(s):
    """Different nets in one column must keep 0.14 um apart on met1."""
    for x, pieces in s.metal1.items():
        pieces.sort()
        for i, (a0, a1, a) in enumerate(pieces):
            for b0, b1, b in pieces[i + 1:]:
                if b0 > a1 + 0.14:
                    break
                if a != b:
                    raise ValueError(f"met1 of {a} and {b} meet at x = {x:.2f}, "
                                     f"y = {a0:.2f}-{a1:.2f} and {b0:.2f}-{b1:.2f}")


def main(path):
    tiers = [TIER_C, TIER_B, TIER_A]
    check_sizes(tiers)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("colslice")
    d = Drawing(layout, top)
    cell, pitch, height, well, lines = bitcell(layout)
    ends = strap(layout, pitch, well, lines)
    width = 2 * pitch
    if abs(width - 11.8) > 1e-6:
        raise ValueError(f"the slice is {width:.2f} um wide, and the periphery grid is drawn for 11.8")

    s = Slice(d, tiers)
    s.wire()
    draw_rows(s)
    spans = draw_tracks(s)
    draw_spines(s, spans)
    check_metal1(s)
    draw_rails(s, width)

    # array: bitlines astride the centre line, 16 cells, odd rows mirrored
    ox = width / 2 - (lines["BL"] + lines["BLB"]) / 2
    rail = s.items[-1]
    ay = rail["y"] + 2.15
    for k in range(16):
        if k % 2:
            trans = db.DTrans(db.DTrans.M0, db.DVector(ox, ay + (k + 1) * height))
        else:
            trans = db.DTrans(db.DVector(ox, ay + k * height))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        wl = ay + k * height + (height - 0.395 if k % 2 else 0.395)
        d.label(MET1, ox + pitch / 2, wl, f"WL{k}")
    top_edge = ay + 16 * height
    for trans in (db.DTrans(db.DVector(ox, ay)), db.DTrans(db.DTrans.M0, db.DVector(ox, top_edge))):
        top.insert(db.DCellInstArray(ends.cell_index(), trans))

    # bitlines down to their tracks on met3
    for net in ("BL", "BLB"):
        x = ox + lines[net]
        (y, x0, x1), = spans[net]
        if not x0 <= x <= x1:
            raise ValueError(f"{net} track {x0:.2f}-{x1:.2f} misses its bitline at {x:.2f}")
        d.box(MET2, x - 0.13, ay - 2.785, x + 0.13, ay)
        d.via2(x, ay - 2.6)
        d.via2(x, y, "x")
        d.box(MET3, x - 0.17, y, x + 0.17, ay - 2.6)
        d.label(MET2, x, top_edge - 0.8, net, 0.26, 0.3)

    # VSS up the left edge to the far tap row of the array
    xv = 0.3
    ytop = top_edge + 2.15
    d.via(xv, ytop)
    d.via2(xv, ytop)
    d.box(MET1, xv - 0.13, ytop - 0.15, ox + 0.5, ytop + 0.15)
    d.box(MET3, xv - 0.17, rail["y"], xv + 0.17, ytop)

    # port labels
    d.label(MET2, ox + lines["VDD"], top_edge - 0.8, "VDD", 0.26, 0.3)
    d.label(MET2, ox + lines["VSSA"], top_edge - 0.8, "VSSA", 0.26, 0.3)
    vddp = next(i for i in s.items if i["what"] == "rail" and i["net"] == "VDDP")
    d.label(MET1, width / 2, vddp["y"], "VDDP")
    d.label(MET1, width / 2, rail["y"], "VSS")
    for net in sorted(set(PORTS) - set(d.labels)):
        if net.startswith("WL"):
            continue
        y, x0, x1 = max(spans[net], key=lambda t: t[2] - t[1])
        d.label(MET2, (x0 + x1) / 2, y, net)
    if sorted(d.labels) != sorted(PORTS):
        raise ValueError(f"labels {sorted(d.labels)} are not the ports {sorted(PORTS)}")
    layout.write(path)


def check_sizes(tiers):
    """Every periphery device drawn, and each mirrored pair of one size."""
    count = fingers(tiers)
    for name in NETS:
        if name not in count:
            raise ValueError(f"{name} is not drawn")
    for name in SIZES:
        if name not in NETS and name not in ("xpg", "xpd", "xpu"):
            raise ValueError(f"{name} is in the netlists but has no place in the slice")
    for a, b in MIRRORED:
        if SIZES[a] != SIZES[b] or count[a] != count[b]:
            raise ValueError(f"{a} and {b} are drawn as mirror images: give them one size")


def draw_tracks(s):
    """Tracks as long as the columns and spines that reach them; one height, one net a span."""
    d = s.d
    for net, x, layer in SPINES:
        if net in ("VSS", "VDDP"):
            continue
        ys = spine_heights(s, net, x, layer)
        for y in ys:
            s.reach.setdefault((net, y), []).append(x)
    spans = {}
    for item in s.items:
        if item["what"] != "tracks":
            continue
        for row, y in zip(item["rows"], item["ys"]):
            pieces = []
            for net, first, last in row:
                xs = s.reach.get((net, y), [])
                if first is not None:
                    x0, x1 = slot_x(first), slot_x(last)
                    xs = [x for x in xs if x0 - 1e-6 <= x <= x1 + 1e-6] + [x0, x1]
                if not xs:
                    raise ValueError(f"track {net} at y = {y:.2f} reaches nothing")
                x0, x1 = min(xs) - 0.16, max(xs) + 0.16
                pieces.append((x0, x1, net))
                spans.setdefault(net, []).append((y, x0, x1))
                d.box(MET2, x0, y - 0.14, x1, y + 0.14)
            pieces.sort()
            for (a0, a1, a), (b0, b1, b) in zip(pieces, pieces[1:]):
                if b0 < a1 + 0.14:
                    raise ValueError(f"tracks {a} and {b} overlap at y = {y:.2f}")
    return spans


def spine_heights(s, net, x, layer):
    """Tracks a spine joins: those of its net drawn as long as needed or whose span covers it."""
    ys = []
    for item in s.items:
        if item["what"] != "tracks":
            continue
        for row, y in zip(item["rows"], item["ys"]):
            for name, first, last in row:
                if name != net:
                    continue
                if first is None and layer == MET1:
                    continue
                if first is not None and not slot_x(first) - 1e-6 <= x <= slot_x(last) + 1e-6:
                    continue
                ys.append(y)
    if len(ys) < (2 if layer == MET1 else 1):
        raise ValueError(f"spine {net} at x = {x:.2f} joins too few tracks")
    return sorted(ys)


def draw_spines(s, spans):
    d = s.d
    for net, x, layer in SPINES:
        if net in ("VSS", "VDDP"):
            continue
        ys = spine_heights(s, net, x, layer)
        if layer == MET1:
            for y in ys:
                d.via(x, y, "y", "x")
            d.box(MET1, x - 0.13, ys[0] - 0.16, x + 0.13, ys[-1] + 0.16)
            s.add_metal1(x, ys[0] - 0.16, ys[-1] + 0.16, net)
            continue
        if layer == MET3:
            for y in ys:
                d.via2(x, y, "x")
            d.box(MET3, x - 0.17, ys[0], x + 0.17, ys[-1])
            continue

        # a met2 spine crosses no other net's track
        d.box(MET2, x - 0.14, ys[0] - 0.14, x + 0.14, ys[-1] + 0.14)
        for other, pieces in spans.items():
            for y, x0, x1 in pieces:
                if other != net and ys[0] - 0.28 < y < ys[-1] + 0.28 and x0 - 0.28 < x < x1 + 0.28:
                    raise ValueError(f"met2 spine {net} crosses track {other} at y = {y:.2f}")
    for net in spans:
        heights = {y for y, _, _ in spans[net]}
        if len(heights) > 1 and net not in {n for n, _, _ in SPINES}:
            raise ValueError(f"{net} has tracks at {sorted(heights)} and no spine")


def draw_rails(s, width):
    """Rails with their tap rows, implants and wells, and the supply spines."""
    d = s.d
    count = int((width - 1.1) / 0.5) + 1
    taps = [(width - (count - 1) * 0.5) / 2 + 0.5 * i for i in range(count)]
    spine = {net: x for net, x, layer in SPINES if net in ("VSS", "VDDP")}
    ys = {"VSS": [], "VDDP": []}
    for item in s.items:
        if item["what"] != "rail":
            continue
        y = item["y"]
        ys[item["net"]].append(y)
        d.box(MET1, 0, y - 0.24, width, y + 0.24)
        d.box(TAP, taps[0] - 0.25, y - 0.17, taps[-1] + 0.25, y + 0.17)
        d.box(LI, taps[0] - 0.165, y - 0.085, taps[-1] + 0.165, y + 0.085)
        for x in taps:
            d.square(LICON, x, y, 0.17)
            d.square(MCON, x, y, 0.17)
        x = spine[item["net"]]
        d.via(x, y)
        d.via2(x, y)
    for net, heights in ys.items():
        d.box(MET3, spine[net] - 0.17, min(heights), spine[net] + 0.17, max(heights))

    # implants and wells: bands from rail to rail, split between rows of both types
    bands = []
    for index, item in enumerate(s.items):
        if item["what"] == "rail":
            kind = "ntap" if item["net"] == "VDDP" else "ptap"
            bands.append([item["y"] - 0.295, item["y"] + 0.295, kind])
        elif item["what"] == "row":
            bands.append([item["low"] - 0.2, item["high"] + 0.2, item["kind"]])
    merged = []
    for band in bands:
        if merged and merged[-1][2] == band[2]:
            merged[-1][1] = band[1]
            continue
        if merged:
            middle = (merged[-1][1] + band[0]) / 2
            if merged[-1][2] in ("ptap", "ntap") or band[2] in ("ptap", "ntap"):
                middle = merged[-1][1] if merged[-1][2] in ("ptap", "ntap") else band[0]
            merged[-1][1] = middle
            band[0] = middle
        merged.append(band)
    merged[0][0] = s.items[0]["y"] - 0.295
    for y0, y1, kind in merged:
        d.box(PSDM if kind in ("p", "ptap") else NSDM, 0, y0, width, y1)
    wells = []
    for y0, y1, kind in merged:
        if kind in ("p", "ntap"):
            if wells and abs(wells[-1][1] - y0) < 1e-6:
                wells[-1][1] = y1
            else:
                wells.append([y0, y1])
    for y0, y1 in wells:
        d.box(NWELL, 0, y0, width, y1)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/colslice.gds")
