"""Characterises the sram32x8 model at one corner, then runs its March C- and compares access."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import sramcheck  # noqa: E402
import stimulus  # noqa: E402

MODEL = ROOT / "model"
SOURCES = [MODEL / "march_tb.sv", ROOT / "rtl" / "sram32x8_model.sv", ROOT / "rtl" / "sram_seq.sv"]

PERIOD_NS = 10.0
COLUMNS = 16                 # columns of the array; the leakage deck carries one
RESTORE_DROOP_V = 0.030      # VDDP counts as restored this close to VDD, the droop a read may cause
TOLERANCE_UA = 1e-9          # the leakage deck's abstol, 1 fA: a current within it is zero

# read deck: the rise, the wordline it opens and the bit Q takes, for each timed read
SLICE_READS = [(15.0, "v(wl15)", 1), (25.0, "v(wl0)", 0)]

# leakage deck: the VSSA sweep and the cells whose nodes must hold through it, (one, zero)
LEAK_SWEEP = "v-sweep"
LEAK_CELLS = [("v(xcolumn.xc0.q)", "v(xcolumn.xc0.qb)"), ("v(xcolumn.xc1.qb)", "v(xcolumn.xc1.q)")]

# whole-macro read: word 30 then word 0 of the checkerboard, Q starting at 0
MACRO_READS = [{"t_clk": 5.0, "before": 0x00, "after": 0xFF},
               {"t_clk": 15.0, "before": 0xFF, "after": 0x00}]

# decks, and the transients each writes with the time they must reach, ns
BLOCK_DECKS = [("read.sp", [("read.txt", 32.0)]), ("restore.sp", [("restore.txt", 100.0)]),
               ("leakage.sp", [("clear.txt", 3.0)])]
MACRO_DECK = ("macro_read.sp", [("macro_read.txt", 21.0)])

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
SLICE_PROBE = re.compile(r"\b(xslice\d+)\.((?:\w+\.)+\w+)")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|could not find|"
                           r"simulation\(s\) aborted|no such vector", re.I | re.M)


class ModelError(Exception):
    pass


class ReadFailed(ModelError):
    """A block read whose signal never crossed: the circuit failed, not the measurement."""


# decks
def subckt_names(text):
    return {m.group(1).lower() for line in text.splitlines() if (m := SUBCKT.match(line))}


def flatten(path):
    """The deck's lines, each include found beside its file put in its place; an include
    that is not there is left for the run folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (Path(path).parent / match.group(1).strip("'\"")).resolve()
            if target.is_file():
                lines += flatten(target)
                continue
        lines.append(line)
    return lines


def drop_cells(lines, names):
    """Every subcircuit of the given names left out: the run's netlist supplies them."""
    kept = []
    skipping = False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        elif ENDS.match(line):
            skipping = False
    if skipping:
        raise ModelError("a subcircuit has no .ends")
    return kept


def flat_slice_probes(line):
    """The drawn slice is its flat extracted netlist, so xslice0.xsa.st becomes xslice0.xsa_st."""
    return SLICE_PROBE.sub(lambda m: m.group(1) + "." + m.group(2).replace(".", "_"), line)


def prepare(deck, folder, header, netlist):
    lines = flatten(deck)
    if not lines or not lines[0].startswith("*"):
        raise ModelError(f"{deck} has no title line")
    body = drop_cells(lines[1:], subckt_names(Path(netlist).read_text()))
    text = [lines[0], f".include {header}", f".include {netlist}"]
    text += [flat_slice_probes(line) for line in body]
    target = Path(folder) / Path(deck).name
    target.write_text("\n".join(text) + "\n")
    return target


def macro_state(vdd_name="vdd"):
    """.ic lines: the checkerboard in every cell, each output latch holding Q at 0."""
    lines = ["* checkerboard in every cell, Q at 0"]
    lines += stimulus.cell_ic(stimulus.checkerboard, vdd_name, "0")
    latch = [f"v(xcore.xslice{bit}.xsa_lb)={{{vdd_name}}} v(xcore.xslice{bit}.xsa_l)=0"
             for bit in range(8)]
    lines.append(".ic " + " ".join(latch))
    return "\n".join(lines) + "\n"


def run_spice(deck, log):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited {result.returncode} on {deck.name}: see {log}")
    failure = SPICE_FAILURE.search(text)
    if failure:
        raise ModelError(f"ngspice on {deck.name}: {failure.group(0).strip()!r}, see {log}")


def load(path, stop_ns):
    waves = sramcheck.load_waves(path)
    if waves["time"][-1] < stop_ns - 1e-3:
        raise ModelError(f"{path} ends at {waves['time'][-1]:.3f} ns, before {stop_ns} ns")
    return waves


def load_table(path, scale):
    """A DC sweep as wrdata writes it: a line of names, then one row a point."""
    try:
        return sramcheck.load_table(path, scale)
    except sramcheck.CheckError as error:
        raise ModelError(str(error)) from None


