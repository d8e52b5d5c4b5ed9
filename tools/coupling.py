"""Mirror balance of the extracted slice's wiring capacitance onto its matched pairs."""
import os
import re
import sys

# the slice's nets as the flat extracted netlist names them
NAMES = {"ST": "xsa_st", "SC": "xsa_sc", "S": "xsa_s", "R": "xsa_r", "LEB": "xsa_leb",
         "TAIL": "xsa_tail",
         "DL": "dl", "DLB": "dlb", "BL": "bl", "BLB": "blb", "SAE": "sae", "LE": "le",
         "PCHB": "pchb", "RDWB": "rdwb"}

# R is the inverter on ST, S the one on SC; a clock is its own mirror, and so is TAIL,
# which falls with SAE while the latch decides
MIRROR = {"ST": "SC", "SC": "ST", "DL": "DLB", "DLB": "DL", "BL": "BLB", "BLB": "BL",
          "R": "S", "S": "R", "TAIL": "TAIL"}
CLOCKS = ["SAE", "LE", "LEB", "PCHB", "RDWB"]
PAIRS = [("ST", "SC", "st"), ("DL", "DLB", "dl"), ("BL", "BLB", "bl")]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1)


def read(text):
    """Capacitance in fF between each pair of nets, and every net the netlist names."""
    couplings, nets = {}, set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            if fields and fields[0].lower() == ".subckt":
                nets.update(name.lower() for name in fields[2:])
            continue
        if fields[0][0] in "cC":
            try:
                if len(fields) < 4:
                    raise ValueError(line)
                farads = value(fields[3])
            except ValueError:
                raise NetlistError(f"line {number}: not a capacitor: {line.strip()}")
            a, b = fields[1].lower(), fields[2].lower()
            key = tuple(sorted((a, b)))
            couplings[key] = couplings.get(key, 0.0) + farads * 1e15
            nets.update(key)
        elif fields[0][0] in "xXmM":
            nets.update(name.lower() for name in fields[1:] if "=" not in name)
    missing = sorted(net for net, name in NAMES.items() if name not in nets)
    if missing:
        raise NetlistError(f"the netlist lacks {', '.join(missing)}")
    return couplings


def coupling(couplings, a, b):
    key = tuple(sorted((NAMES[a], NAMES[b])))
    return couplings.get(key, 0.0)


def total(couplings, net):
    name = NAMES[net]
    return sum(c for key, c in couplings.items() if name in key and key[0] != key[1])


def figures(couplings):
    """Worst clock and worst other net onto each pair, and ST's and SC's totals apart."""
    out, notes = {}, []
    for true, comp, tag in PAIRS:
        worst = {"clock": (0.0, None), "other": (0.0, None)}
        for net in CLOCKS + list(MIRROR):
            if net in (true, comp):
                continue
            mirror = MIRROR.get(net, net)
            onto_true = coupling(couplings, net, true)
            onto_comp = coupling(couplings, mirror, comp)
            difference = abs(onto_true - onto_comp)
            group = "clock" if net in CLOCKS else "other"
            notes.append(f"{net} onto {true} {onto_true:.4f} fF, {mirror} onto {comp} "
                         f"{onto_comp:.4f} fF, {difference:.4f} fF apart")
            if worst[group][1] is None or difference > worst[group][0]:
                worst[group] = (difference, net)
        for group, (difference, net) in worst.items():
            out[f"{group}_{tag}_ff"] = difference
            notes.append(f"worst {group} onto {true} and {comp}: {net}")
    st, sc = total(couplings, "ST"), total(couplings, "SC")
    out["total_st_sc_pct"] = 100 * abs(st - sc) / ((st + sc) / 2)
    notes.append(f"ST {st:.3f} fF, SC {sc:.3f} fF in all")
    return out, notes


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("coupling: no netlist named and SIGNOFF_NETLIST unset", file=sys.stderr)
        return 2
    try:
        with open(path) as netlist:
            couplings = read(netlist.read())
    except (OSError, NetlistError) as error:
        print(f"coupling: {path}: {error}", file=sys.stderr)
        return 1
    out, notes = figures(couplings)
    for note in notes:
        print(f"# {note}")
    for name, number in out.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
