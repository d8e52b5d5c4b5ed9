"""Figures of the sram32x8 transistor benches, from the waveforms a deck writes.

Run as a signoff post script: `python3 tools/sramcheck.py BENCH`. It reads the deck's
waves.txt (ngspice wrdata, one time column, vector names on the first line) from
$SIGNOFF_DIR, the expectations that tools/stimulus.py wrote to build/stim/BENCH.json and the
supply from $SIGNOFF_VDD, and prints `name = number` lines. Anything missing, garbled or
undecidable stops it with a message and a non-zero exit, and no figure.
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

HIGH = 0.8      # share of the supply read as a 1
LOW = 0.2       # and as a 0


class CheckError(Exception):
    pass


# waveforms
def load_waves(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CheckError(f"{path}: too few lines for a waveform")
    names = [n.lower() for n in lines[0].split()]
    if not names or names[0] != "time":
        raise CheckError(f"{path}: first line names no time column: {lines[0][:60]!r}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CheckError(f"{path}: unparsed line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise CheckError(f"{path}: rows do not match the {len(names)} named columns")
    waves = {name: data[:, i] for i, name in enumerate(names)}
    waves["time"] = waves["time"] * 1e9            # ns from here on
    if np.any(np.diff(waves["time"]) < 0):
        raise CheckError(f"{path}: time runs backwards")
    return waves


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise CheckError(f"waveform has no vector {name}")
    return waves[key]


def sample(waves, name, t):
    time = waves["time"]
    if t < time[0] or t > time[-1]:
        raise CheckError(f"{name} is not simulated at {t:.3f} ns")
    return float(np.interp(t, time, vector(waves, name)))


def crossing(waves, name, level, rising, after, before=None):
    """First time after `after` at which the vector crosses level in one direction."""
    time = waves["time"]
    v = vector(waves, name)
    start = np.searchsorted(time, after)
    stop = len(time) if before is None else np.searchsorted(time, before, side="right")
    for i in range(max(start, 1), stop):
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            t = time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a)
            if t >= after:
                return float(t)
    return None


def logic(value, vdd):
    if value >= HIGH * vdd:
        return 1
    if value <= LOW * vdd:
        return 0
    return None


def q_name(bit):
    return f"v(q{bit})"


# figures
def bits_correct(waves, reads, groups, vdd):
    count = 0
    for read in reads:
        if read["group"] not in groups:
            continue
        for bit in range(8):
            level = logic(sample(waves, q_name(bit), read["t_strobe"]), vdd)
            count += level == (read["expect"] >> bit) & 1
    return count


def clock_rise(waves, t_clk, vdd):
    t = crossing(waves, "v(clk)", vdd / 2, True, t_clk - 1.0, t_clk + 1.0)
    if t is None:
        raise CheckError(f"no CLK rise near {t_clk:.2f} ns")
    return t


def access_times(waves, accesses, vdd, period):
    """CLK rise at the pin to the last Q bit that changes, at 50%, for each read."""
    times = []
    for access in accesses:
        t0 = clock_rise(waves, access["t_clk"], vdd)
        changed = access["before"] ^ access["after"]
        if not changed:
            continue
        last = t0
        for bit in range(8):
            if not (changed >> bit) & 1:
                continue
            rising = bool((access["after"] >> bit) & 1)
            t = crossing(waves, q_name(bit), vdd / 2, rising, t0, t0 + period)
            if t is None:
                raise CheckError(f"Q{bit} did not switch after the read at {t0:.2f} ns")
            last = max(last, t)
        times.append(last - t0)
    if not times:
        raise CheckError("no read changed Q: no access time")
    return times


def wake_times(waves, wakes, quiet, vdd, period):
    """PD release at the pin to the first read's last rising Q bit at 50% (R7: Q stays
    low from the release until that read's clock edge)."""
    for span in quiet:
        for bit in range(8):
            t = crossing(waves, q_name(bit), LOW * vdd, True, span["from"], span["to"])
            if t is not None:
                raise CheckError(f"Q{bit} moved at {t:.2f} ns, before the first read after a wake")
    times = []
    for wake in wakes:
        t_pd = crossing(waves, "v(pd)", vdd / 2, False, wake["t_release"] - 1.0,
                        wake["t_release"] + 1.0)
        if t_pd is None:
            raise CheckError(f"no PD release near {wake['t_release']:.2f} ns")
        t0 = clock_rise(waves, wake["t_clk"], vdd)
        if not wake["expect"]:
            raise CheckError("the first read after a wake raises no Q bit")
        last = None
        for bit in range(8):
            if (wake["expect"] >> bit) & 1:
                t = crossing(waves, q_name(bit), vdd / 2, True, t0, t0 + period)
                if t is None:
                    raise CheckError(f"Q{bit} did not rise in the first read after the wake "
                                     f"at {t0:.2f} ns")
                last = t if last is None else max(last, t)
        times.append(last - t_pd)
    if not times:
        raise CheckError("no wake in this bench")
    return times


