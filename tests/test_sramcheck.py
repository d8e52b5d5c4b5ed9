"""Known-answer tests of the bench checker."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sramcheck as sc  # noqa: E402

VDD = 1.8


def ramp(t, t0, rise, v0, v1):
    """A linear edge from v0 to v1 starting at t0 (ns), lasting `rise` ns."""
    return np.clip((t - t0) / rise, 0, 1) * (v1 - v0) + v0


def waves_with(t, **vectors):
    w = {"time": t}
    for name, v in vectors.items():
        w[name.replace("_", "(", 1) + ")" if "_" in name else name] = v
    return w


def base(t):
    w = {"time": t, "v(clk)": ramp(t, 10.0, 0.1, 0, VDD), "v(pd)": np.zeros_like(t)}
    for bit in range(8):
        w[f"v(q{bit})"] = np.zeros_like(t)
    return w


T = np.linspace(0, 40, 40001)


def test_crossing_known_time():
    w = {"time": T, "v(x)": ramp(T, 5.0, 1.0, 0, 1.0)}
    assert sc.crossing(w, "v(x)", 0.5, True, 0) == pytest.approx(5.5, abs=1e-3)
    assert sc.crossing(w, "v(x)", 0.5, False, 0) is None


def test_access_known_answer_and_last_bit():
    w = base(T)
    w["v(q0)"] = ramp(T, 12.0, 0.2, 0, VDD)      # 50% at 12.1
    w["v(q3)"] = ramp(T, 13.0, 0.2, 0, VDD)      # 50% at 13.1: the last bit
    acc = [{"t_clk": 10.0, "before": 0, "after": 0b1001}]
    (t,) = sc.access_times(w, acc, VDD, 10.0)
    assert t == pytest.approx(13.1 - 10.05, abs=2e-3)


def test_access_refuses_a_swapped_edge():
    w = base(T)
    w["v(q0)"] = ramp(T, 12.0, 0.2, VDD, 0)      # falls where it must rise
    with pytest.raises(sc.CheckError):
        sc.access_times(w, [{"t_clk": 10.0, "before": 0, "after": 1}], VDD, 10.0)


def test_access_picks_the_worst_read_in_either_order():
    w = base(T)
    w["v(clk)"] = ramp(T, 10.0, 0.1, 0, VDD) - ramp(T, 15, 0.1, 0, VDD) + ramp(T, 20.0, 0.1, 0, VDD)
    w["v(q0)"] = ramp(T, 11.0, 0.2, 0, VDD) - ramp(T, 23.0, 0.2, 0, VDD)
    reads = [{"t_clk": 10.0, "before": 0, "after": 1}, {"t_clk": 20.0, "before": 1, "after": 0}]
    assert max(sc.access_times(w, reads, VDD, 10.0)) == pytest.approx(3.05, abs=2e-3)
    assert max(sc.access_times(w, reads[::-1], VDD, 10.0)) == pytest.approx(3.05, abs=2e-3)


def test_bits_correct_counts_levels_and_rejects_mid_rail():
    w = base(T)
    w["v(q1)"][:] = VDD
    w["v(q2)"][:] = VDD / 2                      # undecided: wrong
    reads = [{"group": "g", "t_strobe": 30.0, "expect": 0b00000110}]
    assert sc.bits_correct(w, reads, ["g"], VDD) == 7
    assert sc.bits_correct(w, reads, ["other"], VDD) == 0


def test_min_of_groups_in_both_orders():
    w = base(T)
    reads = [{"group": "a", "t_strobe": 30.0, "expect": 0x00},
             {"group": "b", "t_strobe": 30.0, "expect": 0x0F}]
    expect = {"period_ns": 10.0, "figures": {"r": ["min", "a", "b"]}, "reads": reads}
    assert sc.figures(expect, w, VDD)["r"] == 4
    expect["figures"]["r"] = ["min", "b", "a"]
    assert sc.figures(expect, w, VDD)["r"] == 4


def test_wake_known_answer_and_quiet_q():
    w = base(T)
    w["v(pd)"] = VDD - ramp(T, 2.0, 0.1, 0, VDD)          # release at 2.05
    w["v(q0)"] = ramp(T, 13.0, 0.2, 0, VDD)               # 50% at 13.1
    wakes = [{"t_release": 2.0, "t_clk": 10.0, "expect": 1}]
    quiet = [{"from": 2.0, "to": 10.0}]
    assert sc.wake_times(w, wakes, quiet, VDD, 10.0)[0] == pytest.approx(11.05, abs=2e-3)
    w["v(q5)"] = ramp(T, 5.0, 0.2, 0, VDD) - ramp(T, 6.0, 0.2, 0, VDD)
    with pytest.raises(sc.CheckError, match="before the first read"):
        sc.wake_times(w, wakes, quiet, VDD, 10.0)


def test_wake_needs_a_rising_bit():
    w = base(T)
    with pytest.raises(sc.CheckError):
        sc.wake_times(w, [{"t_release": 2.0, "t_clk": 10.0, "expect": 0}], [], VDD, 10.0)


def test_average_power_known_answer_and_sign():
    t = np.linspace(0, 100, 1001)
    i = np.where((t > 20) & (t <= 30), -2e-3, -1e-3)       # the source delivers: negative
    w = {"time": t, "i(vdd)": i}
    p = sc.average_power_mw(w, {"from": 10.0, "to": 50.0}, 1.8)
    assert p == pytest.approx(1.8 * (1e-3 * 30 + 2e-3 * 10) / 40 * 1e3, rel=0.01)


def test_settled_current_and_a_moving_rail():
    t = np.linspace(0, 100000, 20001)
    w = {"time": t, "i(vdd)": np.full_like(t, -1e-6),
         "v(x.vddp)": 0.2 * np.exp(-t / 5000.0),
         "v(x.vssa)": 0.4 - 0.1 * np.exp(-t / 5000.0)}
    settle = {"window_ns": 10000.0, "share": 0.02}
    rails = {"v(x.vddp)": 10.0, "v(x.vssa)": 10.0}
    assert sc.settled_current_ua(w, settle, rails) == pytest.approx(1.0, rel=1e-6)
    w["v(x.vssa)"] = 0.4 - 5e-6 * t                         # 5 mV/us on 10 pF: 50 nA, over 2%
    with pytest.raises(sc.CheckError, match="still moves"):
        sc.settled_current_ua(w, settle, rails)


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(sc.CheckError, match="no waveform"):
        sc.load_waves(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(q0)\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(sc.CheckError, match="unparsed"):
        sc.load_waves(bad)
    short = tmp_path / "short.txt"
    short.write_text("time v(q0)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(sc.CheckError, match="rows"):
        sc.load_waves(short)
    nohead = tmp_path / "nohead.txt"
    nohead.write_text("0 0\n1e-9 0\n2e-9 0\n")
    with pytest.raises(sc.CheckError, match="time"):
        sc.load_waves(nohead)


def test_command_line_fails_without_figures(tmp_path):
    tool = Path(__file__).resolve().parent.parent / "tools" / "sramcheck.py"
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, str(tool), "nosuchbench"], env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_collapsed_start_is_checked():
    t = np.linspace(0, 100, 1001)
    w = {"time": t, "v(x.vddp)": np.zeros_like(t), "v(x.vssa)": np.full_like(t, 0.6)}
    collapsed = {"t": 30.0, "low": ["v(x.vddp)"], "high": {"v(x.vssa)": 0.3}}
    sc.check_collapsed(w, collapsed, VDD)
    w["v(x.vddp)"] = ramp(t, 10.0, 5.0, 0, VDD)           # recharged before the release
    with pytest.raises(sc.CheckError, match="collapsed"):
        sc.check_collapsed(w, collapsed, VDD)
    w["v(x.vddp)"] = np.zeros_like(t)
    w["v(x.vssa)"] = np.full_like(t, 0.05)                 # array ground already pulled down
    with pytest.raises(sc.CheckError, match="collapsed"):
        sc.check_collapsed(w, collapsed, VDD)
