"""Tests of the bench stimulus."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import stimulus as st  # noqa: E402


def test_checkerboard_is_physical():
    # bit i of column c sits in physical column 2i+c, so the word alternates with A0 and A1
    assert [st.checkerboard(a) for a in range(4)] == [0x00, 0xFF, 0xFF, 0x00]
    assert [st.checkerboard(a, True) for a in range(4)] == [0xFF, 0x00, 0x00, 0xFF]


def test_address_words_are_unique_and_mixed():
    words = [st.address_word(a) for a in range(32)]
    assert len(set(words)) == 32
    assert st.address_word(0) == 0b11100000
    assert st.address_word(0b10110) == 0b00110110


def test_inputs_move_after_hold_or_at_setup():
    p = st.Program("x")
    p.reset()
    t = p.write(3, 0xA5)
    a0 = [e for e in p.events["a0"] if e[1] == 1][-1][0]
    assert a0 == pytest.approx(t - st.PERIOD_NS + st.HOLD_NS)
    q = st.Program("y", early_inputs=True)
    q.reset()
    t = q.write(3, 0xA5)
    a0 = [e for e in q.events["a0"] if e[1] == 1][-1][0]
    assert a0 == pytest.approx(t - st.SETUP_NS)


def test_power_down_sequence():
    p = st.Program("x")
    p.reset()
    p.power_down(1000.0)
    pd_up = [e for e in p.events["pd"] if e[1] == 1][0][0]
    pd_down = [e for e in p.events["pd"] if e[1] == 0 and e[0] > 0][0][0]
    held_from, held_to = p.clock_held[0]
    # PD sampled at one rise, one more complete pulse, then CLK held low 1 us
    rises_after_pd = [r for r in p.rises if pd_up < r < held_from]
    assert len(rises_after_pd) == 2
    assert held_from == pytest.approx(rises_after_pd[-1] + st.PERIOD_NS / 2)
    assert held_to - held_from == pytest.approx(1000.0)
    assert pd_down == pytest.approx(held_to)
    # the first rise after the release comes almost a period later (the worst case)
    first = [r for r in p.rises if r > pd_down][0]
    assert first - pd_down == pytest.approx(st.PERIOD_NS - st.HOLD_NS)


def test_read_strobes_and_wake_record(tmp_path):
    p, figures = st.retention()
    p.write_files(tmp_path, figures)
    data = json.loads((tmp_path / "retention.json").read_text())
    assert len([r for r in data["reads"] if r["group"] == "retained_a"]) == 32
    assert len([r for r in data["reads"] if r["group"] == "retained_b"]) == 32
    assert all(w["expect"] for w in data["wakes"])
    for read in data["reads"]:
        if read["group"] == "pd_edge":
            # sampled after the user's next rise, which the sequencer also takes into RETAIN
            assert read["t_strobe"] == pytest.approx(read["t_clk"] + st.PERIOD_NS + st.Q_HOLD_NS)
            assert read["t_clk"] + st.PERIOD_NS in p.rises
        else:
            assert read["t_strobe"] == pytest.approx(read["t_clk"] + st.PERIOD_NS - st.STROBE_NS)
    text = (tmp_path / "retention.sp").read_text()
    assert text.count("vstim_") == len(st.PINS)


def test_pwl_edges():
    p = st.Program("x")
    text = p.pwl([(0.0, 0), (5.0, 1), (7.0, 0)])
    assert text == "0 0 5.0000n 0 5.1000n {vdd} 7.0000n {vdd} 7.1000n 0"


def test_reset_starts_high_then_pulses_low():
    # the co-simulated RTL sees no edge on a level held from t = 0
    p = st.Program("x")
    p.reset()
    events = p.events["rstb"]
    assert events[0] == (0.0, 1)
    assert events[1][1] == 0 and 0.0 < events[1][0] < p.rises[0]
    assert events[2][1] == 1 and p.rises[0] < events[2][0] < p.rises[1]


def test_collapsed_start_loads_every_cell():
    lines = st.collapsed_ic(st.checkerboard)
    text = " ".join(lines)
    assert text.count("q)=") == 256 and text.count("qb)=") == 256
    # word 1 holds 0xFF: bit 3 sits in column 6 (slice 3), row 0, node q high
    assert "v(xcore.xcolumn3.xc0.q)={vdd}" in text
    assert f"v(xcore.xslice3.xcol_xc0_q)={{{st.VSSA_IC}}}" in text


def level_at(program, pin, t):
    return [level for when, level in program.events[pin] if when < t][-1]


def memory_replay(program):
    """Reads found unwritten or differing from the last write, replayed from the pin levels."""
    memory, wrong = {}, []
    expected = {read["t_clk"]: read["expect"] for read in program.reads if read["addr"] is not None}
    for rise in program.rises:
        if level_at(program, "csb", rise):
            continue
        addr = sum(level_at(program, f"a{i}", rise) << i for i in range(5))
        if not level_at(program, "web", rise):
            memory[addr] = sum(level_at(program, f"d{i}", rise) << i for i in range(8))
        elif memory.get(addr) != expected.get(rise):
            wrong.append(rise)
    return wrong


def test_power_window_toggles_address_data_and_q():
    p, figures = st.power()
    start, end = p.window["from"], p.window["to"]
    assert start in p.rises and (end - start) % st.PERIOD_NS == 0
    for pin in ["a0"] + [f"d{i}" for i in range(8)]:
        levels = {level_at(p, pin, rise) for rise in p.rises if start <= rise < end}
        assert levels == {0, 1}, pin
    # Q turns over every bit on each read in the window, the first one included
    words = [r["expect"] for r in p.reads if r["t_clk"] < end]
    assert len([r for r in p.reads if start <= r["t_clk"] < end]) == 10
    assert all(a ^ b == 0xFF for a, b in zip(words, words[1:]))
    assert figures["bits_correct"] == ["power"]


def test_power_reads_only_written_words():
    p, _ = st.power()
    assert memory_replay(p) == []
    assert all(r["group"] == "power" for r in p.reads)
    # a read of a word never written is caught
    q = st.Program("x")
    q.reset()
    q.write(3, 0x5A)
    q.read(4, 0x5A, "power")
    assert memory_replay(q) == [q.rises[-1]]


def test_sleep_settles_before_the_clock_runs():
    p, figures = st.sleep()
    held_from, held_to = p.clock_held[-1]
    assert held_to - held_from == pytest.approx(st.SLEEP_HELD_NS)
    assert p.settle["end_ns"] == pytest.approx(held_to)
    running = [r for r in p.rises if r >= held_to]
    assert len(running) == st.CLOCK_RUN_RISES
    window = p.clock_window
    assert window["from"] == pytest.approx(held_to + st.CLOCK_SKIP_RISES * st.PERIOD_NS)
    assert window["to"] <= p.end_time()
    # PD stays high through the running clock
    assert p.state["pd"] == 1 and all(t < held_from for t, _ in p.events["pd"][1:])
    assert figures == {"idd_ua": "settle", "idd_clock_ua": "clock_window"}
