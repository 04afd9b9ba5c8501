# ============================================================================
# test_model.py   Real-number model against hand-computed answers
# ============================================================================

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "model.py"
SPEC = importlib.util.spec_from_file_location("model_bench", SOURCE)
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "model_params_known.txt"
# the case file works out its half period, 60.80 ns
KNOWN_HZ = 1.0 / (2 * 60.80e-9)


@pytest.fixture(autouse=True)
def tools():
    # a missing simulator must fail, not skip
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def scaled(path, target, factor, names):
    """Copy of a parameter file with the named values multiplied by factor."""
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"^(\w+)(\s*=\s*)(\S+)$", line)
        if found and found.group(1) in names:
            line = f"{found.group(1)}{found.group(2)}{float(found.group(3)) * factor:.9e}"
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_frequency_matches_the_hand_computed_period(tmp_path):
    frequency = model.model_frequency(tmp_path, KNOWN)
    assert frequency == pytest.approx(KNOWN_HZ, rel=1e-3)


def test_doubling_every_charge_halves_the_frequency(tmp_path):
    base = model.model_frequency(tmp_path, KNOWN)
    doubled = scaled(KNOWN, tmp_path / "doubled.txt", 2.0,
                     {"ramp_cap", "sample_cap", "integrator_cap", "injected_charge"})
    assert model.model_frequency(tmp_path, doubled) == pytest.approx(base / 2, rel=1e-3)


def test_doubling_the_current_doubles_the_frequency(tmp_path):
    base = model.model_frequency(tmp_path, KNOWN)
    doubled = scaled(KNOWN, tmp_path / "doubled.txt", 2.0, {"current"})
    assert model.model_frequency(tmp_path, doubled) == pytest.approx(2 * base, rel=1e-3)


def test_one_code_up_is_one_string_step_faster(tmp_path):
    nominal = model.model_frequency(tmp_path, KNOWN, code=64)
    up = model.model_frequency(tmp_path, KNOWN, code=65)
    assert up / nominal == pytest.approx(1.0054, rel=1e-4)


# ----------------------------------------------------------------------------
# Bad parameter files
# ----------------------------------------------------------------------------
def test_garbled_parameter_file_fails_with_its_line(tmp_path):
    with pytest.raises(model.BenchError, match=r"line 5: expected 'name = value'"):
        model.model_frequency(tmp_path, CASES / "model_params_garbled.txt")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.BenchError, match="cannot open parameter file"):
        model.model_frequency(tmp_path, tmp_path / "absent.txt")
