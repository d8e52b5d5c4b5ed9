"""Column slice of sram32x8, drawn on klayout.db under sky130A logic rules."""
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
FINGERS = {"xtl": 2, "xpt": 2, "xpc": 2, "xlr0": 2, "xlr1": 2, "xlr2": 2, "xqp": 2}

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
    """Contacts sit at even places of a strip and gates at odd ones; None is a series node."""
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

    # (x, kind, net, length, stagger)
    columns = [(0.145, "c", sequence[0], 0.17, 0)]
    for i, item in enumerate(sequence[1:], 1):
        x, _, _, size, stagger = columns[-1]
        if i % 2:
            _, _, l, _, gate, _ = device(item)
            if sequence[i - 1] is None:
                columns.append((x + max(PITCH, (size + l) / 2 + 0.21), "g", gate, l, 1 - stagger))
            else:
                columns.append((x + max(PITCH, 0.14 + l / 2), "g", gate, l, 0))
        elif item is not None:
            columns.append((x + max(PITCH, 0.14 + size / 2), "c", item, 0.17, 0))
    return columns, devices[0][1], columns[-1][0] + 0.145


def tier(d, x0, y0, strips, spines=(), matched=(), gap=2.4):
    """Periphery tier: VSS rail, NMOS row, PMOS row, VDDP rail, and a met2 track a net.

    Each matched group of nets gets neighbouring tracks, the first and last of one length,
    the second and second last likewise.
    """
    placed = []
    x = x0 + 1.3
    for row, sequence in strips:
        columns, w, length = strip_columns(row, sequence)
        placed.append((row, x, w, length, [(x + c[0],) + c[1:] for c in columns]))
        x += length + 0.45
    x1 = x + 0.85
    wn = max(s[2] for s in placed if s[0] == "n")
    wp = max(s[2] for s in placed if s[0] == "p")
    rails = {"n": "VSS", "p": "VDDP"}
    nets = sorted({c[2] for s in placed for c in s[4]} - set(rails.values()))

    # rows apart far enough for every net's track
    y_ntop = y0 + 0.71 + wn
    while True:
        y_pbot = y_ntop + gap
        y_ntap = y_pbot + wp + 0.3
        y_vddp = y_ntap + 0.17
        low, high = y0 + 0.48 + 0.3, y_vddp - 0.24 - 0.3
        if high - low >= (len(nets) - 1) * TRACK:
            break
        gap += TRACK

    # tracks ordered by where their terminals sit, NMOS side low
    def height(net):
        ys = [y_ntop if s[0] == "n" else y_pbot for s in placed for c in s[4] if c[2] == net]
        return sum(ys) / len(ys)
    order = sorted(nets, key=height)
    for group in matched:
        for net in group[1:]:
            order.remove(net)
        start = order.index(group[0]) + 1
        order[start:start] = group[1:]
    tracks = {net: low + i * TRACK for i, net in enumerate(order)}
    reach = {net: [] for net in nets}

    for row, xs, w, length, columns in placed:
        bottom = y_ntop - w if row == "n" else y_pbot
        d.box(DIFF, xs, bottom, xs + length, bottom + w)
        count = int((w - 0.29) / 0.36 + 1e-6) + 1
        first = bottom + w / 2 - (count - 1) * 0.18
        for x, kind, net, l, stagger in columns:
            if kind == "c":
                ys = [first + i * 0.36 for i in range(count)]
                for y in ys:
                    d.square(LICON, x, y, 0.17)
                    d.square(MCON, x, y, 0.17)
                d.box(LI, x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)
                span = (ys[0] - 0.145, ys[-1] + 0.145)
            else:
                if row == "n":
                    pad = y_ntop + 0.285 + 0.55 * stagger
                    d.box(POLY, x - l / 2, bottom - 0.13, x + l / 2, pad)
                else:
                    pad = y_pbot - 0.33 - 0.55 * stagger
                    d.box(POLY, x - l / 2, pad, x + l / 2, bottom + w + 0.13)
                d.poly_contact(x, pad, max(l, 0.27) / 2)
                d.mcon(x, pad)
                span = (pad - 0.145, pad + 0.145)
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

    # tracks and the met3 spines that leave the tier
    for net, x in spines:
        d.via2(x, tracks[net], "x")
        reach[net] += [x - 0.04, x + 0.04]
    for group in matched:
        for a, b in zip(group, reversed(group)):
            reach[a] = reach[b] = reach[a] + reach[b]
    spans = {}
    for net, xs in reach.items():
        spans[net] = (min(xs) - 0.16, max(xs) + 0.16)
        d.box(MET2, spans[net][0], tracks[net] - 0.14, spans[net][1], tracks[net] + 0.14)

    # rails with their tap rows, wells and implants
    d.box(MET1, x0, y0, x1, y0 + 0.48)
    d.box(MET1, x0, y_vddp - 0.24, x1, y_vddp + 0.24)
    taps = [x0 + 0.55 + 0.5 * i for i in range(int((x1 - x0 - 1.1) / 0.5) + 1)]
    for y in (y0 + 0.07, y_ntap):
        d.box(TAP, taps[0] - 0.25, y, taps[-1] + 0.25, y + 0.34)
        d.box(LI, taps[0] - 0.165, y + 0.085, taps[-1] + 0.165, y + 0.255)
        for x in taps:
            d.square(LICON, x, y + 0.17, 0.17)
            d.square(MCON, x, y + 0.17, 0.17)
    d.box(PSDM, x0, y0 - 0.055, x1, y0 + 0.535)
    d.box(NSDM, x0, y0 + 0.535, x1, y_ntop + 0.2)
    d.box(PSDM, x0, y_pbot - 0.2, x1, y_ntap - 0.125)
    d.box(NSDM, x0, y_ntap - 0.125, x1, y_ntap + 0.465)
    d.box(NWELL, x0, y_pbot - 0.9, x1, y_ntap + 0.55)
    d.box(NPC, x0, y_ntop + 0.1, x1, y_ntop + 1.02)
    d.box(NPC, x0, y_pbot - 1.065, x1, y_pbot - 0.145)
    return {"x1": x1, "top": y_ntap + 0.55, "vss": y0 + 0.24, "vddp": y_vddp, "tracks": tracks,
            "spans": spans}


