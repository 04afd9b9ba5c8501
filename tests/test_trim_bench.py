# ============================================================================
# test_trim_bench.py   Trim bench arithmetic without simulation
# ============================================================================

import importlib.util
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from minroc import search

SOURCE = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
SPEC = importlib.util.spec_from_file_location("trim_bench", SOURCE)
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)

STEP = 1.0056


# ----------------------------------------------------------------------------
# Speculative search rounds
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, batch", [
    (64, [64, 96, 32]),
    (96, [96, 112, 80]),
    (20, [20, 22, 18]),
    (6, [6, 7, 5]),
    (5, [5]),
    (1, [1]),
])
def test_batch_holds_the_trial_and_both_successors(code, batch):
    assert trim.speculative_batch(code) == batch


@pytest.mark.parametrize("shift", np.linspace(0.0, 1.0, 7))
def test_speculation_keeps_the_search_result_in_four_rounds(shift):
    table = 7.0e6 * STEP ** (np.arange(128) + shift)
    plain, plain_trials = search.binary_search(lambda code: table[code])

    measured, rounds = {}, []

    def trial(code):
        if code not in measured:
            batch = trim.speculative_batch(code)
            rounds.append(batch)
            measured.update({each: table[each] for each in batch})
        return measured[code]

    code, trials = search.binary_search(trial)
    assert (code, trials) == (plain, plain_trials)
    assert len(rounds) == 4
    assert max(len(set(batch)) for batch in rounds) <= trim.PARALLEL


def test_every_successor_is_a_later_trial():
    # both outcomes of each trial must be among the runs of its round
    for code in range(2, 128):
        bit = (code & -code).bit_length() - 1
        if bit < 1:
            continue
        keep = code | (1 << (bit - 1))
        drop = (code & ~(1 << bit)) | (1 << (bit - 1))
        assert {keep, drop} <= set(trim.speculative_batch(code))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_deviation_is_symmetric_percent():
    assert trim.deviation_pct(10.05e6) == pytest.approx(0.5)
    assert trim.deviation_pct(9.95e6) == pytest.approx(0.5)
    assert trim.deviation_pct(10.0e6) == pytest.approx(0.0)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 85.0])
def test_sensor_reads_back_its_temperature(temp):
    volts = trim.SENSE_CURRENT * trim.SENSE_OHMS * (1 + trim.SENSE_TC * (temp - trim.SENSE_TNOM))
    assert trim.sensed_temperature(volts) == pytest.approx(temp)


# ----------------------------------------------------------------------------
# Settling check
# ----------------------------------------------------------------------------
def test_settled_clock_gives_mean_of_last_periods():
    spans = np.concatenate([np.full(6, 120e-9), np.full(16, 100e-9)])
    assert trim.settled_mean(spans) == pytest.approx(10.0e6)


def test_drifting_clock_is_refused():
    # 0.01 % per period puts 0.04 % between the two halves
    spans = 100e-9 * (1 + 1e-4 * np.arange(24))
    with pytest.raises(trim.BenchError, match="not settled"):
        trim.settled_mean(spans)


def test_too_few_periods_are_refused():
    with pytest.raises(trim.BenchError, match="needed"):
        trim.settled_mean(np.full(trim.MEAN_PERIODS - 1, 100e-9))


# ----------------------------------------------------------------------------
# Run length from the nearest finished run
# ----------------------------------------------------------------------------
def test_run_without_forecast_is_the_longest():
    assert trim.run_time(None) == trim.RUN_TIME_MAX


def test_forecast_run_holds_the_needed_periods_after_ready():
    forecast = {"frequency": 10.0e6, "ready": 60e-9}
    length = trim.run_time(forecast)
    periods = (length - forecast["ready"]) * trim.FORECAST_MARGIN * forecast["frequency"]
    assert periods >= trim.NEEDED_PERIODS
    assert length < trim.RUN_TIME_MAX


def test_slow_forecast_is_capped_at_the_longest_run():
    assert trim.run_time({"frequency": 2.0e6, "ready": 0.3e-6}) == trim.RUN_TIME_MAX


def test_forecast_scales_from_the_nearest_code_at_the_same_point():
    results = {
        (64, 27.0, 1.8): {"frequency": 10.0e6, "ready": 50e-9},
        (32, 27.0, 1.8): {"frequency": 8.4e6, "ready": 70e-9},
        (70, 85.0, 1.8): {"frequency": 9.0e6, "ready": 40e-9},
        (66, 27.0, 1.8): trim.BenchError("failed run"),
    }
    forecast = trim.forecast_from(results, 67, 27.0, 1.8)
    assert forecast["frequency"] == pytest.approx(10.0e6 * trim.STEP_RATIO ** 3)
    assert forecast["ready"] == 50e-9
    assert trim.forecast_from(results, 67, -40.0, 1.8) is None


def test_short_run_is_run_again_at_full_length():
    class ShortFirst(trim.Bench):
        def __init__(self):
            self.lengths = []

        def run(self, code, temp, vdd, length, suffix=""):
            self.lengths.append(length)
            if length < trim.RUN_TIME_MAX:
                raise trim.ShortRun("clock not settled")
            return {"frequency": 10.0e6, "ready": 50e-9}

    bench = ShortFirst()
    result = bench.frequency(64, 27.0, 1.8, {"frequency": 10.0e6, "ready": 50e-9})
    assert result["frequency"] == 10.0e6
    assert bench.lengths[0] < trim.RUN_TIME_MAX
    assert bench.lengths[1] == trim.RUN_TIME_MAX


# ----------------------------------------------------------------------------
# Failed runs in the search
# ----------------------------------------------------------------------------
class TableBench:
    """Stands in for the simulator: a geometric code table, some codes failing."""

    def __init__(self, failing):
        self.failing = set(failing)
        self.table = 6.5e6 * STEP ** (np.arange(128) + 0.5)

    def frequency(self, code, temp, vdd, forecast=None):
        if code in self.failing:
            raise trim.BenchError(f"code {code} failed")
        return {"frequency": self.table[code], "ready": 60e-9}


def test_failed_spare_run_does_not_stop_the_search():
    # code 32 is run beside trial 64 but never asked for, since 64 is kept
    bench = TableBench([32])
    with ThreadPoolExecutor(max_workers=trim.PARALLEL) as pool:
        code, trials, results = trim.search_code(bench, pool)
    assert code == search.binary_search(lambda each: bench.table[each])[0]
    assert isinstance(results[(32, trim.TRIM_TEMP, trim.TRIM_VDD)], trim.BenchError)
    assert 32 not in [each for each, _ in trials]


def test_failed_trial_stops_the_search():
    bench = TableBench([96])
    with ThreadPoolExecutor(max_workers=trim.PARALLEL) as pool:
        with pytest.raises(trim.BenchError, match="code 96"):
            trim.search_code(bench, pool)
