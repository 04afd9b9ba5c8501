# ============================================================================
# test_ief_bench.py   IEF rejection bench pieces without simulation
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("ief_bench", BENCHES / "ief_rejection.py")
ief = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ief)

SCHEMATIC = """\
.subckt minroc_comp inp inn out ib vdd vss
xpair_n mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends minroc_comp
.subckt minroc_core r1 r2 vref vdd vss
xcmp1 r1 vth c1 ib_c1 vdd vss minroc_comp
xcmp2 r2 vth c2 ib_c2 vdd vss minroc_comp
.ends minroc_core
"""

EXTRACTED = """\
.subckt minroc_core r1 r2 vref vdd vss
X0 xcmp1_mirror vth xcmp1_tail xcmp1_tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
C5 xcmp1_mirror vss 0.4f
.ends
"""


# ----------------------------------------------------------------------------
# Offset node
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, node", [(SCHEMATIC, "xdut.xcore.xcmp1.mirror"),
                                        (EXTRACTED, "xdut.xcore.xcmp1_mirror")])
def test_offset_node_follows_the_netlist(tmp_path, text, node):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert ief.offset_node(netlist) == node


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace("mirror", "mirror_d"),
    SCHEMATIC.replace("xpair_n mirror", "* xpair_n mirror"),
    EXTRACTED.replace("xcmp1_mirror", "xcmp2_mirror"),
    SCHEMATIC.replace("minroc_core", "minroc_top"),
])
def test_offset_node_missing_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(ief.BenchError):
        ief.offset_node(netlist)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def settling(count, period, shift=0.0):
    return period * (1 + shift + 0.05 * 0.25 ** np.arange(count))


def result(spans, threshold=0.52, pins=(1.20, 1.20)):
    means = {ief.THRESHOLD: threshold}
    means.update({f"v(xdut.{pin})": value for pin, value in zip(ief.BIAS_PINS, pins)})
    return {"spans": spans, "frequency": 1.0 / spans[-ief.MEAN_PERIODS:].mean(), "means": means}


def case_results(count=9, nominal_count=14):
    return {
        "nominal": result(settling(nominal_count, 100e-9)),
        # a shorter period is a higher frequency
        "half": result(settling(count, 100e-9, -2e-4), pins=(1.25, 1.25)),
        "double": result(settling(count, 100e-9, 3e-4), pins=(1.15, 1.15)),
        "delay": result(settling(count, 100e-9, -1e-4)),
        "offset": result(settling(count, 100e-9), threshold=0.525),
    }


def test_shifts_are_taken_at_the_same_count_of_periods():
    found = ief.figures(case_results())
    # periods 2e-4 shorter raise the frequency by 0.02 %
    assert found["shift"]["half"] == pytest.approx(0.02, rel=1e-3)
    assert found["shift"]["double"] == pytest.approx(-0.03, rel=1e-3)
    assert found["shift"]["delay"] == pytest.approx(0.01, rel=1e-3)
    assert found["shift"]["offset"] == pytest.approx(0.0, abs=1e-9)
    assert found["bias"] == pytest.approx(0.03, rel=1e-3)
    assert found["resolution"] < 1e-5
    assert found["periods"] == 9 - ief.SETTLED_INDEX


def test_unsettled_case_fails():
    results = case_results()
    results["delay"]["spans"][-2:] *= 1.001
    with pytest.raises(ief.BenchError, match="delay: clock not settled"):
        ief.figures(results)


def test_too_few_periods_fail():
    with pytest.raises(ief.BenchError, match="needed"):
        ief.figures(case_results(count=ief.SETTLED_INDEX + ief.MEAN_PERIODS - 1))


def test_bias_copies_that_miss_their_pins_fail():
    results = case_results()
    ief.check_reach(results)
    results["half"]["means"]["v(xdut.ib_c2)"] = 1.20
    with pytest.raises(ief.BenchError, match="ib_c2"):
        ief.check_reach(results)


def test_offset_current_that_misses_the_mirror_fails():
    results = case_results()
    results["offset"]["means"][ief.THRESHOLD] = 0.5202
    with pytest.raises(ief.BenchError, match="mirror"):
        ief.check_reach(results)
