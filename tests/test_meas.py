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
