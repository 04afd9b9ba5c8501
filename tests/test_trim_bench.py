# ============================================================================
# test_trim_bench.py   Trim bench arithmetic without simulation
# ============================================================================

import importlib.util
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


class ShortBench(trim.Bench):
    """Leaves the clock unsettled in every run shorter than `settled`."""

    def __init__(self, settled, seen=None):
        self.settled = settled
        self.seen = seen
        self.lengths = []
        self.suffixes = []

    def run(self, code, temp, vdd, length, suffix=""):
        self.lengths.append(length)
        self.suffixes.append(suffix)
        if length < self.settled:
            raise trim.ShortRun("clock not settled", self.seen)
        return {"frequency": 10.0e6, "ready": 50e-9}


def test_short_run_is_run_again_for_a_few_periods_more():
    bench = ShortBench(1.5e-6)
    forecast = {"frequency": 10.0e6, "ready": 50e-9}
    result = bench.frequency(64, 27.0, 1.8, forecast)
    assert result["frequency"] == 10.0e6
    first = trim.run_time(forecast)
    assert bench.lengths == [first, pytest.approx(trim.rerun_time(first, forecast))]
    assert first + 0.6e-6 <= bench.lengths[1] < trim.RUN_TIME_MAX
    assert bench.suffixes == ["", "_again"]


def test_run_still_short_goes_to_full_length():
    bench = ShortBench(trim.RUN_TIME_MAX)
    bench.frequency(64, 27.0, 1.8, {"frequency": 10.0e6, "ready": 50e-9})
    assert len(bench.lengths) == 3
    assert bench.lengths[-1] == trim.RUN_TIME_MAX
    assert bench.suffixes == ["", "_again", "_long"]


def test_run_much_slower_than_forecast_goes_to_full_length():
    # six periods more at the 1.5 MHz that the run showed pass the longest run
    bench = ShortBench(trim.RUN_TIME_MAX, seen=1.5e6)
    bench.frequency(64, 27.0, 1.8, {"frequency": 10.0e6, "ready": 50e-9})
    assert bench.lengths[1:] == [trim.RUN_TIME_MAX]
    assert bench.suffixes == ["", "_long"]


def test_rerun_sized_from_the_slower_frequency_seen():
    forecast = {"frequency": 10.0e6, "ready": 50e-9}
    first = trim.run_time(forecast)
    slower = trim.rerun_time(first, {**forecast, "frequency": 9.0e6})
    bench = ShortBench(slower, seen=9.0e6)
    bench.frequency(64, 27.0, 1.8, forecast)
    assert bench.lengths == [first, pytest.approx(slower)]
    assert slower > trim.rerun_time(first, forecast)


def test_settled_mean_reports_the_frequency_it_saw():
    spans = [1e-7] * 5
    with pytest.raises(trim.ShortRun) as error:
        trim.settled_mean(spans)
    assert error.value.frequency == pytest.approx(1e7)


def test_run_never_settled_fails():
    bench = ShortBench(1.0)
    with pytest.raises(trim.ShortRun):
        bench.frequency(64, 27.0, 1.8, {"frequency": 10.0e6, "ready": 50e-9})
    assert bench.lengths[-1] == trim.RUN_TIME_MAX


# ----------------------------------------------------------------------------
# Search and end codes, one run a step
# ----------------------------------------------------------------------------
class TableBench:
    """Stands in for the simulator: a geometric code table, some codes failing."""

    def __init__(self, failing=(), start=6.5e6, step=STEP):
        self.failing = set(failing)
        self.table = start * step ** (np.arange(128) + 0.5)
        self.runs = []

    def frequency(self, code, temp, vdd, forecast=None, **options):
        self.runs.append((code, forecast))
        if code in self.failing:
            raise trim.BenchError(f"code {code} failed")
        return {"frequency": self.table[code], "ready": 60e-9, "vdd": vdd, "temp": temp}


@pytest.mark.parametrize("start", [6.5e6, 7.3e6, 8.0e6, 9.9e6, 11.0e6, 14.0e6])
def test_search_ends_on_the_seven_step_code(start):
    bench = TableBench(start=start)
    code, runs, results = trim.search_code(bench)
    assert code == search.binary_search(lambda each: bench.table[each])[0]
    assert [each for each, _ in runs] == [each for each, _ in bench.runs]
    assert len(results) == len(runs)


def test_search_brackets_the_limit_in_few_runs():
    bench = TableBench(start=8.0e6)
    code, runs, _ = trim.search_code(bench)
    assert bench.table[code] <= search.KEEP_LIMIT_HZ < bench.table[code + 1]
    assert {code, code + 1} <= {each for each, _ in runs}
    assert len(runs) <= 3


