"""Datasheet curves from signoff's run folders."""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
UNSETTLED = re.compile(r"still moves: C dV/dt = \S+ uA against ([0-9.eE+-]+) uA mean supply current")

# Offset predicted by the Pelgrom relations (Mismatch-driven sizing, section Sense amplifier):
# the NMOS pair as two 2/0.5 instances a side, 4.31 mV, and the PMOS pair 2/0.5, 8.28 mV,
# referred to the input at the overdrive ratio that fits the first amplifier (NMOS pair
# 2.80 mV, PMOS pair 5.86 mV, 3.68 mV measured)
NMOS_PAIR_MV = 4.31
PMOS_PAIR_MV = 8.28
OVERDRIVE_RATIO = math.sqrt(3.68 ** 2 - 2.80 ** 2) / 5.86
PREDICTED_OFFSET_MV = math.hypot(NMOS_PAIR_MV, OVERDRIVE_RATIO * PMOS_PAIR_MV)

LIMIT = dict(color="0.3", linestyle=":", linewidth=1)
STYLE = {"tt": "-", "ss": "--", "ff": "-."}


class PlotError(Exception):
    pass


def figures(folder):
    """Every 'name = number' a run printed, in its deck's log and its script's log."""
    folder = Path(folder)
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise PlotError(f"{logs[0]}: missing")
    found = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            found.setdefault(match.group(1), []).append(value)
    return found


def figure(folder, name):
    """The one value of a figure in a run folder."""
    values = figures(folder).get(name, [])
    if len(values) != 1:
        raise PlotError(f"{folder}: {len(values)} values of {name}, expected 1")
    if not math.isfinite(values[0]):
        raise PlotError(f"{folder}: {name} = {values[0]}")
    return values[0]


def bench_runs(output, bench):
    """Run folders of one bench in a signoff output folder."""
    folder = Path(output) / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise PlotError(f"{folder}: no runs")
    return runs


def conditions(where):
    """Corner and settings of a values.csv 'where' (ss temp=-40.0 vdd=1.62)."""
    corner, *settings = where.split(",")[0].split() or [""]
    if corner not in CORNERS:
        raise PlotError(f"{where!r}: no corner")
    values = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            equals = ""
        if not equals:
            raise PlotError(f"{where!r}: garbled setting {setting!r}")
    return corner, values


def sweep(output, row):
    """{(corner, temp, vdd): value} of one row in the values.csv of a sweep."""
    path = Path(output) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path}: not a values.csv")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise PlotError(f"{path}:{number}: {len(fields)} fields, expected 5")
            if fields[0] != row:
                continue
            corner, settings = conditions(fields[1])
            try:
                value = float(fields[2])
            except ValueError:
                raise PlotError(f"{path}:{number}: value {fields[2]!r} is not a number")
            key = (corner, settings.get("temp"), settings.get("vdd"))
            if key in found:
                raise PlotError(f"{path}:{number}: {row} twice at {fields[1]}")
            found[key] = value
    if not found:
        raise PlotError(f"{path}: no row {row}")
    return found


def samples(output, bench, name, corner):
    """One figure from every mismatch sample of a bench at a corner, in sample order."""
    runs = [run for run in bench_runs(output, bench) if run.name.startswith(f"{corner}_sample_")]
    if not runs:
        raise PlotError(f"{output}: no {bench} samples at {corner}")
    runs.sort(key=lambda run: int(run.name.rsplit("_", 1)[1]))
    return [figure(run, name) for run in runs]


def read_columns(path):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PlotError(f"{path}: too short")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            for column, field in zip(names, fields):
                columns[column].append(float(field))
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number")
    return columns


def run_temperature(folder):
    """Temperature of a run folder swept by --at temp (ff_temp_-40.0)."""
    match = re.match(r"^(?:tt|ss|ff|sf|fs)_temp_(-?[0-9]+(?:\.[0-9]*)?)$", Path(folder).name)
    if not match:
        raise PlotError(f"{folder}: not a temperature run")
    return float(match.group(1))


def idle_current(folder):
    """(uA, settled) of a sleep run: its figure, or the mean current of a run that the
    settling rule refused, which is drawn apart and never used as a figure."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    text = log.read_text()
    if "idd_ua" in figures(folder):
        return figure(folder, "idd_ua"), True
    match = UNSETTLED.search(text)
    if not match:
        raise PlotError(f"{log}: neither idd_ua nor a settling refusal")
    return float(match.group(1)), False


def mean_sigma(values):
    """Mean and sample standard deviation, as signoff's sigma statistic."""
    if len(values) < 2:
        raise PlotError(f"{len(values)} values, too few for a sigma")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((x - mean) ** 2 for x in values) / (len(values) - 1))


# ------------------------------------------------------------------ plots