# column periphery and write driver, left to right; the array sits over the first strips
WRITE_TIER = [
    ("p", ["DL", "xmp0", "BL", "xpc0", "VDDP", "xpc1", "BLB", "xmp1", "DLB"]),
    ("p", ["BL", "xeq", "BLB"]),
    ("n", ["DL", "xmn0", "BL"]),
    ("n", ["BLB", "xmn1", "DLB"]),
    ("p", ["DL", "xh0", "VDDP", "xh1", "DLB"]),
    ("n", ["DLB", "xw1a", None, "xw1b", "VSS", "xw0b", None, "xw0a", "DL"]),
    ("p", ["D2", "xdp8", "VDDP", "xdp7", "D1"]),
    ("n", ["LCLKB", "xcn", "VSS", "xdn7", "D1"]),
    ("p", ["LCLKB", "xcp", "VDDP", "xip0", None, "xip1", "X"]),
    ("n", ["D2", "xdn8", "VSS", "xin0", None, "xin1", "X"]),
    ("p", ["X", "xfp1", None, "xfp0", "VDDP"]),
    ("n", ["X", "xfn1", None, "xfn0", "VSS", "xdn", "DT"]),
    ("p", ["DT", "xdp", "VDDP", "xep", "DF"]),
    ("n", ["DF", "xen", "VSS"]),
]

# sense amplifier: both pairs in common centroid between dummies, the NMOS pair with ST at
# its ends and the PMOS pair with SC, so that ST and SC carry the same diffusion and stubs
SENSE_TIER = [
    ("n", ["R", "xrn", "VSS"]),
    ("p", ["R", "xrp", "VDDP"]),
    ("p", ["DL", "xit", "ST"]),
    ("n", ["VSS", "dummy_n", "VSS"]),
    ("n", ["ST", "xnt0", "TAIL", "xnc0", "SC", "xnc1", "TAIL", "xnt1", "ST"]),
    ("n", ["VSS", "dummy_n", "VSS"]),
    ("p", ["VDDP", "dummy_p", "VDDP"]),
    ("p", ["SC", "xpc", "VDDP", "xpt", "ST", "xpt", "VDDP", "xpc", "SC"]),
    ("p", ["VDDP", "dummy_p", "VDDP"]),
    ("n", ["TAIL", "xtl", "VSS", "xtl", "TAIL"]),
    ("p", ["ST", "xrt0", None, "xrt1", "VDDP", "xrc1", None, "xrc0", "SC"]),
    ("p", ["SC", "xic", "DLB"]),
    ("p", ["VDDP", "xsp", "S"]),
    ("n", ["VSS", "xsn", "S"]),
]

# output latch, its keeper and the QI driver
LATCH_TIER = [
    ("n", ["RB", "xrbn", "VSS"]),
    ("p", ["LEB", "xlep", "VDDP", "xrbp", "RB"]),
    ("n", ["LEB", "xlen", "VSS", "xclr", "L"]),
    ("p", ["VDDP", "xlr0", "LR0", "xlr1", "LR1", "xlr2", "LB", "xlr2", "LR1", "xlr1", "LR0",
           "xlr0", "VDDP"]),
    ("n", ["LB", "xls2", None, "xls1", None, "xls0", "VSS"]),
    ("n", ["LB", "xkn0", "VSS", "xkn1", "L"]),
    ("p", ["LB", "xkp0", "VDDP", "xkp1", "L"]),
    ("n", ["QI", "xqn", "VSS"]),
    ("p", ["QI", "xqp", "VDDP", "xqp", "QI"]),
]