def test_search_at_the_ends_of_the_range():
    fast = TableBench(start=10.5e6)     # every code over the limit
    assert trim.search_code(fast)[0] == 0
    assert max(each for each, _ in fast.runs) == 64
    slow = TableBench(start=4.0e6)      # every code under it
    assert trim.search_code(slow)[0] == 127


def test_search_forecasts_from_the_first_run():
    bench = TableBench(start=8.0e6)
    trim.search_code(bench)
    assert bench.runs[0] == (64, trim.FIRST_GUESS)
    second, forecast = bench.runs[1]
    expected = bench.table[64] * trim.STEP_RATIO ** (second - 64)
    assert forecast["frequency"] == pytest.approx(expected)


def test_search_off_step_still_finds_the_code():
    # the real step is 20 % larger than the string's, so forecasts miss
    bench = TableBench(start=7.0e6, step=trim.STEP_RATIO ** 1.2)
    code, _, _ = trim.search_code(bench)
    assert code == search.binary_search(lambda each: bench.table[each])[0]


def test_search_falls_back_to_seven_steps_on_runs_that_do_not_rise(capsys):
    bench = TableBench()
    plain = trim.search_code(TableBench())[0]
    # the pair that the forecast picks reads falling with code
    bench.table[plain] = 10.5e6
    bench.table[plain + 1] = 9.5e6
    code, runs, _ = trim.search_code(bench)
    assert code == search.binary_search(lambda each: bench.table[each])[0]
    trials = [each for each, _ in search.binary_search(lambda each: bench.table[each])[1]]
    assert set(trials) <= {each for each, _ in runs}
    assert "do not rise with code" in capsys.readouterr().err


def test_failed_run_stops_the_search():
    bench = TableBench([64])
    with pytest.raises(trim.BenchError, match="code 64"):
        trim.search_code(bench)


