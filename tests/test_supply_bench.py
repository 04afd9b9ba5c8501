# ============================================================================
# test_supply_bench.py   Supply split of the top cell without simulation
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("supply_bench", BENCHES / "supply.py")
supply = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(supply)

CASES = ROOT / "tests" / "cases"
KNOWN = (CASES / "supply_split_known.spice").read_text()
GARBLED = (CASES / "supply_split_garbled.spice").read_text()


# ----------------------------------------------------------------------------
# Known top cell
# ----------------------------------------------------------------------------
def test_known_top_gives_one_supply_port_a_block():
    lines, ports = supply.split_top(KNOWN)
    assert ports == ["vdd", "vss", "en", "clk",
                     "vdd_bias", "vdd_iref", "vdd_trim", "vdd_core", "vdd_logic"]
    assert lines == [
        ".subckt minroc_split vdd vss en clk vdd_bias vdd_iref vdd_trim vdd_core vdd_logic",
        "xbias en rdy vdd_bias vss minroc_bias",
        "xiref rdy iout vdd_iref vss minroc_iref",
        "xtrim iout t0 vdd_trim vss minroc_trim",
        "xramp   iout r1 vss minroc_ramp",
        "xcore r1 c1 vdd_core vss minroc_core",
        "xlogic en rdy c1 clk vdd_logic vss minroc_logic",
        "xpull   clk vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
        "cw_clk  clk vss 5f",
        ".ends minroc_split",
    ]


def test_harness_feeds_each_block_through_its_own_ammeter():
    harness = (BENCHES / "harness.spice").read_text()
    _, ports = supply.split_top((ROOT / "cells" / "minroc.spice").read_text())
    lines = supply.split_harness(harness, ports).splitlines()
    assert [line for line in lines if line.startswith("xdut")] == [
        "xdut supply_top 0 vref en t0 t1 t2 t3 t4 t5 t6 test gate clk sdo supply_bias "
        "supply_iref supply_trim supply_core supply_logic minroc_split"]
    fields = [line.split() for line in lines]
    for branch in ("top",) + supply.BLOCKS:
        assert [f"vsupply_{branch}", "vdd", f"supply_{branch}", "0"] in fields
    assert "vdd     vdd   0     {vdd}" in lines


# ----------------------------------------------------------------------------
# Netlists that must fail
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, words", [
    (KNOWN.replace("xlogic", "* xlogic"), "lacks xlogic"),
    (KNOWN.replace("xcore   r1 c1 vdd vss", "xcore   r1 c1 vss"), "xcore in minroc has no vdd"),
    (KNOWN.replace("minroc vdd vss en clk", "minroc vcc vss en clk"), "no port vdd"),
    (KNOWN.replace("xramp", "xbias"), "two instances xbias"),
    (KNOWN.replace(".subckt minroc ", ".subckt minroc_top "), "no subcircuit minroc"),
    (KNOWN.replace(".ends minroc", ""), "no .ends"),
    (GARBLED, "no .ends before the next .subckt"),
    ("", "no subcircuit minroc"),
])
def test_damaged_top_fails(text, words):
    with pytest.raises(supply.BenchError, match=words):
        supply.split_top(text)


def test_harness_without_one_top_instance_fails():
    harness = (BENCHES / "harness.spice").read_text()
    _, ports = supply.split_top(KNOWN)
    with pytest.raises(supply.BenchError, match="nodes"):
        supply.split_harness(harness, ports)
    _, ports = supply.split_top((ROOT / "cells" / "minroc.spice").read_text())
    with pytest.raises(supply.BenchError, match="0 xdut lines"):
        supply.split_harness(harness.replace("xdut", "xosc"), ports)


def test_netlist_without_top_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(KNOWN.replace(".subckt minroc ", ".subckt minroc_top "))
    with pytest.raises(supply.BenchError, match="define minroc"):
        supply.top_source(netlist, "")
    with pytest.raises(OSError):
        supply.top_source(tmp_path / "absent.spice", "")


# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------
def means(total, parts):
    found = {supply.SOURCE_PROBE: -total}
    found.update({supply.current_probe(branch): value for branch, value in parts.items()})
    return found


PARTS = {"top": 0.0, "bias": 5e-6, "iref": 50e-6, "trim": 1e-9, "core": 110e-6, "logic": 12e-6}


def test_currents_that_add_up_are_kept():
    total, parts = supply.split_currents(means(sum(PARTS.values()), PARTS))
    assert total == pytest.approx(177.001e-6)
    assert parts == PARTS


def test_currents_that_do_not_add_up_fail():
    with pytest.raises(supply.BenchError, match="add up"):
        supply.split_currents(means(sum(PARTS.values()) + 1e-6, PARTS))
    # a source current of the wrong sign
    with pytest.raises(supply.BenchError, match="add up"):
        supply.split_currents(means(-sum(PARTS.values()), PARTS))


def test_missing_branch_fails():
    found = means(sum(PARTS.values()), PARTS)
    del found[supply.current_probe("logic")]
    with pytest.raises(supply.BenchError, match="vsupply_logic"):
        supply.split_currents(found)


def off_vectors(drift=0.0):
    time = np.linspace(0, supply.OFF_LENGTH, 201)
    vectors = {"time": time}
    for branch, current in PARTS.items():
        vectors[supply.current_probe(branch)] = np.full(time.size, current * 1e-3)
    vectors[supply.current_probe("logic")] = PARTS["logic"] * 1e-3 * (1 + drift * time / 1e-6)
    vectors[supply.SOURCE_PROBE] = -sum(vectors[supply.current_probe(branch)] for branch in PARTS)
    return time, vectors


def test_flat_off_current_is_the_last_window_mean():
    time, vectors = off_vectors()
    found = supply.flat_means(time, vectors, supply.OFF_LENGTH)
    assert -found[supply.SOURCE_PROBE] == pytest.approx(177.001e-9)


def test_drifting_off_current_fails():
    # the logic's share rises 20 % a microsecond, so the total moves 1.4 %
    time, vectors = off_vectors(drift=0.2)
    with pytest.raises(supply.BenchError, match="moved"):
        supply.flat_means(time, vectors, supply.OFF_LENGTH)
