"""Slack, derate and routing figures of the routed sequencer from its timing reports."""
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
PATTERNS = {
    "setup": re.compile(rf"^worst slack max {NUMBER}$"),
    "hold": re.compile(rf"^worst slack min {NUMBER}$"),
    "derate": re.compile(rf"^derate early {NUMBER} late {NUMBER}$"),
    "drc": re.compile(r"^drc_markers (\d+)$"),
    "antenna": re.compile(r"^antenna_nets (\d+)$"),
}
ERROR = re.compile(r"^(\[ERROR|Error)")


class ReportError(Exception):
    pass


def parse_report(text, name="report"):
    """Each pattern's numbers, found on exactly one line; an error line refuses the report."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if ERROR.match(line):
            raise ReportError(f"{name}: {line}")
        for key, pattern in PATTERNS.items():
            match = pattern.match(line)
            if match:
                if key in found:
                    raise ReportError(f"{name}: more than one line for {key}")
                found[key] = tuple(float(group) for group in match.groups())
    missing = [key for key in PATTERNS if key not in found]
    if missing:
        raise ReportError(f"{name}: no line for {', '.join(missing)}")

    early, late = found["derate"]
    if not (0 < early <= 1 <= late):
        raise ReportError(f"{name}: derate early {early} late {late} is not a derate")
    return {
        "setup_ns": found["setup"][0],
        "hold_ns": found["hold"][0],
        "derate_pct": 100 * min(1 - early, late - 1),
        "violations": int(found["drc"][0] + found["antenna"][0]),
    }


def figures(reports):
    """Figures for every corner; the derate is the least applied, violations the most seen."""
    if set(reports) != set(CORNERS):
        raise ReportError(f"need exactly the corners {', '.join(CORNERS)}")
    out = {}
    for corner in CORNERS:
        out[f"setup_slack_{corner}_ns"] = reports[corner]["setup_ns"]
        out[f"hold_slack_{corner}_ns"] = reports[corner]["hold_ns"]
    out["derate_pct"] = min(reports[corner]["derate_pct"] for corner in CORNERS)
    out["route_violations"] = max(reports[corner]["violations"] for corner in CORNERS)
    return out


def main(argv):
    if len(argv) != len(CORNERS):
        print("usage: figures.py SLOW_REPORT FAST_REPORT", file=sys.stderr)
        return 2
    try:
        reports = {}
        for corner, path in zip(CORNERS, argv):
            path = Path(path)
            if not path.is_file():
                raise ReportError(f"{path}: missing")
            reports[corner] = parse_report(path.read_text(), str(path))
        values = figures(reports)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
