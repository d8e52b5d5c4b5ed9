"""Results table of the datasheet from a small signoff output folder."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASE = ROOT / "tests/cases/datasheet"
CONFIG = CASE / "small.toml"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    shutil.copy(CASE / "datasheet.md", tmp_path / "datasheet.md")
    return tmp_path


def rows(folder):
    return {line.split("|")[1].strip(): line for line in datasheet.result_rows(CONFIG, folder)}


def test_known_rows(run):
    lines = rows(run / "run")
    assert list(lines) == ["margin_mv", "spread_mv", "current_ua", "access_ns", "march"]
    assert lines["current_ua"] == ("| current_ua | Idle current | at most 2 uA | ff 0.75, tt 0.25 uA "
                                   "| extracted slice | small spec/sleep | met |")
    assert lines["access_ns"] == ("| access_ns | Access | at most 4 ns (stretch) "
                                  "| ss (-40 C) 2.5, ss (85 C) 2.25 ns | extracted slice "
                                  "| small spec/access | met (stretch) |")
    assert lines["march"] == "| march | March | at least 160 reads | not measured | model |  | not measured |"


def test_worst_of_a_pair_in_either_order(run):
    lines = rows(run / "run")
    # a min row keeps the lower value of each corner, a max row the higher
    assert "| tt 200, ss 100 mV | schematic cell |" in lines["margin_mv"]
    assert "| tt 9, ss 12 mV | schematic cell |" in lines["spread_mv"]
    assert "| missed |" in lines["spread_mv"]


def test_section_replaced_and_text_kept(run):
    text = datasheet.section([(CONFIG, run / "run")], "clean-clone CI run of commit abc1234")
    datasheet.rewrite(run / "datasheet.md", text)
    sheet = (run / "datasheet.md").read_text()
    assert sheet.startswith("# Test sheet\n\nText before the results.\n")
    assert sheet.endswith("Text after the results.\n")
    assert "old table" not in sheet
    assert "Every figure below is from the clean-clone CI run of commit abc1234." in sheet
    assert "| small.toml | OPEN | spec open |" in sheet

    # a second pass gives the same file
    datasheet.rewrite(run / "datasheet.md", text)
    assert (run / "datasheet.md").read_text() == sheet


def test_missing_values_fail(run):
    (run / "run/spec/values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv: missing"):
        datasheet.result_rows(CONFIG, run / "run")


def test_missing_report_fails(run):
    (run / "run/report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json: missing"):
        datasheet.section([(CONFIG, run / "run")], "a run")


@pytest.mark.parametrize("line", [
    'margin_mv,"tt, 3sigma of 40 samples",3O0.0,mV,schematic',
    'margin_mv,"tt, 3sigma of 40 samples",300.0,mV',
    'margin_mv,,300.0,mV,schematic',
    'margin_mv,"tt, 3sigma of 40 samples",nan,mV,schematic',
])
def test_garbled_value_line_fails(run, line):
    path = run / "run/spec/values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match="values.csv:14"):
        datasheet.result_rows(CONFIG, run / "run")


def test_unknown_row_fails(run):
    path = run / "run/spec/values.csv"
    path.write_text(path.read_text() + "other_mv,tt,1.0,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="other_mv"):
        datasheet.result_rows(CONFIG, run / "run")


def test_garbled_table_fails(run):
    path = run / "run/spec/table.md"
    path.write_text(path.read_text().replace("| Idle current | at most 2 |", "| Idle current at most 2 |"))
    with pytest.raises(datasheet.DatasheetError, match="table.md:5"):
        datasheet.result_rows(CONFIG, run / "run")


def test_missing_markers_fail(run):
    (run / "datasheet.md").write_text("# Test sheet\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.rewrite(run / "datasheet.md", "table")


def test_command_line_fails_on_a_missing_folder(run, capsys):
    status = datasheet.main(["a run", "--sram32", str(run / "none"), "--colslice", str(run / "run"),
                             "--datasheet", str(run / "datasheet.md")])
    assert status == 1
    assert "values.csv: missing" in capsys.readouterr().err
    assert "old table" in (run / "datasheet.md").read_text()


def test_escaped_pipe_stays_in_its_cell(tmp_path):
    path = tmp_path / "table.md"
    header = "| " + " | ".join(datasheet.TABLE_FIELDS) + " |"
    path.write_text(header + "\n|---|---|---|---|---|---|---|---|\n"
                    "| Split, floor 2 x (6 sigma + \\|mean\\|) | at least 94 | 106.65 | mV | fs "
                    "| 106.65 | 189.52 | met |\n")
    table = datasheet.read_table(path)
    assert list(table) == ["Split, floor 2 x (6 sigma + |mean|)"]
    assert table["Split, floor 2 x (6 sigma + |mean|)"]["Worst"] == "106.65"
