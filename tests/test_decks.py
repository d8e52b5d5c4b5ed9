"""Decks that copy a block or its names stay equal to it."""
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


def saved_sense_nodes(deck):
    """The slice sense nodes that a deck's save lines name."""
    saved = " ".join(re.findall(r"^save\s+(.*)$", deck, re.M))
    return {name for name in saved.split() if ".xslice" in name}


def test_patterns_deck_saves_the_nodes_the_checker_reads():
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    import sramcheck
    wanted = {sramcheck.sense_node(bit, node) for bit in range(8) for node in ("st", "sc")}
    deck = (ROOT / "tb/patterns.sp").read_text()
    assert saved_sense_nodes(deck) == wanted
    renamed = deck.replace("xsa_st", "xsa/st", 1)
    assert saved_sense_nodes(renamed) != wanted
    with pytest.raises(AssertionError):
        assert saved_sense_nodes("save v(q0)\n") == wanted
