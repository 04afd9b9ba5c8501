# ============================================================================
# test_datasheet_tables.py   Worst figures and generated blocks
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import datasheet_tables as tables  # noqa: E402

HIGH = ("tt", "tt sample 1", 0.57)
LOW = ("tt", "tt sample 2", 0.55)


@pytest.mark.parametrize("entries", [[HIGH, LOW], [LOW, HIGH]])
def test_worst_of_a_max_row_is_the_largest(entries):
    assert tables.worst({"name": "trim_step", "max": 0.6}, entries) == 0.57


@pytest.mark.parametrize("entries", [[HIGH, LOW], [LOW, HIGH]])
def test_worst_of_a_min_row_is_the_smallest(entries):
    assert tables.worst({"name": "start_ratio", "min": 3}, entries) == 0.55


def test_row_with_both_bounds_fails():
    with pytest.raises(tables.TableError):
        tables.worst({"name": "both", "min": 0, "max": 1}, [HIGH])


def test_unknown_corner_fails(tmp_path, monkeypatch):
    for config, _ in tables.CONFIGS:
        (tmp_path / f"values_{config}.csv").write_text(
            "row,where,value,unit,netlist\nidd,nokit_corner,182.4,uA,schematic\n")
    monkeypatch.setattr(tables, "data_folder", tmp_path)
    with pytest.raises(tables.TableError):
        tables.read_values()


def test_garbled_value_fails(tmp_path, monkeypatch):
    for config, _ in tables.CONFIGS:
        (tmp_path / f"values_{config}.csv").write_text(
            "row,where,value,unit,netlist\nidd,tt,many,uA,schematic\n")
    monkeypatch.setattr(tables, "data_folder", tmp_path)
    with pytest.raises(tables.TableError):
        tables.read_values()


def test_block_is_replaced_once():
    text = "a\n.. generated: area\nold\n.. end generated: area\nb\n"
    found = tables.replace(text, "area", ["new"])
    assert "old" not in found and "\nnew\n" in found and found.startswith("a\n")


def test_missing_block_fails():
    with pytest.raises(tables.TableError):
        tables.replace("no blocks here\n", "area", ["new"])
