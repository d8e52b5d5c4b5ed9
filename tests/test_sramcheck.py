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


def test_settled_window_ends_where_the_clock_starts():
    t = np.linspace(0, 100000, 20001)
    i = np.where(t > 90000, -5e-6, -1e-6)                 # clock running after 90 us
    w = {"time": t, "i(vdd)": i, "v(x.vddp)": np.zeros_like(t)}
    settle = {"window_ns": 10000.0, "share": 0.02, "end_ns": 90000.0}
    assert sc.settled_current_ua(w, settle, {"v(x.vddp)": 10.0}) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(sc.CheckError, match="after the simulation"):
        sc.settled_current_ua(w, settle | {"end_ns": 100001.0}, {})


def test_clock_window_current_known_answer():
    t = np.linspace(0, 200, 20001)
    period = (t % 10.0) < 1.0                              # 1 ns of 6 uA every 10 ns cycle
    w = {"time": t, "i(vdd)": np.where(period, -6e-6, -1e-6), "v(clk)": np.zeros_like(t),
         "v(pd)": np.zeros_like(t)}
    expect = {"period_ns": 10.0, "clock_window": {"from": 40.0, "to": 200.0},
              "figures": {"idd_clock_ua": "clock_window"}}
    out = sc.figures(expect, w, VDD)
    assert out["idd_clock_ua"] == pytest.approx(1.5, rel=0.01)
    expect["clock_window"] = {"from": 40.0, "to": 210.0}
    with pytest.raises(sc.CheckError, match="outside"):
        sc.figures(expect, w, VDD)
    expect["clock_window"] = {"from": 40.0, "to": 40.0}
    with pytest.raises(sc.CheckError, match="empty"):
        sc.figures(expect, w, VDD)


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


# margins of the patterns bench
M = np.linspace(0, 60, 60001)


def pulse(rise, fall):
    return ramp(M, rise, 0.2, 0, VDD) - ramp(M, fall, 0.2, 0, VDD)


def margin_waves():
    """Two read cycles, CLK at 10 and 30 ns, with quiet sense nodes, data lines and rails."""
    w = {"time": M, "v(vdd)": np.full_like(M, VDD), "v(xcore.vddp)": np.full_like(M, VDD),
         "v(xcore.vssa)": np.zeros_like(M)}
    w["v(clk)"] = (ramp(M, 10.0, 0.1, 0, VDD) - ramp(M, 15.0, 0.1, 0, VDD)
                   + ramp(M, 30.0, 0.1, 0, VDD) - ramp(M, 35.0, 0.1, 0, VDD))
    w["v(xcore.sae)"] = pulse(11.0, 13.0) + pulse(31.0, 33.0)
    w["v(xcore.pchb)"] = pulse(10.2, 15.0) + pulse(30.2, 35.0)
    for row in range(16):
        w[f"v(xcore.wl{row})"] = np.zeros_like(M)
    for bit in range(8):
        for node in ("st", "sc"):
            w[f"v(xcore.xslice{bit}.xsa_{node})"] = np.full_like(M, VDD)
        w[f"v(xcore.dl{bit})"] = np.full_like(M, VDD)
        w[f"v(xcore.dlb{bit})"] = np.full_like(M, VDD)
    return w


def set_split(w, bit, t0, st, sc, dl, dlb):
    """Sense nodes and data lines held at these levels through the read at t0."""
    keep = (M >= t0) & (M < t0 + 4.0)
    w[f"v(xcore.xslice{bit}.xsa_st)"][keep] = st
    w[f"v(xcore.xslice{bit}.xsa_sc)"][keep] = sc
    w[f"v(xcore.dl{bit})"][keep] = dl
    w[f"v(xcore.dlb{bit})"][keep] = dlb


def settled_reads():
    """Both reads with every bit reading a 0 by 150 mV, to be overwritten bit by bit."""
    w = margin_waves()
    for t0 in (10.0, 30.0):
        for bit in range(8):
            set_split(w, bit, t0, 1.5, 1.65, 1.4, 1.6)
    return w


READS = [{"t_clk": 10.0, "addr": 3, "expect": 0x01, "group": "cb"},
         {"t_clk": 30.0, "addr": 4, "expect": 0x00, "group": "cb"}]


