"""Known-answer tests of the model's characterisation driver."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise as ch  # noqa: E402

VDD = 1.8
T = np.linspace(0, 50, 50001)


def ramp(t, t0, rise, v0, v1):
    return np.clip((t - t0) / rise, 0, 1) * (v1 - v0) + v0


def read_waves(marks_by_read):
    """Waves of the read deck; each read gives the 50% times of CLK, WLEN, its wordline, SAE,
    QI and Q, with 0.1 ns edges. QI and Q start at the level opposite to the read's bit."""
    w = {"time": T}
    for name in ["v(clk)", "v(wlen)", "v(wl0)", "v(wl1)", "v(sae)", "v(qi0)", "v(q0)"]:
        w[name] = np.zeros_like(T)
    for (t_clk, wordline, bit), marks in marks_by_read:
        for name, t in zip(["v(clk)", "v(wlen)", wordline, "v(sae)"], marks[:4]):
            w[name] = w[name] + ramp(T, t - 0.05, 0.1, 0, VDD) - ramp(T, t + 3.0, 0.1, 0, VDD)
        for name, t in zip(["v(qi0)", "v(q0)"], marks[4:]):
            edge = ramp(T, t - 0.05, 0.1, 0, VDD)
            w[name] = np.where(T < t_clk, w[name], edge if bit else VDD - edge)
    return w


FAST = [10.0, 10.2, 10.4, 10.9, 11.3, 11.5]      # 1.5 ns from CLK to Q
SLOW = [20.0, 20.3, 20.5, 21.1, 21.6, 22.0]      # 2.0 ns
READS = [((10.0, "v(wl0)", 1), FAST), ((20.0, "v(wl1)", 0), SLOW)]


def test_read_stages_known_answer_from_the_slower_read():
    stages = ch.read_stages(read_waves(READS), [r for r, _ in READS], VDD)
    expected = np.diff(SLOW)
    assert list(stages) == ["T_CLK_WLEN_NS", "T_WORDLINE_NS", "T_SPLIT_NS", "T_SENSE_NS",
                            "T_OUTPUT_NS"]
    assert list(stages.values()) == pytest.approx(expected, abs=2e-3)
    assert sum(stages.values()) == pytest.approx(2.0, abs=3e-3)


def test_read_stages_pick_the_slower_read_in_either_order():
    slow_first = [((10.0, "v(wl1)", 0), [m - 10 for m in SLOW]),
                  ((20.0, "v(wl0)", 1), [m + 10 for m in FAST])]
    stages = ch.read_stages(read_waves(slow_first), [r for r, _ in slow_first], VDD)
    assert list(stages.values()) == pytest.approx(np.diff(SLOW), abs=2e-3)


def test_read_stages_refuse_a_q_edge_of_the_wrong_sense():
    swapped = [((10.0, "v(wl0)", 1), FAST)]
    w = read_waves(swapped)
    w["v(q0)"] = VDD - w["v(q0)"]
    with pytest.raises(ch.ModelError):
        ch.read_stages(w, [swapped[0][0]], VDD)


def test_a_read_that_never_reaches_q_is_the_circuits_failure():
    stuck = [((10.0, "v(wl0)", 1), FAST)]
    w = read_waves(stuck)
    w["v(q0)"] = np.zeros_like(T)
    with pytest.raises(ch.ReadFailed, match="no Q in the read at 10.00 ns"):
        ch.read_stages(w, [stuck[0][0]], VDD)
    w = read_waves(stuck)
    w["v(sae)"] = np.zeros_like(T)
    with pytest.raises(ch.ReadFailed, match="no SAE"):
        ch.read_stages(w, [stuck[0][0]], VDD)


def test_read_stages_refuse_stages_out_of_order():
    late_wlen = [((10.0, "v(wl0)", 1), [10.0, 10.5, 10.4, 10.9, 11.3, 11.5])]
    with pytest.raises(ch.ModelError) as refused:
        ch.read_stages(read_waves(late_wlen), [late_wlen[0][0]], VDD)
    assert not isinstance(refused.value, ch.ReadFailed)


def test_read_stages_refuse_a_missing_vector():
    w = read_waves(READS)
    del w["v(sae)"]
    with pytest.raises(ch.sramcheck.CheckError) as refused:
        ch.read_stages(w, [r for r, _ in READS], VDD)
    assert not isinstance(refused.value, ch.ReadFailed)


def test_restore_time_known_answer():
    w = {"time": T, "v(sleep)": ramp(T, 2.0, 0.1, VDD, 0),           # 50% at 2.05 ns
         "v(vddp)": ramp(T, 2.0, 10.0, 0, VDD)}                       # 1.77 V at 11.833 ns
    assert ch.restore_time(w, VDD) == pytest.approx(2.0 + 10 * 1.77 / 1.8 - 2.05, abs=2e-3)
    assert ch.restore_time(w, VDD, droop=0.9) == pytest.approx(7.0 - 2.05, abs=2e-3)


