# ============================================================================
# test_rawfile.py   Raw reader on ngspice output, whole and damaged
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from minroc import meas, rawfile

CASE = Path(__file__).parent / "cases" / "square.sp"


def simulate(tmp_path, filetype):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    raw = tmp_path / f"square_{filetype}.raw"
    deck = tmp_path / f"square_{filetype}.sp"
    deck.write_text(CASE.read_text().replace("FILETYPE", filetype).replace("RAWFILE", str(raw)))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    return raw


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_frequency_from_ngspice_raw(tmp_path, filetype):
    vectors = rawfile.read(simulate(tmp_path, filetype))
    f = meas.frequency(vectors["time"], vectors["v(clk)"], 0.9)
    assert f == pytest.approx(10.0e6, rel=1e-3)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_truncated_raw_fails(tmp_path, filetype):
    raw = simulate(tmp_path, filetype)
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_header_fails(tmp_path):
    raw = simulate(tmp_path, "binary")
    data = raw.read_bytes().replace(b"No. Points:", b"No. Pints:", 1)
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")
