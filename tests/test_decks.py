"""The snm deck's retention devices stay at the power block's sizes."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SHARED = ("xhdr", "xftr", "xdio")


def sizes(text, name):
    """Model, w, l and m of one device line, or ValueError if the deck has none."""
    line = re.search(rf"^{name}\s.*$", text, re.M)
    if line is None:
        raise ValueError(f"no device {name}")
    fields = line.group(0).split()
    model = next(f for f in fields if f.startswith("sky130_fd_pr__"))
    params = dict(f.split("=", 1) for f in fields if "=" in f)
    return model, params.get("w"), params.get("l"), params.get("m", "1")


def test_snm_deck_matches_power_block():
    power = (ROOT / "ip/power.sp").read_text()
    snm = (ROOT / "tb/snm.sp").read_text()
    for name in SHARED:
        assert sizes(snm, name) == sizes(power, name), name


def test_a_changed_multiplier_or_width_is_seen():
    power = (ROOT / "ip/power.sp").read_text()
    fewer = re.sub(r"^(xhdr .*) m=\d+$", r"\1 m=1", power, flags=re.M)
    narrower = re.sub(r"^(xdio .*) w=[\d.]+ ", r"\1 w=0.42 ", power, flags=re.M)
    assert sizes(fewer, "xhdr") != sizes(power, "xhdr")
    assert sizes(narrower, "xdio") != sizes(power, "xdio")


def test_a_missing_device_fails():
    with pytest.raises(ValueError, match="xhdr"):
        sizes("* no header here\nxftr a b c d sky130_fd_pr__nfet_01v8 w=7 l=0.15 m=22\n", "xhdr")
