"""Every drawn capacitor of the fine array is at least the smallest the kit draws well (1.3 um2)."""

import re
from pathlib import Path

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "fine_dac.sch"
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9}


def value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([un]?)", text.strip().lower())
    assert match, f"unreadable size {text!r}"
    return float(match[1]) * SCALE[match[2]]


def capacitors(text):
    found = []
    for match in re.finditer(r"^C \{sg13g2_pr/cap_cmim\.sym\}[^{]*\{(.*?)\}", text, re.M | re.S):
        fields = dict(re.findall(r"(\w+)=(\S+)", match[1]))
        found.append((fields["name"], value(fields["w"]) * value(fields["l"]) * 1e12))
    return found


def test_no_fine_capacitor_below_1p3_um2():
    found = capacitors(SCHEMATIC.read_text())
    assert len(found) >= 40, f"only {len(found)} cap_cmim instances read from {SCHEMATIC.name}"
    small = [(name, round(area, 3)) for name, area in found if area < 1.3]
    assert not small, f"capacitors below 1.3 um2: {small}"


def test_reader_sees_a_small_capacitor():
    text = "C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C9 model=cap_cmim w=1.0e-6 l=1.2u m=1 spiceprefix=X}\n"
    assert capacitors(text) == [("C9", 1.2)]