# figures from the waveforms
def need(t, what, t_clk):
    if t is None:
        raise ReadFailed(f"no {what} in the read at {t_clk:.2f} ns")
    return t


def read_stages(waves, reads, vdd):
    """Stages of the read path at 50% of the supply, ns, each from the read slowest from CLK
    to Q: clock to WLEN, WLEN to the wordline, wordline to SAE (the split), SAE to QI (sense)
    and QI to Q (output)."""
    half = vdd / 2
    slowest = None
    for t_clk, wordline, bit in reads:
        t0 = sramcheck.clock_rise(waves, t_clk, vdd)
        end = t0 + PERIOD_NS / 2
        rising = bool(bit)
        marks = [t0]
        marks.append(need(sramcheck.crossing(waves, "v(wlen)", half, True, t0, end), "WLEN", t0))
        marks.append(need(sramcheck.crossing(waves, wordline, half, True, t0, end), wordline, t0))
        marks.append(need(sramcheck.crossing(waves, "v(sae)", half, True, t0, end), "SAE", t0))
        marks.append(need(sramcheck.crossing(waves, "v(qi0)", half, rising, t0, end), "QI", t0))
        marks.append(need(sramcheck.crossing(waves, "v(q0)", half, rising, t0, end), "Q", t0))
        if any(b < a for a, b in zip(marks, marks[1:])):
            raise ModelError(f"read path stages out of order in the read at {t0:.2f} ns")
        stages = np.diff(marks)
        if slowest is None or stages.sum() > slowest.sum():
            slowest = stages
    if slowest is None:
        raise ModelError("no read to time")
    names = ["T_CLK_WLEN_NS", "T_WORDLINE_NS", "T_SPLIT_NS", "T_SENSE_NS", "T_OUTPUT_NS"]
    return dict(zip(names, (float(s) for s in slowest)))


def restore_time(waves, vdd, droop=RESTORE_DROOP_V):
    """SLEEP's 50% fall to VDDP coming within `droop` of the supply, ns."""
    t_sleep = sramcheck.crossing(waves, "v(sleep)", vdd / 2, False, waves["time"][0])
    if t_sleep is None:
        raise ModelError("SLEEP did not fall")
    t_vddp = sramcheck.crossing(waves, "v(vddp)", vdd - droop, True, t_sleep)
    if t_vddp is None:
        raise ModelError(f"VDDP did not reach {vdd - droop:.3f} V")
    return t_vddp - t_sleep


def clear_time(waves, vdd):
    """QCLR's 50% rise at the sequencer's output buffer to Q's 50% fall, ns."""
    t_clear = sramcheck.crossing(waves, "v(b_qclr)", vdd / 2, True, waves["time"][0])
    if t_clear is None:
        raise ModelError("QCLR did not rise")
    t_q = sramcheck.crossing(waves, "v(q0)", vdd / 2, False, t_clear)
    if t_q is None:
        raise ModelError("Q did not fall after QCLR rose")
    return t_q - t_clear


def balance(v, footer, cells):
    """The VSSA at which the footer carries exactly the cells' current, V: the first point
    where the footer's current overtakes the cells', interpolated in log(footer / cells).
    Far below the crossing, at the cold corners, the footer's current is within the
    simulator's tolerance of zero and may read negative, so only the bracket must be positive."""
    v, footer, cells = (np.asarray(x, dtype=float) for x in (v, footer, cells))
    if np.any(np.diff(v) <= 0):
        raise ModelError("VSSA steps do not rise")
    above = footer - cells
    for k in range(1, len(v)):
        if above[k - 1] < 0 <= above[k]:
            if min(cells[k - 1], cells[k], footer[k]) <= 0:
                raise ModelError(f"an array or footer current is not positive near "
                                 f"{v[k]:.2f} V")
            if footer[k - 1] <= 0:
                share = -above[k - 1] / (above[k] - above[k - 1])
            else:
                low, high = np.log(footer[k - 1] / cells[k - 1]), np.log(footer[k] / cells[k])
                share = -low / (high - low)
            return float(v[k - 1] + (v[k] - v[k - 1]) * share)
    raise ModelError(f"no VSSA from {v[0]:.2f} to {v[-1]:.2f} V at which the footer "
                     "carries the array's leakage")


def column(table, name):
    if name not in table:
        raise ModelError(f"the sweep has no vector {name}")
    return table[name]