def check_drawn(tiers):
    """Every periphery device of the table drawn as often as it has fingers."""
    drawn = [name for strips in tiers for _, sequence in strips for name in sequence[1::2]]
    for name in DEVICES:
        if name in ("xpg", "xpd", "xpu"):
            continue
        if drawn.count(name) != FINGERS.get(name, 1):
            raise ValueError(f"{name} drawn {drawn.count(name)} times")


PORTS = ["BL", "BLB", "DL", "DLB"] + [f"WL{i}" for i in range(16)] + [
    "PCHB", "SEL", "SELB", "D", "WEN", "LCLK", "SAE", "RDWB", "LE", "QCLR", "QI",
    "VDD", "VDDP", "VSSA", "VSS"]


def main(path):
    check_drawn([WRITE_TIER, SENSE_TIER, LATCH_TIER])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("colslice")
    d = Drawing(layout, top)
    cell, width, height, well, lines = bitcell(layout)
    ends = strap(layout, width, well, lines)

    # write tier at the bottom, the array over its left end, the amplifier beside the array
    ax = 1.3
    sx = ax + width + 2.5
    spine = {"BL": ax + lines["BL"], "BLB": ax + lines["BLB"],
             "DL": sx + 2.0, "DLB": sx + 2.8, "PCHB": sx + 3.6, "R": sx + 4.4, "S": sx + 5.2}
    write = tier(d, 0, 0, WRITE_TIER,
                 [(net, spine[net]) for net in ("DL", "DLB", "PCHB", "BL", "BLB")],
                 [("BL", "BLB"), ("DL", "DLB")])
    sense = tier(d, sx, write["top"] + 0.5, SENSE_TIER,
                 [(net, spine[net]) for net in ("DL", "DLB", "PCHB", "R", "S")],
                 [("R", "ST", "SC", "S"), ("DL", "DLB")])
    latch = tier(d, sx, sense["top"] + 0.5, LATCH_TIER, [(net, spine[net]) for net in ("R", "S")])
    for net, lower, upper in (("DL", write, sense), ("DLB", write, sense), ("PCHB", write, sense),
                              ("R", sense, latch), ("S", sense, latch)):
        d.box(MET3, spine[net] - 0.17, lower["tracks"][net], spine[net] + 0.17, upper["tracks"][net])

    # array: 16 cells, odd rows mirrored so that edge contacts are shared
    ay = write["top"] + 3.2
    for k in range(16):
        if k % 2:
            trans = db.DTrans(db.DTrans.M0, db.DVector(ax, ay + (k + 1) * height))
        else:
            trans = db.DTrans(db.DVector(ax, ay + k * height))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        wl = ay + k * height + (height - 0.395 if k % 2 else 0.395)
        d.label(MET1, ax + width / 2, wl, f"WL{k}")
    top_edge = ay + 16 * height
    top.insert(db.DCellInstArray(ends.cell_index(), db.DTrans(db.DVector(ax, ay))))
    top.insert(db.DCellInstArray(ends.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(ax, top_edge))))

    # bitlines down to the write tier
    for net in ("BL", "BLB"):
        d.box(MET2, spine[net] - 0.13, ay - 2.785, spine[net] + 0.13, ay)
        d.via2(spine[net], ay - 2.6)
        d.box(MET3, spine[net] - 0.17, write["tracks"][net], spine[net] + 0.17, ay - 2.6)
        d.label(MET2, spine[net], top_edge - 0.8, net, 0.26, 0.3)

    # power spines: VSS from the write tier to both tap rows of the array, and VSS and VDDP
    # through the tiers
    for x, ys in ((0.3, [write["vss"], ay - 2.15, top_edge + 2.15]),
                  (sx + 0.3, [write["vss"], sense["vss"], latch["vss"]]),
                  (sx + 0.95, [write["vddp"], sense["vddp"], latch["vddp"]])):
        for y in ys:
            d.via(x, y)
            d.via2(x, y)
        d.box(MET3, x - 0.17, min(ys), x + 0.17, max(ys))
    for y in (ay - 2.15, top_edge + 2.15):
        d.box(MET1, 0.1, y - 0.15, ax + 0.1, y + 0.15)

    # port labels
    d.label(MET2, ax + lines["VDD"], top_edge - 0.8, "VDD", 0.26, 0.3)
    d.label(MET2, ax + lines["VSSA"], top_edge - 0.8, "VSSA", 0.26, 0.3)
    d.label(MET1, write["x1"] - 1.0, write["vddp"], "VDDP")
    d.label(MET1, write["x1"] - 1.0, write["vss"], "VSS")
    for block, nets in ((write, ("DL", "DLB", "PCHB", "SEL", "SELB", "D", "WEN", "LCLK")),
                        (sense, ("SAE", "RDWB")), (latch, ("LE", "QCLR", "QI"))):
        for net in nets:
            d.label(MET2, sum(block["spans"][net]) / 2, block["tracks"][net], net)
    if sorted(d.labels) != sorted(PORTS):
        raise ValueError(f"labels {sorted(d.labels)} are not the ports {sorted(PORTS)}")

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/colslice.gds")