def test_restore_time_fails_when_vddp_stays_low_or_sleep_rises():
    w = {"time": T, "v(sleep)": ramp(T, 2.0, 0.1, VDD, 0), "v(vddp)": ramp(T, 2.0, 10.0, 0, 1.6)}
    with pytest.raises(ch.ModelError):
        ch.restore_time(w, VDD)
    w = {"time": T, "v(sleep)": ramp(T, 2.0, 0.1, 0, VDD), "v(vddp)": ramp(T, 2.0, 10.0, 0, VDD)}
    with pytest.raises(ch.ModelError):
        ch.restore_time(w, VDD)


def test_clear_time_known_answer_and_wrong_edge():
    w = {"time": T, "v(b_qclr)": ramp(T, 1.0, 0.1, 0, VDD), "v(q0)": ramp(T, 1.3, 0.2, VDD, 0)}
    assert ch.clear_time(w, VDD) == pytest.approx(1.4 - 1.05, abs=2e-3)
    w["v(q0)"] = ramp(T, 1.3, 0.2, 0, VDD)
    with pytest.raises(ch.ModelError):
        ch.clear_time(w, VDD)


# the footer's current rises with VSSA, the cells' falls: they meet at v = 0.45 V
V = np.arange(0.1, 1.0001, 0.05)


def footer_current(v):
    return 1e-9 * np.exp((v - 0.45) / 0.05)


def cell_current(v):
    return 1e-9 * np.exp(-(v - 0.45) / 0.2)


def test_balance_known_answer():
    assert ch.balance(V, footer_current(V), cell_current(V)) == pytest.approx(0.45, abs=1e-3)
    shifted = ch.balance(V, footer_current(V) / 2, cell_current(V))
    assert shifted == pytest.approx(0.45 + math.log(2) / (1 / 0.05 + 1 / 0.2), abs=2e-3)


def test_balance_refuses_no_crossing_and_a_swapped_pair():
    with pytest.raises(ch.ModelError):
        ch.balance(V, footer_current(V) * 1e-9, cell_current(V))
    with pytest.raises(ch.ModelError):
        ch.balance(V, cell_current(V), footer_current(V))
    with pytest.raises(ch.ModelError):
        ch.balance(V, -footer_current(V), cell_current(V))
    with pytest.raises(ch.ModelError):
        ch.balance(V, footer_current(V), -cell_current(V))


def test_balance_passes_a_footer_current_lost_in_tolerance_far_below():
    footer = footer_current(V)
    footer[:3] = -1e-15
    assert ch.balance(V, footer, cell_current(V)) == pytest.approx(0.45, abs=1e-3)


def leak_table(cells_hold=True):
    """A sweep in which one column sends cell_current out of VSSA and draws twice it from VDD;
    the footer sinks footer_current; header 2 nA, drivers 1 nA, sequencer 0.5 nA."""
    sense = -cell_current(V) / 16
    table = {"v-sweep": V,
             "i(vsense_array)": sense,
             "i(vvssa)": -(footer_current(V) + sense),
             "i(vdd_array)": 2 * sense,
             "i(vvddp_header)": np.full_like(V, 2e-9),
             "i(vdd_power)": np.full_like(V, -3e-9),
             "i(vdd_sequencer)": np.full_like(V, -0.5e-9)}
    for one, zero in ch.LEAK_CELLS:
        table[one] = np.full_like(V, VDD)
        table[zero] = V.copy()
    if not cells_hold:
        table[ch.LEAK_CELLS[1][0]][5] = 0.9
    return table


def test_leakage_known_answer():
    currents, vssa = ch.leakage(leak_table(), VDD)
    assert vssa == pytest.approx(0.45, abs=1e-3)
    assert currents["I_ARRAY_UA"] == pytest.approx(2e-3, rel=0.02)
    assert currents["I_HEADER_UA"] == pytest.approx(2e-3, rel=1e-6)
    assert currents["I_DRIVERS_UA"] == pytest.approx(1e-3, rel=1e-6)
    assert currents["I_SEQUENCER_UA"] == pytest.approx(0.5e-3, rel=1e-6)


def test_leakage_takes_a_current_within_tolerance_as_zero_and_refuses_a_negative_one():
    table = leak_table()
    table["i(vdd_power)"] = np.full_like(V, -2e-9 + 1e-16)      # drivers a tenth of a fA below 0
    currents, _ = ch.leakage(table, VDD)
    assert currents["I_DRIVERS_UA"] == 0.0
    table["i(vdd_power)"] = np.full_like(V, -1e-9)               # drivers at -1 nA
    with pytest.raises(ch.ModelError):
        ch.leakage(table, VDD)


def test_leakage_refuses_a_cell_that_flipped():
    with pytest.raises(ch.ModelError):
        ch.leakage(leak_table(cells_hold=False), VDD)