def test_split_known_answer_and_sign_rule():
    w = margin_waves()
    set_split(w, 0, 10.0, 1.70, 1.60, 1.65, 1.45)      # a 1: ST high, +100 mV
    set_split(w, 5, 10.0, 1.50, 1.57, 1.40, 1.60)      # a 0: SC high, +70 mV
    set_split(w, 2, 30.0, 1.50, 1.55, 1.50, 1.58)      # a 0: +50 mV, the least
    for bit in (1, 2, 3, 4, 6, 7):
        set_split(w, bit, 10.0, 1.50, 1.65, 1.4, 1.6)   # 0s with 150 mV
    for bit in (0, 1, 3, 4, 5, 6, 7):
        set_split(w, bit, 30.0, 1.50, 1.65, 1.4, 1.6)
    splits = sc.split_at_sense(w, READS, VDD, 10.0)
    assert splits["one"] == pytest.approx((100.0, 200.0), abs=0.01)
    assert splits["zero"] == pytest.approx((50.0, 80.0), abs=0.01)


def test_split_is_negative_for_a_wrong_side():
    w = settled_reads()
    set_split(w, 0, 10.0, 1.60, 1.70, 1.45, 1.65)      # a 1 read with SC above ST
    splits = sc.split_at_sense(w, READS, VDD, 10.0)
    assert splits["one"] == pytest.approx((-100.0, -200.0), abs=0.01)
    assert splits["zero"] == pytest.approx((150.0, 200.0), abs=0.01)


def test_split_picks_the_least_read_of_each_bit_in_either_order():
    reads = [{"t_clk": 10.0, "addr": 3, "expect": 0x01, "group": "cb"},
             {"t_clk": 30.0, "addr": 4, "expect": 0x02, "group": "cb"}]
    w = settled_reads()
    set_split(w, 0, 10.0, 1.68, 1.60, 1.65, 1.45)      # a 1 with 80 mV in the first read
    set_split(w, 1, 30.0, 1.64, 1.60, 1.65, 1.45)      # a 1 with 40 mV in the second
    set_split(w, 5, 10.0, 1.50, 1.56, 1.50, 1.60)      # a 0 with 60 mV in the first
    set_split(w, 6, 30.0, 1.50, 1.53, 1.50, 1.60)      # a 0 with 30 mV in the second
    for order in (reads, reads[::-1]):
        splits = sc.split_at_sense(w, order, VDD, 10.0)
        assert splits["one"][0] == pytest.approx(40.0, abs=0.01)
        assert splits["zero"][0] == pytest.approx(30.0, abs=0.01)
    w["v(xcore.xslice1.xsa_st)"][(M >= 30.0) & (M < 34.0)] = 1.70
    w["v(xcore.xslice0.xsa_st)"][(M >= 10.0) & (M < 14.0)] = 1.62
    for order in (reads, reads[::-1]):
        assert sc.split_at_sense(w, order, VDD, 10.0)["one"][0] == pytest.approx(20.0, abs=0.01)


def test_split_fails_without_a_read_of_each_bit():
    reads = [{"t_clk": 10.0, "addr": 3, "expect": 0x00, "group": "cb"},
             {"t_clk": 30.0, "addr": 4, "expect": 0x00, "group": "cb"}]
    w = settled_reads()
    with pytest.raises(sc.CheckError, match="no read of a one"):
        sc.split_at_sense(w, reads, VDD, 10.0)


def test_split_times_the_rise_of_sae_not_its_fall():
    w = settled_reads()
    set_split(w, 0, 10.0, 1.65, 1.5, 1.6, 1.4)
    # bit 3 reads a 0: 20 mV at SAE's 50% rise (11.1 ns), 300 mV once the latch resolves
    w["v(xcore.xslice3.xsa_sc)"] = np.select([M < 10.9, M < 11.3], [1.65, 1.52], 1.80)
    assert sc.split_at_sense(w, READS[:1], VDD, 10.0)["zero"][0] == pytest.approx(20.0, abs=0.01)
    w["v(xcore.sae)"] = np.zeros_like(M)
    with pytest.raises(sc.CheckError, match="SAE"):
        sc.split_at_sense(w, READS[:1], VDD, 10.0)


def test_race_known_answer():
    w = margin_waves()
    w["v(xcore.wl3)"] = pulse(10.5, 14.5)
    before, after = sc.race_margins(w, VDD)
    assert before == pytest.approx((10.52 - 10.38) * 1e3, abs=2)
    assert after == pytest.approx((15.02 - 14.68) * 1e3, abs=2)