def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_access(runs, path):
    fig, axes = plt.subplots(figsize=(5.2, 3.4))
    for corner in ("ss", "tt"):
        output = runs / f"curves_access_{corner}"
        values = sweep(output, "access_ns")
        for vdd, colour in zip((1.62, 1.8, 1.98), ("C3", "C0", "C2")):
            points = sorted((temp, value) for (_, temp, supply), value in values.items() if supply == vdd)
            if len(points) != 3:
                raise PlotError(f"{output}: {len(points)} access runs at {vdd} V, expected 3")
            axes.plot(*zip(*points), STYLE[corner], color=colour, marker="o", markersize=3,
                      label=f"{corner} {vdd:g} V")
    axes.axhline(4.0, **LIMIT)
    axes.axhline(2.5, **LIMIT)
    axes.text(0, 4.0, "limit 4.0 ns", va="bottom", fontsize=7)
    axes.text(0, 2.5, "stretch 2.5 ns", va="bottom", fontsize=7)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("access time (ns)")
    axes.set_ylim(1.0, 4.5)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    axes.grid(alpha=0.3)
    save(fig, path)


def plot_pd_current(runs, path):
    fig, axes = plt.subplots(figsize=(5.2, 3.4))
    for corner, vdd in (("ff", 1.98), ("tt", 1.8)):
        points = sorted((run_temperature(run), *idle_current(run))
                        for run in bench_runs(runs / f"curves_sleep_{corner}", "sleep"))
        line = axes.semilogy([p[0] for p in points], [p[1] for p in points], STYLE[corner],
                             color="C0" if corner == "ff" else "C1", label=f"{corner} {vdd:g} V")[0]
        for temp, current, settled in points:
            axes.plot(temp, current, "o", markersize=5, color=line.get_color(),
                      markerfacecolor=line.get_color() if settled else "white")
    axes.plot([], [], "o", color="0.4", markerfacecolor="white", label="not settled, no figure")
    axes.axhline(2.0, **LIMIT)
    axes.axhline(0.5, **LIMIT)
    axes.text(-38, 2.0, "limit 2 uA", va="bottom", fontsize=7)
    axes.text(-38, 0.5, "stretch 0.5 uA", va="bottom", fontsize=7)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("power-down current (uA)")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3, which="both")
    save(fig, path)


def plot_offset(signoff_run, path):
    corners = ("tt", "ss", "ff", "fs")
    offsets = {corner: samples(signoff_run, "offset", "offset_mv", corner) for corner in corners}
    means = [mean_sigma(values)[0] for values in offsets.values()]
    width = 2.0
    low = math.floor((min(means) - 4 * PREDICTED_OFFSET_MV) / width) * width
    high = math.ceil((max(means) + 4 * PREDICTED_OFFSET_MV) / width) * width
    edges = [low + width * i for i in range(int((high - low) / width) + 1)]
    steps = [low + (high - low) * i / 200 for i in range(201)]

    fig, panels = plt.subplots(1, 4, figsize=(9.5, 2.8), sharey=True)
    for axes, corner in zip(panels, corners):
        mean, sigma = mean_sigma(offsets[corner])
        axes.hist(offsets[corner], bins=edges, color="C0", alpha=0.7, label=f"{len(offsets[corner])} samples")

        # predicted spread about the measured mean: the mean is the drawn slice's systematic part
        scale = len(offsets[corner]) * width / (PREDICTED_OFFSET_MV * math.sqrt(2 * math.pi))
        curve = [scale * math.exp(-0.5 * ((x - mean) / PREDICTED_OFFSET_MV) ** 2) for x in steps]
        axes.plot(steps, curve, color="C3", label=f"Pelgrom, {PREDICTED_OFFSET_MV:.1f} mV")
        axes.set_title(f"{corner}: mean {mean:+.1f}, sigma {sigma:.2f} mV", fontsize=8)
        axes.set_xlabel("offset (mV)")
        axes.set_xlim(low, high)
        axes.tick_params(labelsize=7)
    panels[0].set_ylabel("samples")
    panels[0].legend(fontsize=6, loc="upper left")
    save(fig, path)


def plot_butterfly(runs, path):
    output = runs / "curves_snm_tt"
    runs = bench_runs(output, "snm")
    if len(runs) != 1:
        raise PlotError(f"{output}: {len(runs)} snm runs, expected the nominal one")
    folder = runs[0]
    curve_a = read_columns(folder / "butterfly_a.txt")
    curve_b = read_columns(folder / "butterfly_b.txt")
    snm = figure(folder, "rsnm_mv")
    fig, axes = plt.subplots(figsize=(3.6, 3.6))
    axes.plot(curve_a["v(q)"], curve_a["v(qb_a)"], color="C0", label="QB from Q")
    axes.plot(curve_b["v(q_b)"], curve_b["v(qb)"], color="C3", label="Q from QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(f"read, tt 1.8 V 27 C: RSNM {snm:.0f} mV", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder holding the curves_* sweeps")
    parser.add_argument("signoff_run", type=Path, help="signoff output folder of sram32.toml with the offset samples")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    args = parser.parse_args(argv)
    plots = [
        ("access.png", lambda path: plot_access(args.runs, path)),
        ("pd_current.png", lambda path: plot_pd_current(args.runs, path)),
        ("offset.png", lambda path: plot_offset(args.signoff_run, path)),
        ("butterfly.png", lambda path: plot_butterfly(args.runs, path)),
    ]
    failed = 0
    for name, draw in plots:
        try:
            draw(args.out / name)
            print(f"wrote {args.out / name}")
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
