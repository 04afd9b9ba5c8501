# ============================================================================
# test_noise.py   Jitter post step on synthetic spectra
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

CURRENT = 12e-6
DENSITY = 1e-12
F_OSC = 10e6


def write_raw(path, frequency, density, current, names=("frequency", "onoise_spectrum", "charge_current")):
    lines = [
        "Title: synthetic jitter spectrum",
        "Date: none",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(frequency)}",
        "Variables:",
    ]
    units = ("frequency", "voltage", "current")
    lines += [f"\t{index}\t{name}\t{unit}" for index, (name, unit) in enumerate(zip(names, units))]
    lines.append("Values:")
    for point, row in enumerate(zip(frequency, density, current)):
        lines.append(f" {point}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def white(path, density=DENSITY, current=CURRENT):
    frequency = np.logspace(3, 8, 101)
    write_raw(path / "jitter.raw", frequency, np.full_like(frequency, density), np.full_like(frequency, current))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "minroc.noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_white_spectrum(tmp_path):
    white(tmp_path)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = 1e6 * math.sqrt(DENSITY**2 * F_OSC / 2) / CURRENT
    found = figures(done.stdout)
    assert found["period_ppm"] == pytest.approx(expected, rel=1e-3)
    assert found["charge_current_ua"] == pytest.approx(12.0, rel=1e-6)


def test_jitter_scales_with_density_over_current(tmp_path):
    white(tmp_path, density=2 * DENSITY, current=CURRENT / 2)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = 4e6 * math.sqrt(DENSITY**2 * F_OSC / 2) / CURRENT
    assert figures(done.stdout)["period_ppm"] == pytest.approx(expected, rel=1e-3)


def test_noise_above_half_f_osc_is_ignored(tmp_path):
    frequency = np.logspace(3, 8, 201)
    density = np.where(frequency <= F_OSC / 2, DENSITY, 100 * DENSITY)
    write_raw(tmp_path / "jitter.raw", frequency, density, np.full_like(frequency, CURRENT))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = 1e6 * math.sqrt(DENSITY**2 * F_OSC / 2) / CURRENT
    assert figures(done.stdout)["period_ppm"] == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_raw_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "period_ppm" not in done.stdout


def test_truncated_raw_fails(tmp_path):
    white(tmp_path)
    raw = tmp_path / "jitter.raw"
    text = raw.read_text()
    raw.write_text(text[: len(text) // 2])
    done = run(tmp_path)
    assert done.returncode != 0
    assert "period_ppm" not in done.stdout


def test_garbled_value_fails(tmp_path):
    white(tmp_path)
    raw = tmp_path / "jitter.raw"
    raw.write_text(raw.read_text().replace("1.000000000000e-12", "1.0x0e-12", 1))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "period_ppm" not in done.stdout


def test_missing_current_fails(tmp_path):
    frequency = np.logspace(3, 8, 101)
    write_raw(tmp_path / "jitter.raw", frequency, np.full_like(frequency, DENSITY), np.full_like(frequency, CURRENT),
              names=("frequency", "onoise_spectrum", "other"))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "period_ppm" not in done.stdout
