# ============================================================================
# test_core_wiring.py   Ramp wiring reader on known and damaged netlists
# ============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "core_wiring.py"
SPEC = importlib.util.spec_from_file_location("core_wiring", SOURCE)
core_wiring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_wiring)

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "core_wiring_known.spice"
GARBLED = CASES / "core_wiring_garbled.spice"


def run(netlist):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, str(SOURCE)], env=environment, cwd=ROOT,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_known_netlist_gives_the_hand_sums():
    code, figures = run(KNOWN)
    assert code == 0
    assert figures["r1_wiring_ff"] == pytest.approx(7.5)
    assert figures["r2_wiring_ff"] == pytest.approx(11.25)
    assert figures["ramp_wiring_ff"] == pytest.approx(11.25)
    assert figures["ramp_wiring_skew_ff"] == pytest.approx(3.75)


@pytest.mark.parametrize("text, farads", [("5.8e-17", 5.8e-17), ("58a", 58e-18),
                                          ("0.058fF", 58e-18), ("2MEG", 2e6), ("3m", 3e-3)])
def test_spice_suffixes(text, farads):
    assert core_wiring.spice_value(text) == pytest.approx(farads)


# ----------------------------------------------------------------------------
# Netlists that must fail
# ----------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    code, figures = run(tmp_path / "absent.spice")
    assert code != 0
    assert not figures


def test_unset_netlist_fails():
    code, figures = run(None)
    assert code != 0
    assert not figures


def test_garbled_netlist_fails():
    code, figures = run(GARBLED)
    assert code != 0
    assert not figures


def test_ramp_without_capacitor_fails(tmp_path):
    lines = [line for line in KNOWN.read_text().splitlines()
             if not (line.startswith("C") and " r2 " in f" {line} ")]
    netlist = tmp_path / "no_r2.spice"
    netlist.write_text("\n".join(lines) + "\n")
    code, figures = run(netlist)
    assert code != 0
    assert not figures
