# ============================================================================
# test_meas.py   Clock measurements on known square waves
# ============================================================================

import numpy as np
import pytest

from minroc import meas


def square(period, high, cycles, start=0.0, step=0.1e-9, vdd=1.8, edge=0.2e-9):
    """A trapezoid clock with rising edges at start + k * period."""
    time = np.arange(0.0, start + cycles * period, step)
    phase = np.mod(time - start, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    value = vdd * (rise - fall)
    value[time < start] = 0.0
    return time, value


def pulses(edges, high=40e-9, edge=0.2e-9, vdd=1.8):
    """Exact piecewise-linear clock with rising edges at `edges`."""
    time = [0.0]
    value = [0.0]
    for start in edges:
        time += [start, start + edge, start + high, start + high + edge]
        value += [0.0, vdd, vdd, 0.0]
    return np.array(time), np.array(value)


def test_frequency_of_known_square_wave():
    time, value = square(100e-9, 40e-9, 40)
    assert meas.frequency(time, value, 0.9) == pytest.approx(10.0e6, rel=1e-4)


def test_factor_of_two_is_seen():
    time, value = square(200e-9, 40e-9, 20)
    assert meas.frequency(time, value, 0.9) == pytest.approx(5.0e6, rel=1e-4)


def test_swapped_edges_keep_period_and_swap_duty():
    time, value = square(100e-9, 30e-9, 30)
    inverted = 1.8 - value
    assert meas.frequency(time, inverted, 0.9) == pytest.approx(10.0e6, rel=1e-4)
    assert meas.duty(time, value, 0.9) == pytest.approx(0.30, abs=0.005)
    assert meas.duty(time, inverted, 0.9) == pytest.approx(0.70, abs=0.005)


@pytest.mark.parametrize("high", [30e-9, 70e-9])
def test_narrowest_pulse_takes_the_smaller_side(high):
    time, value = square(100e-9, high, 20)
    assert meas.narrowest_pulse(time, value, 0.9) == pytest.approx(30e-9, rel=1e-2)


def decaying_clock(amplitude, constant, stop, start=1e-6, period=100e-9):
    """Rising edges from `start` whose period error decays from `amplitude` with `constant`."""
    edges = [start]
    while edges[-1] < stop:
        error = amplitude * np.exp(-(edges[-1] - start) / constant)
        edges.append(edges[-1] + period * (1 + error))
    return pulses(edges)


def test_settle_time_of_a_decaying_period():
    # period error 5 % decaying with 2 us, starting at 1 us
    time, value = decaying_clock(0.05, 2e-6, 14e-6)
    settle = meas.settle_time(time, value, 0.9, 1e-6, 100e-9, 1e-3, 32)
    # exp(-t / 2 us) < 0.02 at t = 7.8 us
    assert settle == pytest.approx(7.8e-6, abs=0.3e-6)


def test_slow_tail_fails_a_short_run():
    # 1 % decaying with 20 us is still 0.6 % off the settled period at 11 us
    time, value = decaying_clock(0.01, 20e-6, 11e-6)
    with pytest.raises(meas.MeasureError, match="within 0.1 %"):
        meas.settle_time(time, value, 0.9, 0.0, 100e-9, 1e-3, 32)


def test_slow_tail_settles_late_in_a_long_run():
    # 1 % decaying with 20 us enters 0.1 % after 20 us * ln(10) = 46 us
    time, value = decaying_clock(0.01, 20e-6, 52e-6)
    settle = meas.settle_time(time, value, 0.9, 1e-6, 100e-9, 1e-3, 32)
    assert settle == pytest.approx(46.05e-6, abs=0.2e-6)


def test_wrong_final_period_fails():
    time, value = decaying_clock(0.05, 2e-6, 14e-6)
    for final in (50e-9, 200e-9):
        with pytest.raises(meas.MeasureError):
            meas.settle_time(time, value, 0.9, 1e-6, final, 1e-3, 32)


def test_too_few_judged_periods_fail():
    # settled after about 7.8 us, and only about 22 periods follow by 10 us
    time, value = decaying_clock(0.05, 2e-6, 10e-6)
    with pytest.raises(meas.MeasureError, match="32 needed"):
        meas.settle_time(time, value, 0.9, 1e-6, 100e-9, 1e-3, 32)


def test_settled_period_is_the_mean_of_the_last_periods():
    spans = np.concatenate([np.full(6, 120e-9), np.full(8, 100e-9), [99e-9, 101e-9] * 4])
    assert meas.settled_period(spans) == pytest.approx(100e-9)


def test_drifting_period_is_refused():
    spans = 100e-9 * (1 + 1e-4 * np.arange(24))
    with pytest.raises(meas.MeasureError, match="not settled"):
        meas.settled_period(spans)


@pytest.mark.parametrize("mean_count, drift_count", [(8, 4), (4, 2)])
def test_drift_limit_holds_per_period(mean_count, drift_count):
    slow = 100e-9 * (1 + 5e-5 * np.arange(24))
    fast = 100e-9 * (1 + 1e-4 * np.arange(24))
    assert meas.settled_period(slow, mean_count, drift_count) == pytest.approx(
        slow[-mean_count:].mean())
    with pytest.raises(meas.MeasureError, match="not settled"):
        meas.settled_period(fast, mean_count, drift_count)


def test_unsettled_run_fails():
    edges = [0.0]
    while edges[-1] < 5e-6:
        edges.append(edges[-1] + 100e-9 * (1 + 0.02 * (1 - edges[-1] / 5e-6)))
    time, value = pulses(edges)
    _, spans = meas.periods(time, value, 0.9)
    with pytest.raises(meas.MeasureError):
        meas.settle_time(time, value, 0.9, 0.0, spans[-8:].mean(), 1e-3, 32)


def test_spread_of_unequal_periods_in_both_orders():
    periods = [100e-9, 101e-9] * 20
    for order in (periods, periods[::-1]):
        edges = np.concatenate([[0.0], np.cumsum(order)])
        time, value = pulses(edges[1:])
        assert meas.spread(time, value, 0.9, 0.0, 32) == pytest.approx(0.00995, rel=0.05)


def test_flat_signal_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(meas.MeasureError):
        meas.frequency(time, np.zeros_like(time), 0.9)


# ----------------------------------------------------------------------------
# Window means and shifts
# ----------------------------------------------------------------------------
def test_mean_between_of_known_waveforms():
    time = np.linspace(0.0, 1e-6, 1001)
    assert meas.mean_between(time, 0.5 + time / 1e-6, 0.2e-6, 0.6e-6) == pytest.approx(0.9)
    square_time, square_value = square(100e-9, 30e-9, 10, step=0.01e-9, edge=0.01e-9)
    assert meas.mean_between(square_time, square_value, 200e-9, 600e-9) == pytest.approx(
        1.8 * 0.3, rel=2e-3)


@pytest.mark.parametrize("start, stop", [(0.6e-6, 0.2e-6), (-0.1e-6, 0.5e-6), (0.5e-6, 1.2e-6)])
def test_mean_between_refuses_a_bad_window(start, stop):
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(meas.MeasureError, match="window"):
        meas.mean_between(time, np.ones_like(time), start, stop)


def test_mean_between_refuses_garbled_input():
    time = np.linspace(0.0, 1e-6, 101)
    value = np.ones_like(time)
    value[40] = np.nan
    with pytest.raises(meas.MeasureError):
        meas.mean_between(time, value, 0.1e-6, 0.9e-6)
    with pytest.raises(meas.MeasureError):
        meas.mean_between(time, value[:50], 0.1e-6, 0.4e-6)


def test_shift_has_the_sign_and_size_of_the_change():
    assert meas.shift_pct(10.01e6, 10.0e6) == pytest.approx(0.1)
    assert meas.shift_pct(9.99e6, 10.0e6) == pytest.approx(-0.1)
    assert meas.shift_pct(10.0e6, 10.0e6) == 0.0


@pytest.mark.parametrize("value, reference", [(10e6, 0.0), (10e6, -10e6), (np.nan, 10e6),
                                              (10e6, np.inf)])
def test_shift_refuses_a_bad_reference(value, reference):
    with pytest.raises(meas.MeasureError):
        meas.shift_pct(value, reference)


@pytest.mark.parametrize("shifts", [[0.02, -0.03], [-0.03, 0.02], [0.03, -0.02], [-0.02, 0.03]])
def test_largest_shift_is_the_larger_magnitude_in_either_order(shifts):
    assert meas.largest_shift(shifts) == pytest.approx(0.03)


@pytest.mark.parametrize("shifts", [[], [0.01, np.nan]])
def test_largest_shift_refuses_missing_values(shifts):
    with pytest.raises(meas.MeasureError):
        meas.largest_shift(shifts)


def test_paired_error_of_known_spread():
    reference = np.full(4, 100e-9)
    window = 100e-9 * (1 + 1e-4 * np.array([1, -1, 1, -1]))
    # deviations of +-1e-4 over 3 degrees of freedom, then over sqrt(4)
    expected = np.sqrt(4e-8 / 3 / 4)
    assert meas.paired_shift_error([(window, reference)]) == pytest.approx(expected)
    assert meas.paired_shift_error([(window, reference), (reference, window)]) == pytest.approx(
        expected, rel=1e-3)


def test_paired_error_drops_settling_that_both_runs_share():
    reference = 100e-9 * (1 + 1e-3 * np.array([4, 2, 1, 0.5]))
    assert meas.paired_shift_error([(reference * 1.0002, reference)]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("pairs", [
    [],
    [(np.full(4, 100e-9), np.full(3, 100e-9))],
    [(np.full(4, 100e-9), np.full(4, 100e-9)), (np.full(3, 100e-9), np.full(3, 100e-9))],
    [(np.array([100e-9, np.nan, 100e-9, 100e-9]), np.full(4, 100e-9))],
    [(np.full(4, 100e-9), np.zeros(4))],
])
def test_paired_error_refuses_missing_or_garbled_windows(pairs):
    with pytest.raises(meas.MeasureError):
        meas.paired_shift_error(pairs)


# ----------------------------------------------------------------------------
# Ramp capacitance
# ----------------------------------------------------------------------------
def sawtooth(current=10e-6, capacitance=1e-12, period=100e-9, length=1e-6):
    """Ramps from 0.1 V under a constant current, each reset after half a period."""
    time = np.linspace(0, length, 100001)
    phase = time % period
    charging = phase < period / 2
    voltage = np.where(charging, 0.1 + current / capacitance * phase, 0.0)
    return time, voltage, np.where(charging, current, 0.0)


@pytest.mark.parametrize("capacitance", [0.5e-12, 1e-12, 2e-12])
def test_ramp_capacitance_of_known_ramps(capacitance):
    time, voltage, current = sawtooth(capacitance=capacitance)
    assert meas.ramp_capacitance(time, voltage, current, 0.2, 0.3, 0, 1e-6) == \
        pytest.approx(capacitance, rel=1e-4)


def test_ramp_capacitance_sees_a_factor_of_two_in_current():
    time, voltage, current = sawtooth()
    assert meas.ramp_capacitance(time, voltage, 2 * current, 0.2, 0.3, 0, 1e-6) == \
        pytest.approx(2e-12, rel=1e-4)


def test_ramp_capacitance_refuses_swapped_levels():
    time, voltage, current = sawtooth()
    with pytest.raises(meas.MeasureError, match="do not rise"):
        meas.ramp_capacitance(time, voltage, current, 0.3, 0.2, 0, 1e-6)


def test_ramp_capacitance_needs_two_whole_ramps():
    time, voltage, current = sawtooth()
    with pytest.raises(meas.MeasureError, match="2 needed"):
        meas.ramp_capacitance(time, voltage, current, 0.2, 0.3, 0.95e-6, 1e-6)


def test_ramp_with_no_charge_is_refused():
    time, voltage, current = sawtooth()
    with pytest.raises(meas.MeasureError, match="charge"):
        meas.ramp_capacitance(time, voltage, 0 * current, 0.2, 0.3, 0, 1e-6)


def test_ramp_that_falls_back_is_refused():
    time, voltage, current = sawtooth()
    voltage = np.where((time % 100e-9 > 12e-9) & (time % 100e-9 < 13e-9), 0.05, voltage)
    with pytest.raises(meas.MeasureError, match="falls back"):
        meas.ramp_capacitance(time, voltage, current, 0.2, 0.3, 0, 1e-6)