def test_end_codes_run_fastest_first_and_forecast_the_slowest(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    bench = TableBench()
    assert trim.trim_ends(bench) == 0
    (first, guess), (second, forecast) = bench.runs
    assert (first, guess, second) == (127, trim.FASTEST_GUESS, 0)
    assert forecast["frequency"] == pytest.approx(bench.table[127] * trim.STEP_RATIO ** -127)
    printed = capsys.readouterr().out
    assert f"f_min_mhz = {bench.table[0] / 1e6:.5f}" in printed
    assert f"f_max_mhz = {bench.table[127] / 1e6:.5f}" in printed


# ----------------------------------------------------------------------------
# One code
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", ["128", "-1", "6.5", ""])
def test_code_out_of_range_is_refused(text):
    with pytest.raises(trim.BenchError, match="not 0 to 127"):
        trim.trim_code(None, text)


@pytest.mark.parametrize("code", [20, 100])
def test_one_code_prints_its_frequency_and_deviation(monkeypatch, capsys, code):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    bench = TableBench()
    assert trim.trim_code(bench, str(code)) == 0
    assert bench.runs == [(code, trim.FIRST_GUESS)]
    frequency = bench.table[code]
    printed = capsys.readouterr().out
    assert f"freq_mhz = {frequency / 1e6:.5f}" in printed
    assert f"dev_pct = {abs(frequency / 10e6 - 1) * 100:.4f}" in printed
    assert "vdd_v = 1.6200" in printed
    assert "temp_c = 85.000" in printed


# ----------------------------------------------------------------------------
# Comparator copy on the settled threshold
# ----------------------------------------------------------------------------
def copy_means(vth=0.51, pair_p=(-0.40, -0.30), pair_n=(-0.40, -0.30), tail=(-0.50, -0.20)):
    means = {trim.COPY_THRESHOLD: vth}
    for name, (vds, vdsat) in (("pair_p", pair_p), ("pair_n", pair_n), ("tail", tail)):
        device = trim.COPY_DEVICES[name]
        means[trim.device_probe(device, "vds")] = vds
        means[trim.device_probe(device, "vdsat")] = vdsat
    return means


def test_margin_is_drain_voltage_over_saturation_voltage():
    margins = trim.comparator_margins(copy_means())
    assert margins["vth"] == pytest.approx(0.51)
    assert margins["pair"] == pytest.approx(0.10)
    assert margins["tail"] == pytest.approx(0.30)
    assert margins["device"] == pytest.approx(0.10)


def test_margin_ignores_the_sign_convention():
    flipped = {key: abs(value) for key, value in copy_means().items()}
    assert trim.comparator_margins(flipped)["pair"] == pytest.approx(0.10)


@pytest.mark.parametrize("thin", ["pair_p", "pair_n"])
def test_pair_margin_is_the_thinner_side(thin):
    sides = {"pair_p": (-0.45, -0.30), "pair_n": (-0.45, -0.30)}
    sides[thin] = (-0.28, -0.30)
    margins = trim.comparator_margins(copy_means(**sides))
    assert margins["pair"] == pytest.approx(-0.02)
    assert margins["device"] == pytest.approx(-0.02)


def test_tail_sets_the_device_margin_when_it_is_thinner():
    margins = trim.comparator_margins(copy_means(tail=(-0.25, -0.20)))
    assert margins["tail"] == pytest.approx(0.05)
    assert margins["device"] == pytest.approx(0.05)


def test_missing_or_bad_copy_values_fail():
    means = copy_means()
    del means[trim.device_probe("xtail_a", "vdsat")]
    with pytest.raises(trim.BenchError, match="lacks"):
        trim.comparator_margins(means)
    with pytest.raises(trim.BenchError, match="not finite"):
        trim.comparator_margins(copy_means(pair_n=(float("nan"), -0.30)))
    with pytest.raises(trim.BenchError, match="missed"):
        trim.comparator_margins(copy_means(vth=0.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_and_thinnest_devices_in_either_order(order):
    hot = trim.comparator_margins(copy_means(vth=0.49, pair_p=(-0.33, -0.30), tail=(-0.70, -0.20)))
    cold = trim.comparator_margins(copy_means(vth=0.55, pair_p=(-0.60, -0.30), tail=(-0.26, -0.20)))
    points = [((64, 85.0, 1.98), hot), ((64, -40.0, 1.62), cold)][::order]
    worst = trim.worst_margins(dict(points))
    assert worst["point"] == (64, 85.0, 1.98)
    assert worst["device"] == pytest.approx(0.03)
    assert worst["vth"] == pytest.approx(0.49)
    assert worst["pair"] == pytest.approx(0.03)
    assert worst["tail"] == pytest.approx(0.06)


def test_no_points_fail():
    with pytest.raises(trim.BenchError):
        trim.worst_margins({})


def test_device_values_are_read_under_their_raw_file_names():
    time = np.linspace(0, 2e-6, 2001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 10e6 * time)
    vectors = {"time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, 1.8),
               "v(sense)": np.full_like(time, 1.0), "v(xdut.rdy)": np.where(time > 0.1e-6, 1.8, 0.0)}
    probe = trim.device_probe("xpair_p", "vds")
    vectors[f"v({probe})"] = np.full_like(time, -0.42)
    result = trim.measure("known", vectors, 27.0, 1.8, 2e-6, (probe,))
    assert result["means"][probe] == pytest.approx(-0.42)
    del vectors[f"v({probe})"]
    with pytest.raises(trim.BenchError, match="lacks"):
        trim.measure("known", vectors, 27.0, 1.8, 2e-6, (probe,))

# Operating point of each run
# ----------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def logged_bench(tmp_path, monkeypatch, log):
    """A bench whose ngspice only writes the given case log."""
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in trim.NEEDED_CELLS))

    def ngspice(command, cwd, stdout, **options):
        stdout.write((CASES / log).read_text(errors="replace"))
        return trim.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(trim.subprocess, "run", ngspice)
    return trim.Bench(tmp_path, tmp_path / "header.spice", netlist)


def test_run_by_newton_is_taken(tmp_path, monkeypatch):
    bench = logged_bench(tmp_path, monkeypatch, "op_newton.log")
    assert "Circuit:" in bench.simulate("c064", ["* deck"])


@pytest.mark.parametrize("log", ["op_fallback.log", "op_garbled.log"])
def test_fallback_or_garbled_log_fails_the_run(tmp_path, monkeypatch, log):
    bench = logged_bench(tmp_path, monkeypatch, log)
    with pytest.raises(trim.BenchError, match="c064"):
        bench.simulate("c064", ["* deck"])


# ----------------------------------------------------------------------------
# Supply term and its parts
# ----------------------------------------------------------------------------
def point(vdd, frequency, current=12e-6, capacitance=1.3e-12):
    return {"vdd": vdd, "frequency": frequency, "current": current, "capacitance": capacitance}


def test_supply_sensitivity_is_the_change_over_the_middle_per_volt():
    split = trim.supply_split(point(1.62, 9.99e6), point(1.80, 10.0e6), point(1.98, 10.026e6))
    assert split["total"] == pytest.approx(100 * 0.036e6 / 10.0e6 / 0.36)
    assert split["current"] == pytest.approx(0.0)
    assert split["capacitance"] == pytest.approx(0.0)
    assert split["switching"] == pytest.approx(split["total"])


def test_supply_parts_take_their_signs_and_add_up():
    low = point(1.62, 10.0e6, current=12.0e-6, capacitance=1.300e-12)
    high = point(1.98, 10.0e6 * 1.012 / 0.999, current=12.0e-6 * 1.012, capacitance=1.300e-12 * 0.999)
    split = trim.supply_split(low, point(1.80, 10.0e6), high)
    assert split["current"] == pytest.approx(100 * np.log(1.012) / 0.36)
    assert split["capacitance"] == pytest.approx(-100 * np.log(0.999) / 0.36)
    assert split["capacitance"] > 0
    assert split["current"] + split["capacitance"] + split["switching"] == pytest.approx(split["total"])
    # a frequency that falls with supply gives a negative total
    falling = trim.supply_split(high | {"vdd": 1.62}, point(1.80, 10.0e6), low | {"vdd": 1.98})
    assert falling["total"] < 0 and falling["current"] < 0


@pytest.mark.parametrize("key,value", [("current", None), ("capacitance", 0.0),
                                       ("frequency", float("nan")), ("current", -1e-6)])
def test_missing_or_bad_split_values_fail(key, value):
    low = point(1.62, 9.99e6)
    low[key] = value
    with pytest.raises(trim.BenchError):
        trim.supply_split(low, point(1.80, 10.0e6), point(1.98, 10.01e6))


def test_supply_points_in_the_wrong_order_fail():
    with pytest.raises(trim.BenchError, match="do not rise"):
        trim.supply_split(point(1.98, 9.99e6), point(1.80, 10.0e6), point(1.62, 10.01e6))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_magnitude_in_either_order(order):
    values = dict(list({-40.0: 0.12, 27.0: -0.31, 85.0: 0.30}.items())[::order])
    assert trim.largest_magnitude(values) == (27.0, -0.31)


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(trim.BenchError):
        trim.largest_magnitude({})
    with pytest.raises(trim.BenchError):
        trim.largest_magnitude({27.0: float("nan")})


def test_split_run_measures_current_and_capacitance():
    time = np.linspace(0, 2e-6, 200001)
    phase = time % 100e-9
    clock = np.where(phase < 50e-9, 1.8, 0.0)
    charging = (phase < 50e-9)
    ramp = np.where(charging, 0.1 + 10e-6 / 1.3e-12 * phase, 0.0)
    vectors = {"time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, 1.8),
               "v(sense)": np.full_like(time, 1.0), "v(xdut.rdy)": np.where(time > 0.1e-6, 1.8, 0.0),
               "v(xdut.r1)": ramp, "v(xdut.r2)": np.roll(ramp, 5000),
               f"i({trim.RAMP_CURRENT})": np.full_like(time, -10e-6)}
    result = trim.measure("known", vectors, 27.0, 1.8, 2e-6, (), split=True)
    assert result["frequency"] == pytest.approx(10e6)
    assert result["current"] == pytest.approx(10e-6, rel=1e-3)
    assert result["capacitance_sides"] == pytest.approx([1.3e-12, 1.3e-12], rel=1e-3)
    del vectors["v(xdut.r2)"]
    with pytest.raises(trim.BenchError, match="lacks"):
        trim.measure("known", vectors, 27.0, 1.8, 2e-6, (), split=True)


def test_temperature_names():
    assert [trim.temperature_name(temp) for temp in trim.TEMPERATURES] == ["m40c", "27c", "85c"]


def test_temperature_curve_of_a_known_parabola():
    def frequency(temp):
        return 10e6 * (1 - 27e-6 * (temp - 27) - 0.58e-6 * (temp - 27) ** 2)
    slope, curvature = trim.temperature_curve({temp: frequency(temp) for temp in (85.0, -40.0, 27.0)})
    assert slope == pytest.approx(-27.0)
    assert curvature == pytest.approx(-0.58)


def test_temperature_curve_needs_its_three_points():
    with pytest.raises(trim.BenchError):
        trim.temperature_curve({-40.0: 10e6, 85.0: 9.9e6})
    with pytest.raises(trim.BenchError):
        trim.temperature_curve({-40.0: 10e6, 27.0: 0.0, 85.0: 9.9e6})
