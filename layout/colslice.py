"""Column slice of sram32x8, drawn on klayout.db under sky130A logic rules."""
import math
import sys

import klayout.db as db

# every device of the slice: type, w, l, drain, gate, source (um, as in ip/)
DEVICES = {
    # bit cell, left half; the right half swaps BL for BLB and Q for QB
    "xpg": ("n", 0.42, 0.15, "BL", "WL", "Q"),
    "xpd": ("n", 0.84, 0.15, "Q", "QB", "VSSA"),
    "xpu": ("p", 0.42, 0.15, "Q", "QB", "VDD"),

    # column: precharge, equalizer, mux half
    "xpc0": ("p", 1.0, 0.15, "BL", "PCHB", "VDDP"),
    "xpc1": ("p", 1.0, 0.15, "BLB", "PCHB", "VDDP"),
    "xeq": ("p", 0.5, 0.15, "BL", "PCHB", "BLB"),
    "xmn0": ("n", 1.0, 0.15, "BL", "SEL", "DL"),
    "xmp0": ("p", 1.0, 0.15, "BL", "SELB", "DL"),
    "xmn1": ("n", 1.0, 0.15, "BLB", "SEL", "DLB"),
    "xmp1": ("p", 1.0, 0.15, "BLB", "SELB", "DLB"),

    # write driver
    "xcn": ("n", 0.42, 0.15, "LCLKB", "LCLK", "VSS"),
    "xcp": ("p", 0.84, 0.15, "LCLKB", "LCLK", "VDDP"),
    "xdp7": ("p", 0.42, 0.15, "D1", "D", "VDDP"),
    "xdn7": ("n", 0.42, 0.15, "D1", "D", "VSS"),
    "xdp8": ("p", 0.42, 0.15, "D2", "D1", "VDDP"),
    "xdn8": ("n", 0.42, 0.15, "D2", "D1", "VSS"),
    "xip0": ("p", 0.84, 0.15, "XI1", "D2", "VDDP"),
    "xip1": ("p", 0.84, 0.15, "X", "LCLK", "XI1"),
    "xin1": ("n", 0.42, 0.15, "X", "LCLKB", "XI0"),
    "xin0": ("n", 0.42, 0.15, "XI0", "D2", "VSS"),
    "xdn": ("n", 0.42, 0.15, "DT", "X", "VSS"),
    "xdp": ("p", 0.84, 0.15, "DT", "X", "VDDP"),
    "xfp0": ("p", 0.42, 0.15, "XF1", "DT", "VDDP"),
    "xfp1": ("p", 0.42, 0.15, "X", "LCLKB", "XF1"),
    "xfn1": ("n", 0.42, 0.15, "X", "LCLK", "XF0"),
    "xfn0": ("n", 0.42, 0.15, "XF0", "DT", "VSS"),
    "xen": ("n", 0.42, 0.15, "DF", "DT", "VSS"),
    "xep": ("p", 0.84, 0.15, "DF", "DT", "VDDP"),
    "xw1a": ("n", 2.0, 0.15, "DLB", "WEN", "W1"),
    "xw1b": ("n", 2.0, 0.15, "W1", "DT", "VSS"),
    "xw0a": ("n", 2.0, 0.15, "DL", "WEN", "W0"),
    "xw0b": ("n", 2.0, 0.15, "W0", "DF", "VSS"),
    "xh0": ("p", 0.84, 0.15, "DL", "DLB", "VDDP"),
    "xh1": ("p", 0.84, 0.15, "DLB", "DL", "VDDP"),

    # sense amplifier
    "xit": ("p", 1.0, 0.15, "ST", "RDWB", "DL"),
    "xic": ("p", 1.0, 0.15, "SC", "RDWB", "DLB"),
    "xnt0": ("n", 4.0, 0.5, "ST", "SC", "TAIL"),
    "xnt1": ("n", 4.0, 0.5, "ST", "SC", "TAIL"),
    "xnc0": ("n", 4.0, 0.5, "SC", "ST", "TAIL"),
    "xnc1": ("n", 4.0, 0.5, "SC", "ST", "TAIL"),
    "xpt": ("p", 4.0, 0.5, "ST", "SC", "VDDP"),
    "xpc": ("p", 4.0, 0.5, "SC", "ST", "VDDP"),
    "xrt1": ("p", 2.0, 0.15, "rt", "SAE", "VDDP"),
    "xrt0": ("p", 2.0, 0.15, "ST", "PCHB", "rt"),
    "xrc1": ("p", 2.0, 0.15, "rc", "SAE", "VDDP"),
    "xrc0": ("p", 2.0, 0.15, "SC", "PCHB", "rc"),
    "xtl": ("n", 6.0, 0.15, "TAIL", "SAE", "VSS"),
    "xsn": ("n", 0.42, 0.15, "S", "SC", "VSS"),
    "xsp": ("p", 3.0, 0.15, "S", "SC", "VDDP"),
    "xrn": ("n", 0.42, 0.15, "R", "ST", "VSS"),
    "xrp": ("p", 3.0, 0.15, "R", "ST", "VDDP"),
    "xrbn": ("n", 2.0, 0.15, "RB", "R", "VSS"),
    "xrbp": ("p", 2.0, 0.15, "RB", "R", "VDDP"),
    "xlen": ("n", 1.0, 0.15, "LEB", "LE", "VSS"),
    "xlep": ("p", 2.0, 0.15, "LEB", "LE", "VDDP"),
    "xls2": ("n", 2.0, 0.15, "LB", "LE", "LS1"),
    "xls1": ("n", 2.0, 0.15, "LS1", "S", "LS0"),
    "xls0": ("n", 2.0, 0.15, "LS0", "RB", "VSS"),
    "xlr2": ("p", 6.0, 0.15, "LB", "LEB", "LR1"),
    "xlr1": ("p", 6.0, 0.15, "LR1", "RB", "LR0"),
    "xlr0": ("p", 6.0, 0.15, "LR0", "S", "VDDP"),
    "xclr": ("n", 1.0, 0.15, "L", "QCLR", "VSS"),
    "xkn0": ("n", 0.42, 1.0, "LB", "L", "VSS"),
    "xkp0": ("p", 0.42, 1.0, "LB", "L", "VDDP"),
    "xkn1": ("n", 0.42, 0.15, "L", "LB", "VSS"),
    "xkp1": ("p", 0.42, 0.15, "L", "LB", "VDDP"),
    "xqn": ("n", 3.0, 0.15, "QI", "LB", "VSS"),
    "xqp": ("p", 4.0, 0.15, "QI", "LB", "VDDP"),
}

