"""Figures of the sram32x8 transistor benches, from the waveforms a deck writes."""
import json
import os
import sys
from pathlib import Path

import numpy as np

from slicenets import slice_net

HIGH = 0.8      # share of the supply read as a 1
LOW = 0.2       # and as a 0

# margin thresholds, as shares of the supply
SAE_DECIDE = 0.5        # the amplifier decides at SAE's 50% rise
WL_OPEN = 0.1           # a wordline counts as open from its 10% rise to its 10% fall
PCHB_OFF = 0.9          # precharge counts as off from PCHB's 90% rise to its 90% fall

# benches that save the sense nodes, timing nets and rails for the margins
MARGIN_BENCHES = {"patterns"}


class CheckError(Exception):
    pass


class NoSwitch(CheckError):
    """A Q bit that had to change did not: the circuit failed the read, the waveform is fine."""


# waveforms
def load_table(path, scale):
    """Named columns of a wrdata file (wr_vecnames, wr_singlescale), the first named `scale`."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CheckError(f"{path}: too few lines for a waveform")
    names = [n.lower() for n in lines[0].split()]
    if not names or names[0] != scale:
        raise CheckError(f"{path}: first line names no {scale} column: {lines[0][:60]!r}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CheckError(f"{path}: unparsed line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise CheckError(f"{path}: rows do not match the {len(names)} named columns")
    return {name: data[:, i] for i, name in enumerate(names)}


def load_waves(path):
    waves = load_table(path, "time")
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
                raise NoSwitch(f"Q{bit} did not switch after the read at {t0:.2f} ns")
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


def mean_current(waves, window):
    """Mean supply current (A) over a window; the VDD source's current flows into its + node."""
    time = waves["time"]
    current = -vector(waves, "i(vdd)")
    if window["from"] < time[0] or window["to"] > time[-1]:
        raise CheckError("current window lies outside the simulation")
    if window["to"] <= window["from"]:
        raise CheckError("current window is empty")
    keep = (time >= window["from"]) & (time <= window["to"])
    t = np.concatenate(([window["from"]], time[keep], [window["to"]]))
    i = np.interp(t, time, current)
    return np.trapezoid(i, t) / (window["to"] - window["from"])


def average_power_mw(waves, window, vdd):
    """Mean supply power over whole cycles."""
    return mean_current(waves, window) * vdd * 1e3


def settled_current_ua(waves, settle, capacitance_pf):
    """Mean supply current over the last window, refused while a rail still moves:
    C dV/dt of each named rail must stay under `share` of the mean current (R11)."""
    time = waves["time"]
    t_end = settle.get("end_ns", time[-1])
    if t_end > time[-1]:
        raise CheckError("settling window ends after the simulation")
    start = t_end - settle["window_ns"]
    if start <= time[0]:
        raise CheckError("simulation shorter than the settling window")
    keep = (time >= start) & (time <= t_end)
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


# margins of the patterns bench
def sense_node(bit, node):
    return slice_net(bit, "xsa", node)


def pulses(waves, name, level):
    """(rise, fall) times of each interval in which the vector is above level."""
    time = waves["time"]
    v = vector(waves, name)
    if v[0] > level or v[-1] > level:
        raise CheckError(f"{name} is above {level:.3f} V at an end of the simulation")
    above = v > level
    starts = np.flatnonzero(~above[:-1] & above[1:])
    ends = np.flatnonzero(above[:-1] & ~above[1:])

    def cross(i):
        return time[i] + (level - v[i]) * (time[i + 1] - time[i]) / (v[i + 1] - v[i])

    return [(float(cross(a)), float(cross(b))) for a, b in zip(starts, ends)]


def real_reads(expect):
    reads = [read for read in expect["reads"] if read.get("addr") is not None]
    if not reads:
        raise CheckError("the bench has no read")
    return reads


