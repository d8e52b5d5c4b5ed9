"""Readers of the datasheet plots: run folders, figures, samples and wrdata columns."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def run_folder(base, name, run_log, post_log=None):
    folder = base / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def test_figure_from_either_log(tmp_path):
    folder = run_folder(tmp_path, "tt", "Doing analysis\noffset_mv = -5.07813\n", "idd_ua = 0.741661\n")
    assert plots.figure(folder, "offset_mv") == -5.07813
    assert plots.figure(folder, "idd_ua") == 0.741661


def test_missing_repeated_or_garbled_figure_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="run.log: missing"):
        plots.figure(tmp_path / "tt", "idd_ua")
    twice = run_folder(tmp_path, "ss", "idd_ua = 1.0\nidd_ua = 2.0\n")
    with pytest.raises(plots.PlotError, match="2 values"):
        plots.figure(twice, "idd_ua")
    garbled = run_folder(tmp_path, "ff", "idd_ua = 0.7x4\n")
    with pytest.raises(plots.PlotError, match="0 values"):
        plots.figure(garbled, "idd_ua")


def test_conditions_of_a_where():
    assert plots.conditions("ss temp=-40.0 vdd=1.62") == ("ss", {"temp": -40.0, "vdd": 1.62})
    assert plots.conditions("ff temp=85.0") == ("ff", {"temp": 85.0})
    assert plots.conditions("tt, 3sigma of 40 samples") == ("tt", {})
    for garbled in ("xx temp=27", "tt temp=hot", "tt temp", ""):
        with pytest.raises(plots.PlotError):
            plots.conditions(garbled)


VALUES = """row,where,value,unit,netlist
access_ns,ss temp=-40.0 vdd=1.62,2.5696,ns,schematic
access_ns,ss temp=85.0 vdd=1.62,2.41,ns,schematic
access_stretch_ns,ss temp=85.0 vdd=1.62,2.41,ns,schematic
"""


def write_values(base, text):
    (base / "spec").mkdir(parents=True, exist_ok=True)
    (base / "spec" / "values.csv").write_text(text)


def test_sweep_keys_each_value_by_its_conditions(tmp_path):
    write_values(tmp_path, VALUES)
    assert plots.sweep(tmp_path, "access_ns") == {("ss", -40.0, 1.62): 2.5696, ("ss", 85.0, 1.62): 2.41}


def test_sweep_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.sweep(tmp_path, "access_ns")
    write_values(tmp_path, VALUES)
    with pytest.raises(plots.PlotError, match="no row pd_current_ua"):
        plots.sweep(tmp_path, "pd_current_ua")
    write_values(tmp_path, VALUES + "access_ns,ss temp=27.0 vdd=1.62,2.4x,ns,schematic\n")
    with pytest.raises(plots.PlotError, match="values.csv:5"):
        plots.sweep(tmp_path, "access_ns")
    write_values(tmp_path, VALUES + "access_ns,ss temp=-40.0 vdd=1.62,2.6,ns,schematic\n")
    with pytest.raises(plots.PlotError, match="twice"):
        plots.sweep(tmp_path, "access_ns")
    write_values(tmp_path, VALUES.replace("2.5696,ns,schematic", "2.5696,ns"))
    with pytest.raises(plots.PlotError, match="values.csv:2: 4 fields"):
        plots.sweep(tmp_path, "access_ns")


def test_samples_in_numeric_order_of_one_corner(tmp_path):
    bench = tmp_path / "spec" / "offset"
    run_folder(bench, "tt_sample_10", "offset_mv = 10.0\n")
    run_folder(bench, "tt_sample_2", "offset_mv = 2.0\n")
    run_folder(bench, "ss_sample_1", "offset_mv = -1.0\n")
    assert plots.samples(tmp_path, "offset", "offset_mv", "tt") == [2.0, 10.0]
    with pytest.raises(plots.PlotError, match="no offset samples at ff"):
        plots.samples(tmp_path, "offset", "offset_mv", "ff")


def test_mean_and_sample_sigma():
    mean, sigma = plots.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx(1.2910, abs=1e-4)
    with pytest.raises(plots.PlotError):
        plots.mean_sigma([1.0])


def test_predicted_offset():
    # sqrt(4.31^2 + (0.407 x 8.28)^2), the ratio fitted to 3.68 mV on the first pairs
    assert plots.OVERDRIVE_RATIO == pytest.approx(0.407, abs=0.001)
    assert plots.PREDICTED_OFFSET_MV == pytest.approx(5.47, abs=0.01)


def test_wrdata_columns(tmp_path):
    path = tmp_path / "butterfly_a.txt"
    path.write_text(" u v(q) v(qb_a)\n -1.2 0.0 1.8\n 0.0 0.9 0.9\n 1.2 1.8 0.0\n")
    columns = plots.read_columns(path)
    assert columns["v(q)"] == [0.0, 0.9, 1.8]
    assert columns["v(qb_a)"] == [1.8, 0.9, 0.0]
    path.write_text(" u v(q) v(qb_a)\n -1.2 0.0 1.8\n 0.0 0.9\n 1.2 1.8 0.0\n")
    with pytest.raises(plots.PlotError, match=":3"):
        plots.read_columns(path)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_columns(tmp_path / "none.txt")


def test_idle_current_settled_or_refused(tmp_path):
    settled = run_folder(tmp_path, "ff_temp_85.0", "", "idd_ua = 0.741661\nvddp_v = 0.218277\n")
    assert plots.idle_current(settled) == (0.741661, True)
    assert plots.run_temperature(settled) == 85.0
    refused = run_folder(tmp_path, "ff_temp_-40.0", "", "sramcheck: v(xcore.vddp) still moves: "
                         "C dV/dt = 0.0126 uA against 0.0028 uA mean supply current\n")
    assert plots.idle_current(refused) == (0.0028, False)
    assert plots.run_temperature(refused) == -40.0


def test_idle_current_fails_without_a_figure_or_a_refusal(tmp_path):
    crashed = run_folder(tmp_path, "ff_temp_27.0", "", "Traceback (most recent call last):\n")
    with pytest.raises(plots.PlotError, match="neither"):
        plots.idle_current(crashed)
    with pytest.raises(plots.PlotError, match="post.log: missing"):
        plots.idle_current(run_folder(tmp_path, "tt_temp_27.0", ""))
    with pytest.raises(plots.PlotError, match="not a temperature run"):
        plots.run_temperature(tmp_path / "ff_sample_1")