# fingers of the wider devices, each finger a device of w / fingers
FINGERS = {"xtl": 2, "xpt": 2, "xpc": 2, "xlr0": 2, "xlr1": 2, "xlr2": 2}

# dummies at the ends of the amplifier's pairs, every terminal on the rail; LVS drops them
DUMMIES = {
    "dummy_n": ("n", 4.0, 0.5, "VSS", "VSS", "VSS"),
    "dummy_p": ("p", 2.0, 0.5, "VDDP", "VDDP", "VDDP"),
}


def device(name):
    """Type, finger width, length, drain, gate, source of one drawn finger."""
    if name in DUMMIES:
        return DUMMIES[name]
    kind, w, l, drain, gate, source = DEVICES[name]
    return kind, w / FINGERS.get(name, 1), l, drain, gate, source


# layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, LI, MCON = (66, 44), (95, 20), (67, 20), (67, 44)
MET1, VIA, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM = (93, 44), (94, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# column pitch of contacts and gates in the periphery: room for a 0.26 um met1 stub each
PITCH = 0.45
TRACK = 0.5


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
    _, wpg, lpg, *_ = DEVICES["xpg"]
    _, wpd, l, *_ = DEVICES["xpd"]
    _, wpu, lpu, *_ = DEVICES["xpu"]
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


def strip_columns(row, sequence):
    """Contacts and gates of one diffusion strip on the slot grid; None is a series node."""
    devices = [device(name) for name in sequence[1::2]]
    if {dev[0] for dev in devices} != {row} or len({dev[1] for dev in devices}) != 1:
        raise ValueError(f"strip {sequence} mixes types or widths")
    if sequence[0] is None or sequence[-1] is None:
        raise ValueError(f"strip {sequence} must end on contacts")
    for i in range(1, len(sequence), 2):
        _, _, _, drain, _, source = device(sequence[i])
        ends = {sequence[i - 1], sequence[i + 1]} - {None}
        if not ends <= {drain, source}:
            raise ValueError(f"{sequence[i]} drawn between {ends}, not {drain} and {source}")
    for i in range(2, len(sequence) - 1, 2):
        if sequence[i] is None:
            left, right = device(sequence[i - 1]), device(sequence[i + 1])
            if len({left[3], left[5]} & {right[3], right[5]}) != 1:
                raise ValueError(f"{sequence[i - 1]} and {sequence[i + 1]} share no single node")

    def slots(distance):
        return math.ceil(distance / PITCH - 1e-6)

    # (slot, kind, net, length, stagger)
    columns = [(0, "c", sequence[0], 0.17, 0)]
    for i, item in enumerate(sequence[1:], 1):
        slot, _, _, size, stagger = columns[-1]
        if i % 2:
            _, _, l, _, gate, _ = device(item)
            if sequence[i - 1] is None:
                columns.append((slot + slots((size + l) / 2 + 0.21), "g", gate, l, 1 - stagger))
            else:
                columns.append((slot + slots(0.14 + l / 2), "g", gate, l, 0))
        elif item is not None:
            columns.append((slot + slots(0.14 + size / 2), "c", item, 0.17, 0))
    return columns, devices[0][1]


def order_tracks(nets, height, below, matched):
    """Groups of nets bottom up, every pair in below kept in order; a matched group is one."""
    unit = {net: (net,) for net in nets}
    for group in matched:
        for net in group:
            unit[net] = tuple(group)
    units = set(unit.values())
    after = {u: set() for u in units}
    for a, b in below:
        if unit[a] == unit[b]:
            if unit[a].index(a) > unit[a].index(b):
                raise ValueError(f"matched group {unit[a]} puts {a} over {b}")
        else:
            after[unit[a]].add(unit[b])
    waiting = {u: sum(u in later for later in after.values()) for u in units}
    order = []
    while units:
        ready = [u for u in units if waiting[u] == 0]
        if not ready:
            raise ValueError(f"track order has a cycle among {sorted(units)}")
        first = min(ready, key=lambda u: (sum(map(height, u)) / len(u), u))
        units.remove(first)
        order.append(first)
        for later in after[first]:
            waiting[later] -= 1
    return order


def tier(d, y0, width, strips, spines, matched=()):
    """Periphery tier across the slice: VSS rail, NMOS row, PMOS row, VDDP rail.

    Both rows share one grid of slots, and an int in a row's list skips that many slots.
    Where the rows share a slot, the NMOS column's met2 track must lie below the PMOS
    column's, so the tracks are ordered to suit.
    """
    count = int((width - 0.99) / PITCH + 1e-6) + 1
    origin = (width - (count - 1) * PITCH) / 2
    cursor = {"n": 0, "p": 0}
    placed = []
    for row, sequence in strips:
        if isinstance(sequence, int):
            cursor[row] += sequence
            continue
        columns, w = strip_columns(row, sequence)
        start = cursor[row]
        placed.append((row, w, [(origin + (start + c[0]) * PITCH, start + c[0]) + c[1:]
                                for c in columns]))
        cursor[row] = start + columns[-1][0] + 2
    for row, used in cursor.items():
        if used - 1 > count:
            raise ValueError(f"{row} row needs {used - 1} slots of {count}")
    wn = max(s[1] for s in placed if s[0] == "n")
    wp = max(s[1] for s in placed if s[0] == "p")
    rails = {"n": "VSS", "p": "VDDP"}
    nets = sorted({c[3] for s in placed for c in s[2]} - set(rails.values()))

    for gap in [2.4 + TRACK * i for i in range(len(nets) + 1)]:
        fit = arrange(y0, placed, nets, rails, wn, wp, gap, matched)
        if fit:
            break
    else:
        raise ValueError(f"no track order fits the tier at y = {y0:.2f}")
    y_ntop, y_pbot, tracks, terminals = fit
    y_ntap = y_pbot + wp + 0.3
    y_vddp = y_ntap + 0.17
    reach = {net: [] for net in nets}

    for row, w, columns in placed:
        bottom = y_ntop - w if row == "n" else y_pbot
        d.box(DIFF, columns[0][0] - 0.145, bottom, columns[-1][0] + 0.145, bottom + w)
        for x, slot, kind, net, l, stagger in columns:
            span = terminals[row, slot]
            if kind == "c":
                ys = contact_rows(bottom, w)
                for y in ys:
                    d.square(LICON, x, y, 0.17)
                    d.square(MCON, x, y, 0.17)
                d.box(LI, x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)
            else:
                pad = (span[0] + span[1]) / 2
                if row == "n":
                    d.box(POLY, x - l / 2, bottom - 0.13, x + l / 2, pad)
                else:
                    d.box(POLY, x - l / 2, pad, x + l / 2, bottom + w + 0.13)
                d.poly_contact(x, pad, max(l, 0.27) / 2)
                d.mcon(x, pad)
            if net == rails[row]:
                rail = (y0, y0 + 0.48) if row == "n" else (y_vddp - 0.24, y_vddp + 0.24)
                d.box(MET1, x - 0.13, min(span[0], rail[0]), x + 0.13, max(span[1], rail[1]))
            elif net in rails.values():
                raise ValueError(f"{net} on the wrong row at x = {x:.2f}")
            else:
                y = tracks[net]
                d.box(MET1, x - 0.13, min(span[0], y - 0.16), x + 0.13, max(span[1], y + 0.16))
                d.via(x, y, "y", "x")
                reach[net].append(x)

    # tracks, and the via2 of each met3 spine that reaches them
    for net in nets:
        if net in spines:
            d.via2(spines[net], tracks[net], "x")
            reach[net] += [spines[net] - 0.04, spines[net] + 0.04]
    for group in matched:
        for a, b in zip(group, reversed(group)):
            reach[a] = reach[b] = reach[a] + reach[b]
    spans = {}
    for net, xs in reach.items():
        spans[net] = (min(xs) - 0.16, max(xs) + 0.16)
        d.box(MET2, spans[net][0], tracks[net] - 0.14, spans[net][1], tracks[net] + 0.14)

    # rails with their tap rows, wells and implants
    d.box(MET1, 0, y0, width, y0 + 0.48)
    d.box(MET1, 0, y_vddp - 0.24, width, y_vddp + 0.24)
    taps = [0.55 + 0.5 * i for i in range(int((width - 1.1) / 0.5) + 1)]
    for y in (y0 + 0.07, y_ntap):
        d.box(TAP, taps[0] - 0.25, y, taps[-1] + 0.25, y + 0.34)
        d.box(LI, taps[0] - 0.165, y + 0.085, taps[-1] + 0.165, y + 0.255)
        for x in taps:
            d.square(LICON, x, y + 0.17, 0.17)
            d.square(MCON, x, y + 0.17, 0.17)
    d.box(PSDM, 0, y0 - 0.055, width, y0 + 0.535)
    d.box(NSDM, 0, y0 + 0.535, width, y_ntop + 0.2)
    d.box(PSDM, 0, y_pbot - 0.2, width, y_ntap - 0.125)
    d.box(NSDM, 0, y_ntap - 0.125, width, y_ntap + 0.465)
    d.box(NWELL, 0, y_pbot - 0.9, width, y_ntap + 0.55)
    d.box(NPC, 0, y_ntop + 0.1, width, y_ntop + 1.02)
    d.box(NPC, 0, y_pbot - 1.065, width, y_pbot - 0.145)
    return {"top": y_ntap + 0.55, "vss": y0 + 0.24, "vddp": y_vddp, "tracks": tracks,
            "spans": spans}


def contact_rows(bottom, w):
    count = int((w - 0.29) / 0.36 + 1e-6) + 1
    first = bottom + w / 2 - (count - 1) * 0.18
    return [first + i * 0.36 for i in range(count)]


def arrange(y0, placed, nets, rails, wn, wp, gap, matched):
    """Rows and tracks for one gap between the rows, or None where the tracks do not fit."""
    y_ntop = y0 + 0.71 + wn
    y_pbot = y_ntop + gap
    y_vddp = y_pbot + wp + 0.47
    low, high = y0 + 0.78, y_vddp - 0.54

    # each column's own metal: its contacts, or its gate pad
    terminals, nets_at = {}, {}
    for row, w, columns in placed:
        bottom = y_ntop - w if row == "n" else y_pbot
        for x, slot, kind, net, l, stagger in columns:
            if kind == "c":
                ys = contact_rows(bottom, w)
                span = (ys[0] - 0.145, ys[-1] + 0.145)
            elif row == "n":
                span = (y_ntop + 0.14 + 0.55 * stagger, y_ntop + 0.43 + 0.55 * stagger)
            else:
                span = (y_pbot - 0.475 - 0.55 * stagger, y_pbot - 0.185 - 0.55 * stagger)
            terminals[row, slot] = span
            nets_at[row, slot] = net

    # where the rows share a slot: floors, ceilings and an order for the tracks
    floor = {net: low for net in nets}
    ceiling = {net: high for net in nets}
    below = set()
    for (row, slot), lower in nets_at.items():
        upper = nets_at.get(("p", slot)) if row == "n" else None
        if upper is None or upper == lower:
            continue
        if upper != rails["p"]:
            floor[upper] = max(floor[upper], terminals["n", slot][1] + 0.3)
        if lower != rails["n"]:
            ceiling[lower] = min(ceiling[lower], terminals["p", slot][0] - 0.3)
        if upper != rails["p"] and lower != rails["n"]:
            below.add((lower, upper))

    def height(net):
        ys = [sum(terminals[key]) / 2 for key, other in nets_at.items() if other == net]
        return sum(ys) / len(ys)

    tracks, y = {}, low - TRACK
    for unit in order_tracks(nets, height, below, matched):
        y += TRACK
        while any(y + i * TRACK < floor[net] - 1e-6 for i, net in enumerate(unit)):
            y += TRACK
        for net in unit:
            if y > min(ceiling[net], high) + 1e-6:
                return None
            tracks[net] = y
            y += TRACK
        y -= TRACK
    return y_ntop, y_pbot, tracks, terminals


# column: precharge, equalizer and mux half over the write pull-downs, the holder and DF
COLUMN_TIER = [
    ("p", ["DL", "xmp0", "BL", "xpc0", "VDDP", "xpc1", "BLB", "xmp1", "DLB"]),
    ("p", ["BL", "xeq", "BLB"]),
    ("p", ["DL", "xh0", "VDDP", "xh1", "DLB"]),
    ("p", ["VDDP", "xep", "DF"]),
    ("n", ["DL", "xmn0", "BL"]),
    ("n", 3),
    ("n", ["BLB", "xmn1", "DLB"]),
    ("n", ["DLB", "xw1a", None, "xw1b", "VSS", "xw0b", None, "xw0a", "DL"]),
    ("n", 3),
    ("n", ["VSS", "xen", "DF"]),
]

# write data latch, each NMOS stack under its PMOS stack
WRITE_TIER = [
    ("p", ["D1", "xdp7", "VDDP", "xdp8", "D2"]),
    ("p", ["LCLKB", "xcp", "VDDP", "xip0", None, "xip1", "X"]),
    ("p", 2),
    ("p", ["VDDP", "xdp", "DT"]),
    ("p", ["X", "xfp1", None, "xfp0", "VDDP"]),
    ("n", ["D1", "xdn7", "VSS", "xdn8", "D2"]),
    ("n", ["LCLKB", "xcn", "VSS", "xin0", None, "xin1", "X", "xfn1", None, "xfn0", "VSS", "xdn",
           "DT"]),
]

# isolation and reset of ST and SC, in mirror image, with the S and R inverters
SENSE_TIER = [
    ("p", ["DL", "xit", "ST"]),
    ("p", ["ST", "xrt0", None, "xrt1", "VDDP", "xrc1", None, "xrc0", "SC"]),
    ("p", ["SC", "xic", "DLB"]),
    ("p", ["R", "xrp", "VDDP", "xsp", "S"]),
    ("n", ["RB", "xrbn", "VSS"]),
    ("n", 12),
    ("n", ["R", "xrn", "VSS", "xsn", "S"]),
]

# the latch: both pairs in common centroid between dummies, the NMOS pair with ST at its ends
# and the PMOS pair with SC, so that ST and SC carry the same diffusion and stubs
PAIR_TIER = [
    ("n", ["VSS", "dummy_n", "VSS"]),
    ("n", ["ST", "xnt0", "TAIL", "xnc0", "SC", "xnc1", "TAIL", "xnt1", "ST"]),
    ("n", ["VSS", "dummy_n", "VSS"]),
    ("n", ["TAIL", "xtl", "VSS", "xtl", "TAIL"]),
    ("p", 2),
    ("p", ["VDDP", "dummy_p", "VDDP"]),
    ("p", ["SC", "xpc", "VDDP", "xpt", "ST", "xpt", "VDDP", "xpc", "SC"]),
    ("p", ["VDDP", "dummy_p", "VDDP"]),
    ("p", ["LEB", "xlep", "VDDP", "xrbp", "RB"]),
]

# output latch, its keeper and the QI driver
LATCH_TIER = [
    ("n", ["VSS", "xls0", None, "xls1", None, "xls2", "LB"]),
    ("n", ["LEB", "xlen", "VSS", "xclr", "L"]),
    ("n", 2),
    ("n", ["LB", "xkn0", "VSS", "xkn1", "L"]),
    ("n", ["QI", "xqn", "VSS"]),
    ("p", ["VDDP", "xlr0", "LR0", "xlr1", "LR1", "xlr2", "LB", "xlr2", "LR1", "xlr1", "LR0",
           "xlr0", "VDDP"]),
    ("p", ["LB", "xkp0", "VDDP", "xkp1", "L"]),
    ("p", ["QI", "xqp", "VDDP"]),
]


def check_drawn(tiers):
    """Every periphery device of the table drawn as often as it has fingers."""
    drawn = [name for strips in tiers for _, sequence in strips
             if not isinstance(sequence, int) for name in sequence[1::2]]
    for name in DEVICES:
        if name in ("xpg", "xpd", "xpu"):
            continue
        if drawn.count(name) != FINGERS.get(name, 1):
            raise ValueError(f"{name} drawn {drawn.count(name)} times")


PORTS = ["BL", "BLB", "DL", "DLB"] + [f"WL{i}" for i in range(16)] + [
    "PCHB", "SEL", "SELB", "D", "WEN", "LCLK", "SAE", "RDWB", "LE", "QCLR", "QI",
    "VDD", "VDDP", "VSSA", "VSS"]


def main(path):
    tiers = [LATCH_TIER, PAIR_TIER, SENSE_TIER, WRITE_TIER, COLUMN_TIER]
    check_drawn(tiers)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("colslice")
    d = Drawing(layout, top)
    cell, pitch, height, well, lines = bitcell(layout)
    ends = strap(layout, pitch, well, lines)
    width = 2 * pitch

    # met3 spines: nets that leave their tier, and the supplies through every tier. PCHB and
    # LEB share a column: LEB's spine ends in the pair tier, below the amplifier tier where
    # PCHB's begins.
    spine = {"BL": lines["BL"], "BLB": lines["BLB"], "VSS": lines["VDD"], "VDDP": 10.8,
             "DL": 1.6, "LE": 2.3, "ST": 3.75, "SC": 4.45, "DLB": 5.9, "SAE": 6.6,
             "LEB": 7.3, "PCHB": 7.3, "R": 8.0, "S": 8.7, "RB": 9.4, "DT": 10.1}
    signals = {net: x for net, x in spine.items() if net not in ("VSS", "VDDP")}

    # tiers bottom up, the column's own under the array. The pair tier can only put ST's track
    # under SC's, so the amplifier tier puts SC under ST and the two nets' stubs even out.
    placed, y = [], 0
    for strips, matched in ((LATCH_TIER, ()), (PAIR_TIER, [("ST", "SC")]),
                            (SENSE_TIER, [("R", "SC", "ST", "S")]),
                            (WRITE_TIER, ()), (COLUMN_TIER, [("BL", "BLB"), ("DL", "DLB")])):
        placed.append(tier(d, y, width, strips, signals, matched))
        y = placed[-1]["top"] + 0.5
    drawn = {}
    for net, x in signals.items():
        ys = [block["tracks"][net] for block in placed if net in block["tracks"]]
        if len(ys) < (1 if net in ("BL", "BLB") else 2):
            raise ValueError(f"spine {net} reaches {len(ys)} tiers")
        for other, (low, high) in drawn.get(x, {}).items():
            if min(ys) < high + 0.3 and max(ys) > low - 0.3:
                raise ValueError(f"spines {net} and {other} overlap at x = {x}")
        drawn.setdefault(x, {})[net] = (min(ys), max(ys))
        d.box(MET3, x - 0.17, min(ys), x + 0.17, max(ys))
    for net in {net for block in placed for net in block["tracks"]} - set(signals):
        if sum(net in block["tracks"] for block in placed) > 1:
            raise ValueError(f"{net} is in more than one tier and has no spine")

    # array over the left half: 16 cells, odd rows mirrored so that edge contacts are shared
    column = placed[-1]
    ay = column["top"] + 3.2
    for k in range(16):
        if k % 2:
            trans = db.DTrans(db.DTrans.M0, db.DVector(0, ay + (k + 1) * height))
        else:
            trans = db.DTrans(db.DVector(0, ay + k * height))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        wl = ay + k * height + (height - 0.395 if k % 2 else 0.395)
        d.label(MET1, pitch / 2, wl, f"WL{k}")
    top_edge = ay + 16 * height
    for trans in (db.DTrans(db.DVector(0, ay)), db.DTrans(db.DTrans.M0, db.DVector(0, top_edge))):
        top.insert(db.DCellInstArray(ends.cell_index(), trans))

    # bitlines down to the column's tier
    for net in ("BL", "BLB"):
        d.box(MET2, spine[net] - 0.13, ay - 2.785, spine[net] + 0.13, ay)
        d.via2(spine[net], ay - 2.6)
        d.box(MET3, spine[net] - 0.17, column["tracks"][net], spine[net] + 0.17, ay - 2.6)
        d.label(MET2, spine[net], top_edge - 0.8, net, 0.26, 0.3)

    # supplies: VSS from every tier to both tap rows of the array, VDDP through the tiers
    for net, ys in (("VSS", [block["vss"] for block in placed] + [ay - 2.15, top_edge + 2.15]),
                    ("VDDP", [block["vddp"] for block in placed])):
        for y in ys:
            d.via(spine[net], y)
            d.via2(spine[net], y)
        d.box(MET3, spine[net] - 0.17, min(ys), spine[net] + 0.17, max(ys))

    # port labels
    d.label(MET2, lines["VDD"], top_edge - 0.8, "VDD", 0.26, 0.3)
    d.label(MET2, lines["VSSA"], top_edge - 0.8, "VSSA", 0.26, 0.3)
    d.label(MET1, width / 2, column["vddp"], "VDDP")
    d.label(MET1, width / 2, column["vss"], "VSS")
    for net in sorted(set(PORTS) - {"BL", "BLB", "VDD", "VSSA", "VDDP", "VSS"} - set(d.labels)):
        if net.startswith("WL"):
            continue
        block = next(block for block in placed if net in block["tracks"])
        d.label(MET2, sum(block["spans"][net]) / 2, block["tracks"][net], net)
    if sorted(d.labels) != sorted(PORTS):
        raise ValueError(f"labels {sorted(d.labels)} are not the ports {sorted(PORTS)}")

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/colslice.gds")