def test_load_table_reads_and_refuses(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep i(vvssa)\n 0.1 1e-9\n 0.2 2e-9\n")
    table = ch.load_table(good, "v-sweep")
    assert list(table["i(vvssa)"]) == [1e-9, 2e-9]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep i(vvssa)\n 0.1 1e-9\n 0.2 nan?\n")
    with pytest.raises(ch.ModelError):
        ch.load_table(garbled, "v-sweep")
    with pytest.raises(ch.ModelError):
        ch.load_table(good, "time")
    with pytest.raises(ch.ModelError):
        ch.load_table(tmp_path / "missing.txt", "v-sweep")


def test_parse_figures():
    text = "a line\nmarch_reads_ok = 160\naccess_ns = 1.6500\n"
    assert ch.parse_figures(text, ["march_reads_ok", "access_ns"]) == {
        "march_reads_ok": 160.0, "access_ns": 1.65}
    with pytest.raises(ch.ModelError):
        ch.parse_figures(text, ["wake_ns"])
    with pytest.raises(ch.ModelError):
        ch.parse_figures("access_ns = 1.6.5\n", ["access_ns"])


def test_error_pct_both_ways():
    assert ch.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert ch.error_pct(2.2, 2.0) == pytest.approx(10.0)
    with pytest.raises(ch.ModelError):
        ch.error_pct(1.0, 0.0)


def test_prepare_inlines_drops_listed_cells_and_flattens_slice_probes(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "model").mkdir()
    (tmp_path / "ip" / "cell.sp").write_text(".subckt colslice a b\nr1 a b 1\n.ends colslice\n"
                                             ".subckt column a b\nr1 a b 2\n.ends column\n")
    deck = tmp_path / "model" / "deck.sp"
    deck.write_text("* title\n.include ../ip/cell.sp\n.include state.sp\n"
                    ".ic v(xcore.xslice3.xsa.st)=1 v(xcore.xcolumn3.xc0.q)=0\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt COLSLICE a b\n.ends\n")
    run = tmp_path / "run"
    run.mkdir()
    text = ch.prepare(deck, run, "head.spice", netlist).read_text().splitlines()
    assert text[:3] == ["* title", ".include head.spice", f".include {netlist}"]
    assert ".subckt colslice a b" not in text
    assert ".subckt column a b" in text
    assert ".include state.sp" in text
    assert ".ic v(xcore.xslice3.xsa_st)=1 v(xcore.xcolumn3.xc0.q)=0" in text


def test_macro_state_loads_every_cell_and_q():
    text = ch.macro_state()
    assert text.count("_q)=") + text.count(".q)=") == 256
    assert "v(xcore.xslice0.xcol_xc0_q)={0}" in text        # word 0 holds 0x00
    assert "v(xcore.xslice0.xcol_xc15_q)={vdd}" in text     # word 30 holds 0xFF
    assert "v(xcore.xslice7.xsa_lb)={vdd}" in text


def test_agreement_known_answer_and_a_failed_read():
    lines = ch.agreement(1.1, 1.0, "")
    assert lines == ["access_transistor_ns = 1", "access_error_pct = 10"]
    assert ch.agreement(0.9, 1.0, "")[1] == "access_error_pct = 10"
    failed = ch.agreement(1.1, None, "Q0 did not switch after the read at 5.14 ns")
    assert len(failed) == 1 and "access_error_pct =" not in failed[0]
    assert "Q0 did not switch" in failed[0]


def test_default_agreement_known_answer_both_ways_and_a_failed_read():
    lines = ch.default_agreement(1.690, 1.929)
    assert lines[0] == "default_access_ns = 1.69"
    assert lines[1] == "default_access_error_pct = 12.3898"
    assert ch.default_agreement(2.168, 1.929)[1] == "default_access_error_pct = 12.3898"
    assert ch.default_agreement(1.931, 1.929)[1] == "default_access_error_pct = 0.103681"
    assert ch.default_agreement(1.690, None) == ["default_access_ns = 1.69"]


DEFAULT = re.compile(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)")


def defaults(text):
    """The real parameters' defaults of a module, name to value."""
    found = {name: float(value) for name, value in DEFAULT.findall(text)}
    if not found:
        raise ValueError("no real parameter with a default")
    return found


def test_the_march_bench_runs_the_models_own_defaults():
    model = defaults((ch.ROOT / "rtl" / "sram32x8_model.sv").read_text())
    bench = defaults((ch.ROOT / "model" / "march_tb.sv").read_text())
    assert bench and set(bench) <= set(model)
    assert {name: model[name] for name in bench} == bench


def test_defaults_reads_a_module_and_refuses_none():
    text = "module m #(\n  parameter real T_A_NS = 0.25,  // a\n  parameter real I_B_UA = 2.7e-6\n);"
    assert defaults(text) == {"T_A_NS": 0.25, "I_B_UA": 2.7e-6}
    planted = defaults(text.replace("0.25", "0.52"))
    assert planted != defaults(text)
    with pytest.raises(ValueError):
        defaults("module m; endmodule")
