# ============================================================================
# test_datasheet_data.py   Datasheet curve data on known runs
# ============================================================================

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from minroc import meas, rawfile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCE = ROOT / "scripts" / "datasheet_data.py"
SPEC = importlib.util.spec_from_file_location("datasheet_data", SOURCE)
data = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(data)

VDD = 1.8
EDGE = 0.2e-9
HIGH = 40e-9
FINAL = 100e-9
ENABLE = 1e-6
FIRST_EDGE = 1.5e-6
RATIO = 1.0054


def write_raw(path, columns):
    """An ASCII transient or sweep raw file, the first column its scale."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: synthetic datasheet run", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def toggles(times, stop, high=None):
    """Piecewise-linear logic signal that crosses VDD / 2 at `times`, rising first.

    With `high`, every rise is followed by a fall `high` later, as on a clock.
    """
    time, value = [0.0], [0.0]
    for index, at in enumerate(times):
        level = VDD if high is not None or index % 2 == 0 else 0.0
        time += [at - EDGE / 2, at + EDGE / 2]
        value += [VDD - level, level]
        if high is not None:
            time += [at + high - EDGE / 2, at + high + EDGE / 2]
            value += [VDD, 0.0]
    time.append(stop)
    value.append(value[-1])
    return np.array(time), np.array(value)


def write_startup(folder, spans, enables=(ENABLE,), drop=()):
    """settled.raw of steady FINAL periods and startup.raw of the given periods after EN."""
    edges = 0.2e-6 + FINAL * np.arange(24)
    clock = toggles(edges, edges[-1] + FINAL, HIGH)
    ready = toggles([0.1e-6], edges[-1] + FINAL)
    time = np.union1d(clock[0], ready[0])
    write_raw(folder / "settled.raw", {"time": time, "v(clk)": np.interp(time, *clock),
                                       "v(vdd)": np.full_like(time, VDD),
                                       "v(xdut.rdy)": np.interp(time, *ready)})

    edges = FIRST_EDGE + np.concatenate(([0.0], np.cumsum(spans)))
    stop = edges[-1] + FINAL
    clock = toggles(edges, stop, HIGH)
    enable = toggles(enables, stop)
    time = np.union1d(clock[0], enable[0])
    columns = {"time": time, "v(clk)": np.interp(time, *clock), "v(en)": np.interp(time, *enable),
               "v(vdd)": np.full_like(time, VDD)}
    for name in drop:
        del columns[name]
    write_raw(folder / "startup.raw", columns)
    return edges


# ----------------------------------------------------------------------------
# Start-up period error
# ----------------------------------------------------------------------------
def test_period_error_against_the_settled_run(tmp_path):
    # the tail sits 0.2 % long, so a final period taken from this run would read 0
    spans = np.array([110e-9, 95e-9] + [100.2e-9] * 20)
    edges = write_startup(tmp_path, spans)
    middle, error = data.startup_periods(tmp_path)
    assert error == pytest.approx(100 * (spans / FINAL - 1), abs=1e-6)
    assert error[0] > 0 and error[1] < 0
    assert middle == pytest.approx(0.5 * (edges[:-1] + edges[1:]) - ENABLE, abs=1e-12)


def test_period_error_agrees_with_the_settle_time(tmp_path):
    spans = np.array([120e-9, 103e-9, 100.5e-9] + [100.05e-9] * 40)
    write_startup(tmp_path, spans)
    middle, error = data.startup_periods(tmp_path)
    vectors = rawfile.read(tmp_path / "startup.raw")
    settle = meas.settle_time(vectors["time"], vectors["v(clk)"], 0.9, ENABLE, FINAL, 1e-3, 32)
    last = np.nonzero(np.abs(error) > 0.1)[0][-1]
    assert middle[last] + spans[last] / 2 == pytest.approx(settle, abs=1e-12)


def test_missing_settled_run_fails(tmp_path):
    write_startup(tmp_path, np.full(10, FINAL))
    (tmp_path / "settled.raw").unlink()
    with pytest.raises(rawfile.RawFileError):
        data.startup_periods(tmp_path)


def test_missing_enable_vector_fails(tmp_path):
    write_startup(tmp_path, np.full(10, FINAL), drop=("v(en)",))
    with pytest.raises(data.DataError, match="v\\(en\\)"):
        data.startup_periods(tmp_path)


def test_second_enable_edge_fails(tmp_path):
    write_startup(tmp_path, np.full(10, FINAL), enables=(ENABLE, 1.2e-6, 1.3e-6))
    with pytest.raises(data.DataError, match="enable edge"):
        data.startup_periods(tmp_path)


# ----------------------------------------------------------------------------
# Code sweep
# ----------------------------------------------------------------------------
def write_sweep(folder, current, codes=None):
    codes = np.arange(128) if codes is None else codes
    write_raw(folder / "trim_dc.raw", {"codes": np.asarray(codes, dtype=float), "current": current})


def test_sweep_scales_the_nominal_frequency(tmp_path):
    current = 12e-6 * RATIO ** (np.arange(128) - 64)
    current[100:] *= 1.01
    write_sweep(tmp_path, current)
    rows = data.code_sweep(tmp_path, 10.0)
    assert [row[0] for row in rows] == list(range(128))
    assert rows[0][2] == ""
    assert float(rows[64][3]) == pytest.approx(10.0, rel=1e-6)
    assert float(rows[0][3]) == pytest.approx(10.0 * RATIO ** -64, rel=1e-5)
    assert float(rows[64][1]) == pytest.approx(12.0, rel=1e-6)
    assert float(rows[1][2]) == pytest.approx(0.54, rel=1e-4)
    assert float(rows[100][2]) == pytest.approx(100 * (RATIO * 1.01 - 1), rel=1e-4)


def test_short_sweep_fails(tmp_path):
    write_sweep(tmp_path, np.full(127, 12e-6), codes=np.arange(127))
    with pytest.raises(meas.MeasureError):
        data.code_sweep(tmp_path, 10.0)


# ----------------------------------------------------------------------------
# Logs and parameter files
# ----------------------------------------------------------------------------
def test_command_log_figures_pass_over_progress_lines():
    found = data.figures_of(CASES / "datasheet_model_command.log", progress=True)
    assert found["f_transistor_mhz"] == pytest.approx(7.64059)
    assert found["temp_c"] == -40.0
    assert len(found) == 19


def test_command_log_is_not_a_post_log():
    with pytest.raises(data.DataError, match="unparsed"):
        data.figure_lines(CASES / "datasheet_model_command.log")


def test_post_log_figures_keep_their_text():
    found = data.figure_lines(CASES / "datasheet_startup_post.log")
    assert found[0] == ("settle_us", "5.75977")
    assert len(found) == 7


def test_garbled_post_log_fails():
    with pytest.raises(data.DataError, match="settle_us"):
        data.figure_lines(CASES / "datasheet_startup_garbled.log")


@pytest.mark.parametrize("line", ["freq_mhz = nan", "freq_mhz = fast", "freq_mhz = 10.0 MHz"])
def test_figure_that_is_not_a_number_fails(tmp_path, line):
    log = tmp_path / "command.log"
    log.write_text(f"model bench at corner tt\n{line}\n")
    with pytest.raises(data.DataError):
        data.figure_lines(log, progress=True)


def test_empty_log_fails(tmp_path):
    (tmp_path / "post.log").write_text("\n")
    with pytest.raises(data.DataError, match="no figure"):
        data.figure_lines(tmp_path / "post.log")


def test_model_parameters_as_written():
    found = data.model_parameters(CASES / "model_params_known.txt")
    assert found[0] == ("current", "10e-6")
    assert [name for name, _ in found][-1] == "steering_delay"
    assert len(found) == 12


def test_garbled_model_parameters_fail():
    with pytest.raises(data.DataError, match="ramp_cap"):
        data.model_parameters(CASES / "model_params_garbled.txt")


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------
def mismatch(spec, samples, log="datasheet_mismatch_run.log"):
    for sample in samples:
        folder = spec / "mismatch" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / log, folder / "run.log")


def test_every_sample_shift_is_read(tmp_path):
    mismatch(tmp_path, [1, 2, 3])
    assert data.mismatch_shifts(tmp_path, 3) == pytest.approx([-0.974487] * 3)


def test_missing_sample_fails(tmp_path):
    mismatch(tmp_path, [1, 3, 4])
    with pytest.raises(data.DataError, match="lacks 2 and has 4 besides"):
        data.mismatch_shifts(tmp_path, 3)


def test_sample_of_another_corner_fails(tmp_path):
    mismatch(tmp_path, [1, 2])
    (tmp_path / "mismatch" / "slow_cold_sample_1").mkdir()
    with pytest.raises(data.DataError, match="slow_cold_sample_1"):
        data.mismatch_shifts(tmp_path, 2)


@pytest.mark.parametrize("copies", [0, 2])
def test_shift_printed_other_than_once_fails(tmp_path, copies):
    mismatch(tmp_path, [1])
    log = tmp_path / "mismatch" / "tt_sample_1" / "run.log"
    text = log.read_text().replace("freq_shift_pct = -0.974487\n", "freq_shift_pct = -0.974487\n" * copies)
    log.write_text(text)
    with pytest.raises(data.DataError, match=f"{copies} times"):
        data.mismatch_shifts(tmp_path, 1)


# ----------------------------------------------------------------------------
# Bench figures and the whole run
# ----------------------------------------------------------------------------
def bench_logs(spec, names, supply=("tt",), supply_log="post.log"):
    for name in names:
        for bench, log in (("startup", "post.log"), ("trim", "command.log"), ("model", "command.log")):
            (spec / bench / name).mkdir(parents=True)
            shutil.copy(CASES / ("datasheet_startup_post.log" if log == "post.log"
                                 else "datasheet_model_command.log"), spec / bench / name / log)
    for name in supply:
        (spec / "supply" / name).mkdir(parents=True)
        (spec / "supply" / name / supply_log).write_text("idd_ua = 182.4\nidd_off_na = 3.1\n")


def test_supply_is_read_where_it_ran(tmp_path):
    bench_logs(tmp_path, ["tt", "slow_cold"], supply=("tt", "slow_cold"), supply_log="command.log")
    (tmp_path / "supply" / "tt" / "post.log").write_text("idd_ua = 1\n")
    rows = data.bench_figures(tmp_path, ["tt", "slow_cold"])
    supply = [row for row in rows if row[1] == "supply"]
    assert supply == [["tt", "supply", "idd_ua", "182.4"],
                      ["tt", "supply", "idd_off_na", "3.1"],
                      ["slow_cold", "supply", "idd_ua", "182.4"],
                      ["slow_cold", "supply", "idd_off_na", "3.1"]]


def test_supply_missing_at_tt_fails(tmp_path):
    bench_logs(tmp_path, ["tt", "slow_cold"], supply=("slow_cold",))
    with pytest.raises(data.DataError, match="supply"):
        data.bench_figures(tmp_path, ["tt", "slow_cold"])


def test_startup_missing_at_one_corner_fails(tmp_path):
    bench_logs(tmp_path, ["tt", "slow_cold"])
    shutil.rmtree(tmp_path / "startup" / "slow_cold")
    with pytest.raises(data.DataError, match="startup"):
        data.bench_figures(tmp_path, ["tt", "slow_cold"])


def test_empty_build_folder_fails_and_writes_nothing(tmp_path, capsys):
    (tmp_path / "build" / "minroc" / "spec").mkdir(parents=True)
    out = tmp_path / "data"
    assert data.main([str(tmp_path / "build"), "--run", "test run", "--out", str(out)]) == 1
    assert "is missing" in capsys.readouterr().err
    assert not out.exists()