def test_race_picks_the_least_row_in_either_order():
    w = margin_waves()
    wide = pulse(10.5, 14.5)       # 140 and 340 ps
    tight = pulse(30.43, 34.7)    # 70 and 140 ps
    w["v(xcore.wl2)"], w["v(xcore.wl9)"] = wide, tight
    first = sc.race_margins(w, VDD)
    w["v(xcore.wl2)"], w["v(xcore.wl9)"] = tight, wide
    second = sc.race_margins(w, VDD)
    for before, after in (first, second):
        assert before == pytest.approx(70.0, abs=2)
        assert after == pytest.approx(140.0, abs=2)


def test_race_is_negative_when_the_edges_cross():
    w = margin_waves()
    w["v(xcore.wl0)"] = pulse(10.3, 15.0)
    before, after = sc.race_margins(w, VDD)
    assert before == pytest.approx((10.32 - 10.38) * 1e3, abs=2)
    assert after == pytest.approx((15.02 - 15.18) * 1e3, abs=2)


def test_race_refuses_an_inverted_precharge_and_no_pulse():
    w = margin_waves()
    with pytest.raises(sc.CheckError, match="no wordline"):
        sc.race_margins(w, VDD)
    w["v(xcore.wl5)"] = pulse(10.5, 14.5)
    w["v(xcore.pchb)"] = VDD - w["v(xcore.pchb)"]
    with pytest.raises(sc.CheckError):
        sc.race_margins(w, VDD)


def test_rails_known_answer_and_only_in_reads():
    w = margin_waves()
    w["v(xcore.vssa)"] = (0.015 * np.exp(-((M - 11.0) / 0.2) ** 2)
                          + 0.040 * np.exp(-((M - 22.0) / 0.2) ** 2))    # outside every read
    w["v(xcore.vddp)"] = VDD - 0.025 * np.exp(-((M - 16.0) / 0.3) ** 2)
    w["v(vdd)"] = np.full_like(M, VDD) - 0.005 * np.exp(-((M - 16.0) / 0.3) ** 2)
    rise, sag = sc.rail_bounce(w, READS, VDD, 10.0)
    assert rise == pytest.approx(15.0, abs=0.05)
    assert sag == pytest.approx(20.0, abs=0.05)


def test_rails_pick_the_worst_read_in_either_order():
    w = margin_waves()
    w["v(xcore.vssa)"] = (0.012 * np.exp(-((M - 11.0) / 0.2) ** 2)
                          + 0.018 * np.exp(-((M - 31.0) / 0.2) ** 2))
    w["v(xcore.vddp)"] = VDD - (0.028 * np.exp(-((M - 16.0) / 0.3) ** 2)
                                + 0.009 * np.exp(-((M - 36.0) / 0.3) ** 2))
    for reads in (READS, READS[::-1]):
        rise, sag = sc.rail_bounce(w, reads, VDD, 10.0)
        assert rise == pytest.approx(18.0, abs=0.05)
        assert sag == pytest.approx(28.0, abs=0.05)


def test_margins_fail_on_a_missing_vector():
    expect = {"period_ns": 10.0, "reads": READS}
    w = settled_reads()
    w["v(xcore.wl1)"] = pulse(10.5, 14.5)
    assert set(sc.margins(expect, w, VDD)) == {"split_mv", "dl_split_mv", "split_one_mv",
                                               "split_zero_mv", "pchb_to_wl_ps",
                                               "wl_to_pchb_ps", "vssa_rise_mv",
                                               "vddp_droop_mv"}
    for name in ("v(xcore.vssa)", "v(xcore.xslice7.xsa_sc)", "v(xcore.wl12)", "v(xcore.dlb4)"):
        partial = dict(w)
        del partial[name]
        with pytest.raises(sc.CheckError, match="no vector"):
            sc.margins(expect, partial, VDD)


def test_margins_need_a_read():
    held = [{"t_clk": 10.0, "addr": None, "expect": 0, "group": "extra"}]
    with pytest.raises(sc.CheckError, match="no read"):
        sc.margins({"period_ns": 10.0, "reads": held}, margin_waves(), VDD)


def test_a_read_that_never_reaches_q_is_told_apart_from_a_bad_waveform():
    w = base(T)                                     # Q0 stays low where it must rise
    with pytest.raises(sc.NoSwitch):
        sc.access_times(w, [{"t_clk": 10.0, "before": 0, "after": 1}], VDD, 10.0)
    with pytest.raises(sc.CheckError) as caught:     # no CLK rise near 30 ns
        sc.access_times(w, [{"t_clk": 30.0, "before": 0, "after": 1}], VDD, 10.0)
    assert not isinstance(caught.value, sc.NoSwitch)
