"""Known-answer tests of the flow's figure extractor."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()


def with_lines(text, *new_lines):
    """The report with each line that starts as a new line, up to its value, replaced by it."""
    out = []
    for line in text.splitlines():
        for new in new_lines:
            start = "derate early" if new.startswith("derate") else new.rsplit(" ", 1)[0]
            if line.startswith(start + " "):
                line = new
        out.append(line)
    return "\n".join(out) + "\n"


def test_known_answer_from_the_cases():
    values = figures.figures({"slow": figures.parse_report(SLOW), "fast": figures.parse_report(FAST)})
    assert values["setup_slack_slow_ns"] == pytest.approx(0.0518)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.0791)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.3540)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1736)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["route_violations"] == 0


def test_negative_slack_keeps_its_sign():
    report = with_lines(SLOW, "worst slack min -0.2307")
    assert figures.parse_report(report)["hold_ns"] == pytest.approx(-0.2307)


def test_derate_is_the_smaller_side():
    late_small = with_lines(SLOW, "derate early 0.9 late 1.03")
    early_small = with_lines(SLOW, "derate early 0.97 late 1.1")
    assert figures.parse_report(late_small)["derate_pct"] == pytest.approx(3.0)
    assert figures.parse_report(early_small)["derate_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("lower", ["slow", "fast"])
def test_least_derate_of_the_corners_in_either_order(lower):
    reports = {"slow": figures.parse_report(SLOW), "fast": figures.parse_report(FAST)}
    reports[lower] = figures.parse_report(
        with_lines(SLOW, "derate early 0.98 late 1.02"))
    assert figures.figures(reports)["derate_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_most_violations_of_the_corners_in_either_order(worse):
    reports = {"slow": figures.parse_report(SLOW), "fast": figures.parse_report(FAST)}
    reports[worse] = figures.parse_report(
        with_lines(SLOW, "drc_markers 2", "antenna_nets 1"))
    assert figures.figures(reports)["route_violations"] == 3


def test_corners_are_not_swapped():
    values = figures.figures({"slow": figures.parse_report(SLOW), "fast": figures.parse_report(FAST)})
    assert values["setup_slack_slow_ns"] < values["setup_slack_fast_ns"]
    assert values["hold_slack_slow_ns"] < values["hold_slack_fast_ns"]


@pytest.mark.parametrize("line", ["worst slack max", "worst slack min", "derate early",
                                  "drc_markers", "antenna_nets"])
def test_a_missing_line_fails(line):
    report = "\n".join(l for l in SLOW.splitlines() if not l.startswith(line))
    with pytest.raises(figures.ReportError):
        figures.parse_report(report)


@pytest.mark.parametrize("garbled", ["worst slack max INF", "worst slack min nan",
                                     "derate early 1.05 late 0.95", "drc_markers many"])
def test_a_garbled_line_fails(garbled):
    with pytest.raises(figures.ReportError):
        figures.parse_report(with_lines(SLOW, garbled))


def test_a_repeated_line_fails():
    with pytest.raises(figures.ReportError):
        figures.parse_report(SLOW + "worst slack max 1.0\n")


def test_an_error_line_fails():
    with pytest.raises(figures.ReportError):
        figures.parse_report(SLOW + "[ERROR STA-0102] slow is not the name of a scene.\n")


def test_command_line_prints_figures_and_fails_on_a_missing_report(tmp_path):
    script = ROOT / "flow" / "figures.py"
    ok = subprocess.run([sys.executable, script, CASES / "flow_timing_slow.rpt",
                         CASES / "flow_timing_fast.rpt"], capture_output=True, text=True)
    assert ok.returncode == 0
    assert "setup_slack_slow_ns = 0.0518" in ok.stdout
    assert "route_violations = 0" in ok.stdout
    missing = subprocess.run([sys.executable, script, CASES / "flow_timing_slow.rpt",
                              tmp_path / "timing_fast.rpt"], capture_output=True, text=True)
    assert missing.returncode != 0
    assert "=" not in missing.stdout