def split_at_sense(waves, reads, vdd, period):
    """Least ST - SC at SAE's rise over every read and bit, by the bit read ("one", "zero"),
    positive toward the expected bit (a 1 leaves DL and ST high), each with DL - DLB at that
    same read and bit, in mV."""
    worst = {}
    for read in reads:
        t0 = clock_rise(waves, read["t_clk"], vdd)
        t = crossing(waves, "v(xcore.sae)", SAE_DECIDE * vdd, True, t0, t0 + period)
        if t is None:
            raise CheckError(f"SAE did not rise in the read at {t0:.2f} ns")
        for bit in range(8):
            one = (read["expect"] >> bit) & 1
            sign = 1 if one else -1
            split = sign * (sample(waves, sense_node(bit, "st"), t)
                            - sample(waves, sense_node(bit, "sc"), t))
            line = sign * (sample(waves, f"v(xcore.dl{bit})", t)
                           - sample(waves, f"v(xcore.dlb{bit})", t))
            polarity = "one" if one else "zero"
            if polarity not in worst or split < worst[polarity][0]:
                worst[polarity] = (split, line)
    for polarity in ("one", "zero"):
        if polarity not in worst:
            raise CheckError(f"no read of a {polarity} to take a split from")
    return {key: (split * 1e3, line * 1e3) for key, (split, line) in worst.items()}


def race_margins(waves, vdd):
    """Least time from PCHB's rise to any wordline's rise, and from any wordline's fall to
    PCHB's fall, over every cycle and row, in ps; negative where the edges cross."""
    precharge_off = pulses(waves, "v(xcore.pchb)", PCHB_OFF * vdd)
    before = after = None
    for row in range(16):
        for rise, fall in pulses(waves, f"v(xcore.wl{row})", WL_OPEN * vdd):
            overlap = [(min(fall, b) - max(rise, a), a, b) for a, b in precharge_off]
            shared, a, b = max(overlap, default=(0.0, 0.0, 0.0))
            if shared <= 0:
                raise CheckError(f"WL{row} opened at {rise:.2f} ns with the precharge on")
            before = rise - a if before is None else min(before, rise - a)
            after = b - fall if after is None else min(after, b - fall)
    if before is None:
        raise CheckError("no wordline opened")
    return before * 1e3, after * 1e3


def rail_bounce(waves, reads, vdd, period):
    """Peak of VSSA above VSS and of v(vdd) - VDDP over the read cycles, in mV."""
    time = waves["time"]
    vssa = vector(waves, "v(xcore.vssa)")
    droop = vector(waves, "v(vdd)") - vector(waves, "v(xcore.vddp)")
    rise = sag = -np.inf
    for read in reads:
        t0 = clock_rise(waves, read["t_clk"], vdd)
        if t0 + period > time[-1]:
            raise CheckError(f"the read at {t0:.2f} ns ends after the simulation")
        keep = (time >= t0) & (time <= t0 + period)
        if keep.sum() < 4:
            raise CheckError(f"too few points in the read at {t0:.2f} ns")
        rise = max(rise, float(vssa[keep].max()))
        sag = max(sag, float(droop[keep].max()))
    return rise * 1e3, sag * 1e3


def margins(expect, waves, vdd):
    period = expect["period_ns"]
    reads = real_reads(expect)
    out = {}
    splits = split_at_sense(waves, reads, vdd, period)
    out["split_mv"], out["dl_split_mv"] = min(splits.values())
    out["split_one_mv"] = splits["one"][0]
    out["split_zero_mv"] = splits["zero"][0]
    out["pchb_to_wl_ps"], out["wl_to_pchb_ps"] = race_margins(waves, vdd)
    out["vssa_rise_mv"], out["vddp_droop_mv"] = rail_bounce(waves, reads, vdd, period)
    return out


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
        elif how == "clock_window":
            out[name] = mean_current(waves, expect["clock_window"]) * 1e6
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
        rail, equals, value = item.partition("=")
        if not equals:
            raise CheckError(f"not a RAIL=PF argument: {item!r}")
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
    out = figures(expect, waves, float(vdd), rails)
    if bench in MARGIN_BENCHES:
        out |= margins(expect, waves, float(vdd))
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CheckError as error:
        sys.exit(f"sramcheck: {error}")
