# ============================================================================
# test_area.py   Device footprints of a known hierarchy
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import area  # noqa: E402

CASE = ROOT / "tests" / "cases" / "area_known.spice"

# gate 4 um2 and three 2 um strips of 0.5 um; body 2.8 um2 and two 0.35 um2 heads
TRANSISTOR = 4.0 + 3 * 2.0 * 0.5
RESISTOR = 0.35 * (8 + 2)


def test_known_hierarchy():
    cells = area.read_subcircuits([CASE])
    found = area.block_area(cells, "minroc")
    assert found["transistors"] == pytest.approx(2 * TRANSISTOR)
    assert found["resistors"] == pytest.approx(2 * RESISTOR)
    assert found["capacitors"] == pytest.approx(5.28 * 4.28 + 10.28 * 10.28)
    assert area.top_blocks(cells) == [("xone", "leaf"), ("xtwo", "leaf")]


def test_instance_parameters_override_defaults():
    cells = area.read_subcircuits([CASE])
    small = area.block_area(cells, "leaf", {"cw": 5.0, "cl": 4.0})
    large = area.block_area(cells, "leaf")
    assert small["capacitors"] < large["capacitors"]
    assert small["transistors"] == large["transistors"]


def test_missing_subcircuit_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("xtwo    a b vss leaf", "xtwo    a b vss lost"))
    cells = area.read_subcircuits([broken])
    with pytest.raises(area.AreaError):
        area.block_area(cells, "minroc")


def test_unknown_device_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("sky130_fd_pr__res_high_po", "nokit_res"))
    with pytest.raises(area.AreaError):
        area.block_area(area.read_subcircuits([broken]), "minroc")


def test_garbled_value_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("l=8", "l=eight"))
    with pytest.raises(area.AreaError):
        area.block_area(area.read_subcircuits([broken]), "minroc")
