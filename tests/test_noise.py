# ============================================================================
# test_noise.py   Jitter post step on synthetic spectra
# ============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CURRENT = 12e-6
DENSITY = 1e-12
F_OSC = 10e6


MIRROR_DEVICE = "onoise.m.xiref.xm1.msky130_fd_pr__pfet_01v8_lvt"
OPAMP_DEVICE = "onoise.m.xiref.xamp.xin1.msky130_fd_pr__pfet_01v8_lvt"
STRING_DEVICE = "onoise_r.xtrim.xh0.rbody"
SOURCE_DEVICE = "onoise_rref"


def write_raw(path, frequency, columns, log="op_newton.log"):
    """An ASCII noise raw file with the given vectors, in order, beside an
    ngspice log of its operating point."""
    shutil.copy(CASES / log, path.parent / "run.log")
    names = list(columns)
    lines = [
        "Title: synthetic jitter spectrum",
        "Date: none",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {len(frequency)}",
        "Variables:",
        "\t0\tfrequency\tfrequency",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.12e}")
        lines += [f"\t{columns[name][point]:.12e}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def spectrum(frequency, total, current, devices=None):
    """Total, current and device vectors, each device with one generator of its own."""
    if devices is None:
        devices = {MIRROR_DEVICE: total}
    columns = {"onoise_spectrum": total, "charge_current": current}
    for name, density in devices.items():
        columns[name] = density
        generator = f"{name}_thermal" if name.startswith("onoise_r") else f"{name}.id"
        columns[generator] = density
    return columns


def white(path, density=DENSITY, current=CURRENT):
    frequency = np.logspace(3, 8, 101)
    flat = np.full_like(frequency, density)
    write_raw(path / "jitter.raw", frequency, spectrum(frequency, flat, np.full_like(frequency, current)))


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
    write_raw(tmp_path / "jitter.raw", frequency, spectrum(frequency, density, np.full_like(frequency, CURRENT)))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = 1e6 * math.sqrt(DENSITY**2 * F_OSC / 2) / CURRENT
    assert figures(done.stdout)["period_ppm"] == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

def grouped(path, opamp, mirror, total=None):
    frequency = np.logspace(3, 8, 101)
    devices = {
        OPAMP_DEVICE: np.full_like(frequency, opamp),
        MIRROR_DEVICE: np.full_like(frequency, mirror),
        STRING_DEVICE: np.full_like(frequency, 0.5 * DENSITY),
        SOURCE_DEVICE: np.full_like(frequency, 0.25 * DENSITY),
    }
    if total is None:
        total = math.sqrt(opamp**2 + mirror**2 + 0.3125 * DENSITY**2)
    write_raw(path / "jitter.raw", frequency,
              spectrum(frequency, np.full_like(frequency, total), np.full_like(frequency, CURRENT), devices))


@pytest.mark.parametrize("opamp, mirror", [(2 * DENSITY, DENSITY), (DENSITY, 2 * DENSITY)])
def test_groups_split_the_density(tmp_path, opamp, mirror):
    grouped(tmp_path, opamp, mirror)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["noise_opamp_pa_rthz"] == pytest.approx(1e12 * opamp, rel=1e-6)
    assert found["noise_mirror_pa_rthz"] == pytest.approx(1e12 * mirror, rel=1e-6)
    assert found["noise_string_pa_rthz"] == pytest.approx(0.5, rel=1e-6)
    assert found["noise_vref_source_pa_rthz"] == pytest.approx(0.25, rel=1e-6)
    assert found["noise_bias_pa_rthz"] == 0
    assert found["noise_other_pa_rthz"] == 0


def test_groups_that_miss_the_total_fail(tmp_path):
    grouped(tmp_path, DENSITY, DENSITY, total=3 * DENSITY)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "period_ppm" not in done.stdout


def test_spectrum_without_devices_fails(tmp_path):
    frequency = np.logspace(3, 8, 101)
    flat = np.full_like(frequency, DENSITY)
    write_raw(tmp_path / "jitter.raw", frequency, {"onoise_spectrum": flat, "charge_current": np.full_like(flat, CURRENT)})
    done = run(tmp_path)
    assert done.returncode != 0
    assert "period_ppm" not in done.stdout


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


def test_operating_point_from_the_transient_fallback_fails(tmp_path):
    white(tmp_path)
    shutil.copy(CASES / "op_fallback.log", tmp_path / "run.log")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "period_ppm" not in done.stdout


def test_missing_current_fails(tmp_path):
    frequency = np.logspace(3, 8, 101)
    columns = spectrum(frequency, np.full_like(frequency, DENSITY), np.full_like(frequency, CURRENT))
    columns["other"] = columns.pop("charge_current")
    write_raw(tmp_path / "jitter.raw", frequency, columns)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "period_ppm" not in done.stdout
