"""Known-answer tests of the coupling bench on small hand-written netlists."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "coupling"


def run(name):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "coupling.py"), str(CASES / name)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line and not line.startswith("#")}


def test_known_couplings():
    out = figures(run("known.spice"))

    # SAE 0.30 against 0.25 fF; DL 0.10 onto ST against DLB 0.16 onto SC
    assert out["clock_st_ff"] == pytest.approx(0.05, abs=1e-6)
    assert out["other_st_ff"] == pytest.approx(0.06, abs=1e-6)

    # ST onto DL 0.10 against SC onto DLB 0.16; BL 0.70 against BLB 0.72
    assert out["clock_dl_ff"] == pytest.approx(0.0, abs=1e-6)
    assert out["other_dl_ff"] == pytest.approx(0.06, abs=1e-6)
    assert out["clock_bl_ff"] == pytest.approx(0.0, abs=1e-6)
    assert out["other_bl_ff"] == pytest.approx(0.02, abs=1e-6)

    # totals 6.94 and 7.06 fF
    assert out["total_st_sc_pct"] == pytest.approx(100 * 0.12 / 7.0, abs=1e-3)


def test_worst_is_named_in_both_orders():
    known = run("known.spice")
    assert "worst clock onto ST and SC: SAE" in known.stdout
    assert "worst other onto ST and SC: DL" in known.stdout

    # LE 0.08 fF above SAE's 0.05, R's 0.10 above DL's 0.06
    swapped = run("le_worst.spice")
    out = figures(swapped)
    assert out["clock_st_ff"] == pytest.approx(0.08, abs=1e-6)
    assert out["other_st_ff"] == pytest.approx(0.10, abs=1e-6)
    assert "worst clock onto ST and SC: LE" in swapped.stdout
    assert "worst other onto ST and SC: R" in swapped.stdout


@pytest.mark.parametrize("name, message", [
    ("missing_net.spice", "lacks R"),
    ("garbled_value.spice", "line 13: not a capacitor"),
    ("garbled_line.spice", "line 13: not a capacitor"),
    ("no_such_netlist.spice", "No such file"),
])
def test_bad_input_fails(name, message):
    result = run(name)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