def average_power_mw(waves, window, vdd):
    """Mean supply power over whole cycles; the VDD source's current flows into its + node."""
    time = waves["time"]
    current = -vector(waves, "i(vdd)")
    if window["from"] < time[0] or window["to"] > time[-1]:
        raise CheckError("power window lies outside the simulation")
    keep = (time >= window["from"]) & (time <= window["to"])
    t = np.concatenate(([window["from"]], time[keep], [window["to"]]))
    i = np.interp(t, time, current)
    energy = np.trapezoid(i, t) * vdd        # A ns V
    return energy / (window["to"] - window["from"]) * 1e3


def settled_current_ua(waves, settle, capacitance_pf):
    """Mean supply current over the last window, refused while a rail still moves:
    C dV/dt of each named rail must stay under `share` of the mean current (R11)."""
    time = waves["time"]
    t_end = time[-1]
    start = t_end - settle["window_ns"]
    if start <= time[0]:
        raise CheckError("simulation shorter than the settling window")
    keep = time >= start
    if keep.sum() < 4:
        raise CheckError("too few points in the settling window")
    t = time[keep]
    current = -vector(waves, "i(vdd)")[keep]
    mean = np.trapezoid(current, t) / (t[-1] - t[0])
    if mean <= 0:
        raise CheckError(f"supply current {mean:.3e} A is not positive")
    for rail, c_pf in capacitance_pf.items():
        slope = np.polyfit(t, vector(waves, rail)[keep], 1)[0]      # V/ns
        charge = abs(slope) * 1e9 * c_pf * 1e-12                     # A
        if charge > settle["share"] * mean:
            raise CheckError(f"{rail} still moves: C dV/dt = {charge * 1e6:.4f} uA against "
                             f"{mean * 1e6:.4f} uA mean supply current")
    return mean * 1e6


def check_collapsed(waves, collapsed, vdd):
    """A wake from collapsed rails must still find them collapsed when PD is released."""
    t = collapsed["t"]
    for name in collapsed["low"]:
        value = sample(waves, name, t)
        if value > LOW * vdd / 2:
            raise CheckError(f"{name} is {value:.3f} V at the PD release: not a collapsed start")
    for name, least in collapsed["high"].items():
        value = sample(waves, name, t)
        if value < least:
            raise CheckError(f"{name} is {value:.3f} V at the PD release: not a collapsed start")


def figures(expect, waves, vdd, rails=None):
    out = {}
    if expect.get("collapsed"):
        check_collapsed(waves, expect["collapsed"], vdd)
    period = expect["period_ns"]
    for name, how in expect["figures"].items():
        if how == "wake":
            out[name] = max(wake_times(waves, expect["wakes"], expect["quiet"], vdd, period))
        elif how == "access":
            out[name] = max(access_times(waves, expect["accesses"], vdd, period))
        elif how == "window":
            out[name] = average_power_mw(waves, expect["window"], vdd)
        elif how == "settle":
            out[name] = settled_current_ua(waves, expect["settle"], rails or {})
            for rail in rails or {}:
                out[rail.strip("v()").split(".")[-1] + "_v"] = float(vector(waves, rail)[-1])
        elif how and how[0] == "min":
            out[name] = min(bits_correct(waves, expect["reads"], [g], vdd) for g in how[1:])
        else:
            out[name] = bits_correct(waves, expect["reads"], how, vdd)
    return out


def main(argv):
    if len(argv) < 2:
        raise CheckError("usage: sramcheck.py BENCH [RAIL=PF ...]")
    bench = argv[1]
    rails = {}
    for item in argv[2:]:
        rail, _, value = item.partition("=")
        rails[rail] = float(value)
    run = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run or not vdd:
        raise CheckError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    expect_path = Path(__file__).resolve().parent.parent / "build" / "stim" / f"{bench}.json"
    if not expect_path.is_file():
        raise CheckError(f"no expectations {expect_path}: run make first")
    expect = json.loads(expect_path.read_text())
    waves = load_waves(Path(run) / "waves.txt")
    for name, value in figures(expect, waves, float(vdd), rails).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CheckError as error:
        sys.exit(f"sramcheck: {error}")
