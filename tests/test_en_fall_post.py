# ============================================================================
# test_en_fall_post.py   en_fall post step on known CLK and ready edges
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from minroc import meas, post, rawfile

CASE = Path(__file__).parent / "cases" / "en_fall_known.sp"


def simulate(folder, edits=(), **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = CASE.read_text().replace("RAWFILE", str(folder / "en_fall.raw"))
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", text,
                              flags=re.MULTILINE)
        assert count == 1, name
    deck = folder / "en_fall_known.sp"
    deck.write_text(text)
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=folder)
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_edges(tmp_path):
    found = post.en_fall(simulate(tmp_path))
    assert found["fall1_pulse_ns"] == pytest.approx(30.0, abs=0.01)
    assert found["fall2_pulse_ns"] == pytest.approx(35.0, abs=0.01)
    assert found["restart_pulse_ns"] == pytest.approx(45.0, abs=0.01)
    assert found["rdy_fall_ns"] == pytest.approx(1.0, abs=0.01)
    assert found["min_pulse_ns"] == pytest.approx(30.0, abs=0.01)


def test_ready_falling_before_en_is_negative(tmp_path):
    found = post.en_fall(simulate(tmp_path, held="-50n"))
    assert found["rdy_fall_ns"] == pytest.approx(-50.0, abs=0.01)


def test_narrow_pulse_stays_in_its_own_window(tmp_path):
    found = post.en_fall(simulate(tmp_path, restart1="22n"))
    assert found["restart_pulse_ns"] == pytest.approx(22.0, abs=0.01)
    assert found["fall1_pulse_ns"] == pytest.approx(30.0, abs=0.01)
    assert found["fall2_pulse_ns"] == pytest.approx(35.0, abs=0.01)


# ----------------------------------------------------------------------------
# Worst of two pulses, in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("before, cut", [("25n", "40n"), ("40n", "25n")])
def test_first_fall_takes_the_narrower(tmp_path, before, cut):
    found = post.en_fall(simulate(tmp_path, before1=before, cut1=cut))
    assert found["fall1_pulse_ns"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("before, cut", [("26n", "41n"), ("41n", "26n")])
def test_second_fall_takes_the_narrower(tmp_path, before, cut):
    found = post.en_fall(simulate(tmp_path, before2=before, cut2=cut))
    assert found["fall2_pulse_ns"] == pytest.approx(26.0, abs=0.01)


@pytest.mark.parametrize("first, second", [("40n", "48n"), ("48n", "40n")])
def test_restart_takes_the_narrower(tmp_path, first, second):
    found = post.en_fall(simulate(tmp_path, restart1=first, restart2=second))
    assert found["restart_pulse_ns"] == pytest.approx(40.0, abs=0.01)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------
def test_missing_raw_fails(tmp_path):
    assert post.main(["en_fall", "--folder", str(tmp_path)]) == 1


def test_truncated_raw_fails(tmp_path):
    raw = simulate(tmp_path) / "en_fall.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(rawfile.RawFileError):
        post.en_fall(tmp_path)


def test_single_fall_of_en_fails(tmp_path):
    folder = simulate(tmp_path, edits=[(" 2400n 1.8 2401n 0)", ")")])
    with pytest.raises(meas.MeasureError, match="a fall, a rise and a fall"):
        post.en_fall(folder)


def test_ready_still_high_at_restart_fails(tmp_path):
    with pytest.raises(meas.MeasureError, match="restart from off"):
        post.en_fall(simulate(tmp_path, off_fall="1500n"))


def test_ready_never_falling_fails(tmp_path):
    with pytest.raises(meas.MeasureError, match="never fell"):
        post.en_fall(simulate(tmp_path, held="1000n"))


def test_clock_that_never_restarts_fails(tmp_path):
    with pytest.raises(meas.MeasureError):
        post.en_fall(simulate(tmp_path, clk_high="0"))


def test_restart_without_a_whole_pulse_fails():
    edges = np.array([1.0e-6, 1.05e-6, 2.37e-6])
    with pytest.raises(meas.MeasureError, match="no whole CLK pulse"):
        post.pulse_after_restart(edges, 1.2e-6, 2.4e-6)
