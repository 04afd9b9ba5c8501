# ============================================================================
# test_trim_dc_post.py   trim_dc post step on synthetic code sweeps
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RATIO = 1.0054
NAMES = ("codes", "current", "supply", "bot", "force", "sense_error", "m0_source", "m0_drain")


def write_sweep(folder, current, codes=None, log="op_newton.log"):
    codes = np.arange(128) if codes is None else codes
    points = len(codes)
    columns = {
        "codes": codes,
        "current": current,
        "supply": np.full(points, 1.8),
        "bot": np.full(points, 0.22),
        "force": np.full(points, 0.61),
        "sense_error": np.full(points, 1e-4),
        "m0_source": np.full(points, 1.6),
        "m0_drain": np.full(points, 1.1),
    }
    lines = ["Title: synthetic trim sweep", "Date: none", "Plotname: unknown", "Flags: real",
             f"No. Variables: {len(NAMES)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(NAMES)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[NAMES[0]][point]:.12e}")
        lines += [f"\t{columns[name][point]:.12e}" for name in NAMES[1:]]
    (folder / "trim_dc.raw").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / log, folder / "run.log")


def geometric():
    return 12e-6 * RATIO ** (np.arange(128) - 64)


def run(folder, bench="trim_dc"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "minroc.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines())}


def test_geometric_sweep(tmp_path):
    write_sweep(tmp_path, geometric())
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["step_max_pct"] == pytest.approx(0.54, rel=1e-6)
    assert found["reversals"] == 0
    assert found["span_up_pct"] == pytest.approx(100 * (RATIO ** 63 - 1), rel=1e-6)
    assert found["span_down_pct"] == pytest.approx(100 * (1 - RATIO ** -64), rel=1e-6)
    assert found["i_code64_ua"] == pytest.approx(12.0, rel=1e-9)
    assert found["m0_vsd_code127_mv"] == pytest.approx(500.0, rel=1e-6)


@pytest.mark.parametrize("code", [10, 100])
def test_one_large_step_and_a_reversal(tmp_path, code):
    current = geometric()
    current[code:] *= 1.01
    current[code + 5] = current[code + 4] * 0.999
    write_sweep(tmp_path, current)
    found = figures(run(tmp_path).stdout)
    assert found["step_max_pct"] == pytest.approx(100 * (RATIO * 1.01 - 1), rel=1e-6)
    assert found["reversals"] == 1


def test_transient_fallback_fails(tmp_path):
    write_sweep(tmp_path, geometric(), log="op_fallback.log")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "step_max_pct" not in done.stdout


def test_codes_out_of_order_fail(tmp_path):
    codes = np.arange(128)
    codes[[3, 4]] = codes[[4, 3]]
    write_sweep(tmp_path, geometric(), codes=codes)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "step_max_pct" not in done.stdout


def test_missing_log_fails(tmp_path):
    write_sweep(tmp_path, geometric())
    (tmp_path / "run.log").unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert "step_max_pct" not in done.stdout


# ----------------------------------------------------------------------------
# Codes 0, 64 and 127 alone
# ----------------------------------------------------------------------------
CUT = np.array([0, 64, 127])


def test_cut_sweep(tmp_path):
    write_sweep(tmp_path, geometric()[CUT], codes=CUT)
    done = run(tmp_path, "trim_dc_cut")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["i_code0_ua"] == pytest.approx(12.0 * RATIO ** -64, rel=1e-5)
    assert found["i_code127_ua"] == pytest.approx(12.0 * RATIO ** 63, rel=1e-5)
    assert found["span_up_pct"] == pytest.approx(100 * (RATIO ** 63 - 1), rel=1e-6)
    assert found["span_down_pct"] == pytest.approx(100 * (1 - RATIO ** -64), rel=1e-6)
    assert found["reversals"] == 0


@pytest.mark.parametrize("swapped", [(0, 1), (1, 2)])
def test_cut_reversal_in_either_pair(tmp_path, swapped):
    current = geometric()[CUT]
    current[list(swapped)] = current[list(reversed(swapped))]
    write_sweep(tmp_path, current, codes=CUT)
    found = figures(run(tmp_path, "trim_dc_cut").stdout)
    assert found["reversals"] == 1


def test_cut_transient_fallback_fails(tmp_path):
    write_sweep(tmp_path, geometric()[CUT], codes=CUT, log="op_fallback.log")
    done = run(tmp_path, "trim_dc_cut")
    assert done.returncode != 0
    assert "i_code0_ua" not in done.stdout


def test_full_sweep_is_not_a_cut(tmp_path):
    write_sweep(tmp_path, geometric())
    done = run(tmp_path, "trim_dc_cut")
    assert done.returncode != 0
    assert "i_code0_ua" not in done.stdout
