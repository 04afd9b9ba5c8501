# ============================================================================
# test_oplog.py   Operating-point log check on ngspice's own output
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from minroc import oplog

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def simulate(tmp_path, case, netlist="", options=""):
    """ngspice's log of a case deck, with lines put in at NETLIST and OPTIONS."""
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None:
        pytest.fail("ngspice or stdbuf is not installed")
    text = (CASES / case).read_text().replace("NETLIST", netlist).replace("OPTIONS", options)
    deck = tmp_path / case
    deck.write_text(text)
    # line-buffered like signoff's runs, so the ladder lines keep their place
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=tmp_path,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = tmp_path / "run.log"
    log.write_text(done.stdout)
    return log


# ----------------------------------------------------------------------------
# Accepted ways
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("options, way", [
    ("", "newton"),
    ("option noopiter", "gmin"),
    ("option noopiter gminsteps=5", "gmin"),
    ("option noopiter gminsteps=0", "source"),
])
def test_each_converged_way_is_counted(tmp_path, options, way):
    counts = oplog.check_file(simulate(tmp_path, "op_diode.sp", options=options))
    assert counts["analyses"] == 1
    assert {name: counts[name] for name in ("newton", "gmin", "source")} == \
        {name: int(name == way) for name in ("newton", "gmin", "source")}


def test_true_gmin_after_dynamic_gmin_fails_is_accepted():
    # loop_ref at slow_cold: 21 operating points failed dynamic gmin stepping
    # and converged in true gmin stepping, 4 in dynamic gmin stepping
    counts = oplog.check_file(CASES / "loop_ref_slow_cold.log")
    assert counts == {"analyses": 25, "newton": 0, "gmin": 25, "source": 0,
                      "source_failed": 0, "transient": 0}


# ----------------------------------------------------------------------------
# Refused logs
# ----------------------------------------------------------------------------
def test_transient_fallback_is_refused(tmp_path):
    log = simulate(tmp_path, "op_diode.sp", options="option noopiter gminsteps=0 srcsteps=0")
    assert "Transient op finished successfully" in log.read_text()
    with pytest.raises(oplog.OperatingPointError, match="transient fallback"):
        oplog.check_file(log)


def test_fallback_after_the_whole_ladder_is_refused(tmp_path):
    # with a capacitor the fallback ends at some 76 V and calls it a success
    log = simulate(tmp_path, "op_runaway.sp", netlist="c1 1 0 1p")
    text = log.read_text()
    assert "Dynamic gmin stepping failed" in text and "source stepping failed" in text
    with pytest.raises(oplog.OperatingPointError, match="transient fallback"):
        oplog.check(text)


def test_failed_fallback_is_refused(tmp_path):
    log = simulate(tmp_path, "op_runaway.sp")
    assert "Transient op failed" in log.read_text()
    with pytest.raises(oplog.OperatingPointError):
        oplog.check_file(log)


def test_nodeset_on_a_missing_node_is_refused(tmp_path):
    log = simulate(tmp_path, "op_diode.sp", netlist=".nodeset v(2)=0.6 v(xbias.ngate)=0.5")
    with pytest.raises(oplog.OperatingPointError, match="xbias.ngate"):
        oplog.check_file(log)


def test_log_cut_inside_gmin_stepping_is_refused(tmp_path):
    text = simulate(tmp_path, "op_diode.sp", options="option noopiter").read_text()
    cut = text[:text.index("Dynamic gmin stepping completed")]
    with pytest.raises(oplog.OperatingPointError, match="cut short"):
        oplog.check(cut)


def test_garbled_log_is_refused():
    with pytest.raises(oplog.OperatingPointError):
        oplog.check_file(CASES / "op_garbled.log")


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(oplog.OperatingPointError, match="cannot read"):
        oplog.check_file(tmp_path / "run.log")


# ----------------------------------------------------------------------------
# Command line, as a post step
# ----------------------------------------------------------------------------
def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "minroc.oplog"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_step_passes_newton_and_fails_the_fallback(tmp_path):
    simulate(tmp_path, "op_diode.sp")
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "1 by Newton" in done.stderr

    simulate(tmp_path, "op_diode.sp", options="option noopiter gminsteps=0 srcsteps=0")
    done = post(tmp_path)
    assert done.returncode != 0
    assert "refused" in done.stderr


def test_post_step_without_a_log_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
