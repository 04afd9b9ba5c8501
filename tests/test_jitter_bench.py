# ============================================================================
# test_jitter_bench.py   Jitter bench code choice without simulation
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("jitter_bench", HERE.parent / "benches" / "jitter.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TARGET = 10.0e6
SWEEP = np.loadtxt(HERE / "cases" / "jitter_sweep_tt.csv", delimiter=",", skiprows=2)
CURRENTS = SWEEP[:, 1]
# a string of equal 0.54 % steps
EVEN = 8.5e-6 * 1.0054 ** np.arange(128)


def frequency_for(currents, current):
    """Code 64 frequency at which `current` is the one that gives 10 MHz."""
    return TARGET * currents[64] / current


def test_case_file_holds_every_code():
    assert np.array_equal(SWEEP[:, 0], np.arange(128))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_code_64_at_10_mhz():
    assert bench.trimmed_code(CURRENTS, TARGET) == 64


@pytest.mark.parametrize("code", [12, 64, 114])
def test_code_follows_the_code_64_frequency(code):
    assert bench.trimmed_code(EVEN, TARGET / 1.0054 ** (code - 64)) == code


@pytest.mark.parametrize("lower, share, expected", [
    (113, 0.3, 113), (113, 0.7, 114),
    (11, 0.3, 11), (11, 0.7, 12),
])
def test_nearest_current_from_either_side(lower, share, expected):
    current = CURRENTS[lower] + share * (CURRENTS[lower + 1] - CURRENTS[lower])
    assert bench.trimmed_code(CURRENTS, frequency_for(CURRENTS, current)) == expected


@pytest.mark.parametrize("frequency, expected", [(5.0e6, 127), (20.0e6, 0)])
def test_out_of_reach_takes_the_end_code(frequency, expected):
    assert bench.trimmed_code(CURRENTS, frequency) == expected


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
def swapped(currents, code):
    changed = currents.copy()
    changed[[code, code + 1]] = changed[[code + 1, code]]
    return changed


def repeated(currents, code):
    changed = currents.copy()
    changed[code + 1] = changed[code]
    return changed


@pytest.mark.parametrize("currents", [
    swapped(CURRENTS, 40), repeated(CURRENTS, 90), CURRENTS[::-1],
    CURRENTS[:127], np.append(CURRENTS, 1.01 * CURRENTS[-1]), CURRENTS.reshape(2, 64),
    np.where(np.arange(128) == 0, 0.0, CURRENTS), np.where(np.arange(128) == 70, np.nan, CURRENTS),
], ids=["swapped", "repeated", "falling", "short", "long", "two_rows", "zero", "nan"])
def test_bad_currents_fail(currents):
    with pytest.raises(bench.BenchError):
        bench.trimmed_code(currents, TARGET)


@pytest.mark.parametrize("frequency", [0.0, -10.0e6, float("nan"), float("inf")])
def test_bad_frequency_fails(frequency):
    with pytest.raises(bench.BenchError):
        bench.trimmed_code(CURRENTS, frequency)


# ----------------------------------------------------------------------------
# Sweep deck from trim_dc.sp
# ----------------------------------------------------------------------------
def test_sweep_deck_reads_the_sensor_at_every_code():
    _, body = bench.deck_body(bench.SWEEP_SOURCE)
    text = "\n".join(bench.sweep_deck(body))
    assert "let sensed[$code] = {$op_plot}.v(temp_sense)" in text
    assert f"write {bench.SWEEP_RAW} sensed codes current" in text


@pytest.mark.parametrize("old, new", [("write trim_dc.raw", "write other.raw"),
                                      (".control", ".control\n.endc\n.control")])
def test_changed_trim_dc_stops_the_sweep(old, new):
    _, body = bench.deck_body(bench.SWEEP_SOURCE)
    with pytest.raises(bench.BenchError):
        bench.sweep_deck("\n".join(body).replace(old, new).splitlines())


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "cut.sp"
    deck.write_text("MINROC cut\nvdd vdd 0 1.8\n")
    with pytest.raises(bench.BenchError):
        bench.deck_body(deck)