def leakage(table, vdd, columns=COLUMNS, cells=LEAK_CELLS):
    """Retention currents, uA, at the settled VSSA: the array (every column from VDD), the
    header into the collapsed VDDP, the power block's drivers and the sequencer's cells."""
    v = column(table, LEAK_SWEEP)
    for one, zero in cells:
        if np.any(column(table, one) < 0.9 * vdd) or np.any(abs(column(table, zero) - v) > 0.05):
            raise ModelError(f"a cell lost its state in the leakage sweep ({one}, {zero})")
    sense = column(table, "i(vsense_array)")
    footer = -column(table, "i(vvssa)") - sense
    settled = balance(v, footer, -sense * columns)
    at = {name: float(np.interp(settled, v, current)) * 1e6 for name, current in
          (("array", -column(table, "i(vdd_array)") * columns),
           ("header", column(table, "i(vvddp_header)")),
           ("power", -column(table, "i(vdd_power)")),
           ("sequencer", -column(table, "i(vdd_sequencer)")))}
    at["drivers"] = at["power"] - at["header"]
    for name in ("array", "header", "drivers", "sequencer"):
        if at[name] < -TOLERANCE_UA:
            raise ModelError(f"the {name} current {at[name]:.3e} uA is negative")
        at[name] = max(at[name], 0.0)
    return {"I_ARRAY_UA": at["array"], "I_HEADER_UA": at["header"],
            "I_DRIVERS_UA": at["drivers"], "I_SEQUENCER_UA": at["sequencer"]}, settled


def macro_access(waves, vdd, reads=MACRO_READS):
    return max(sramcheck.access_times(waves, reads, vdd, PERIOD_NS))


def parse_figures(text, required):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"unparsed figure line: {line!r}") from None
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"no figure {', '.join(missing)} in the output")
    return figures


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError(f"transistor access {transistors} ns is not positive")
    return abs(model - transistors) / transistors * 100.0


def agreement(model_access, transistor_access, missed):
    """The agreement lines. Where the whole macro's read never reached Q, the circuit failed
    the read: no error figure is printed, so the row fails rather than the run."""
    if transistor_access is None:
        return [f"the whole macro's transistor read failed ({missed}): no access_error_pct"]
    return [f"access_transistor_ns = {transistor_access:.6g}",
            f"access_error_pct = {error_pct(model_access, transistor_access):.6g}"]


def default_agreement(default_access, transistor_access):
    """The model as a user instantiates it, with its default parameters, against this corner's
    whole-macro read; with no transistor read there is no error figure, so its row fails."""
    lines = [f"default_access_ns = {default_access:.6g}"]
    if transistor_access is not None:
        error = error_pct(default_access, transistor_access)
        lines.append(f"default_access_error_pct = {error:.6g}")
    return lines


# the model in Icarus
def run_march(params, folder):
    """The March C- bench; each parameter given overrides the bench's default."""
    Path(folder).mkdir(exist_ok=True)
    image = Path(folder) / "march.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "march_tb"]
    command += [f"-Pmarch_tb.{name}={value:.6e}" for name, value in params.items()]
    command += [str(source) for source in SOURCES]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelError(f"iverilog failed: {built.stdout}{built.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=folder)
    (Path(folder) / "march.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"the March C- bench failed: {run.stdout[-2000:]}{run.stderr}")
    return parse_figures(run.stdout, ["march_reads_ok", "access_ns", "wake_ns", "pd_ua"])


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set: run under signoff")
    return {name: os.environ[name] for name in names}


def main(argv):
    # --blocks: the block decks and the model alone, with no whole-macro read
    blocks_only = argv[1:] == ["--blocks"]
    if argv[1:] and not blocks_only:
        raise ModelError(f"unknown arguments {' '.join(argv[1:])}")
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    (folder / "macro_state.sp").write_text(macro_state())

    waves = {}
    for deck, outputs in BLOCK_DECKS + ([] if blocks_only else [MACRO_DECK]):
        target = prepare(MODEL / deck, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        run_spice(target, folder / (target.stem + ".log"))
        for output, stop in outputs:
            waves[output] = load(folder / output, stop)

    # a block read that never reaches Q is the circuit's failure: the model's figures are left
    # out, so their rows fail rather than the run
    try:
        params = read_stages(waves["read.txt"], SLICE_READS, vdd)
    except ReadFailed as error:
        print(f"the block read failed ({error}): no access, wake, power-down or March figure")
        return
    params["T_CLEAR_NS"] = clear_time(waves["clear.txt"], vdd)
    params["T_RESTORE_NS"] = restore_time(waves["restore.txt"], vdd)
    currents, vssa = leakage(load_table(folder / "leakage.txt", LEAK_SWEEP), vdd)
    params |= currents
    if not blocks_only:
        try:
            transistor_access, missed = macro_access(waves["macro_read.txt"], vdd), ""
        except sramcheck.NoSwitch as error:
            transistor_access, missed = None, str(error)

    figures = run_march(params, folder)
    if not blocks_only:
        defaults = run_march({}, folder / "defaults")
    for name, value in params.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"vssa_v = {vssa:.6g}")
    print(f"access_ns = {figures['access_ns']:.6g}")
    if not blocks_only:
        for line in agreement(figures["access_ns"], transistor_access, missed):
            print(line)
        for line in default_agreement(defaults["access_ns"], transistor_access):
            print(line)
    print(f"wake_ns = {figures['wake_ns']:.6g}")
    print(f"pd_ua = {figures['pd_ua']:.6g}")
    print(f"march_reads_ok = {figures['march_reads_ok']:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ModelError, sramcheck.CheckError) as error:
        sys.exit(f"model: {error}")
