# ============================================================================
# meas.py   Clock frequency, period, settling and pulse measurements
# ============================================================================
"""Edge-based measurements on a sampled clock waveform."""

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs."""


def crossings(time, value, level, direction):
    """Interpolated times where `value` crosses `level`, rising (+1) or falling (-1)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    above = value >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError("direction must be +1 or -1")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level, after=0.0):
    """Rising-edge times after `after` and the periods between them."""
    edges = crossings(time, value, level, +1)
    edges = edges[edges >= after]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {after:g} s")
    return edges[1:], np.diff(edges)


def frequency(time, value, level, after=0.0, count=None):
    """Mean frequency over the last `count` periods (all when None)."""
    _, spans = periods(time, value, level, after)
    if count is not None:
        if spans.size < count:
            raise MeasureError(f"{spans.size} periods, {count} needed")
        spans = spans[-count:]
    return 1.0 / spans.mean()


SETTLED_MEAN_PERIODS = 8
SETTLED_DRIFT_PERIODS = 4
# 2.5e-4 between the means of 4 periods and the 4 before
SETTLED_DRIFT_PER_PERIOD = 6.25e-5


def settled_period(spans, mean_count=SETTLED_MEAN_PERIODS, drift_count=SETTLED_DRIFT_PERIODS):
    """Mean of the last `mean_count` periods, refused while they still drift.

    The mean of the last `drift_count` periods must lie within
    `drift_count` times SETTLED_DRIFT_PER_PERIOD of the mean of the ones
    before them.
    """
    spans = np.asarray(spans, dtype=float)
    if spans.size < max(mean_count, 2 * drift_count):
        raise MeasureError(f"{spans.size} periods, {max(mean_count, 2 * drift_count)} needed")
    last = spans[-drift_count:].mean()
    before = spans[-2 * drift_count:-drift_count].mean()
    drift = abs(last / before - 1.0)
    if drift > drift_count * SETTLED_DRIFT_PER_PERIOD:
        raise MeasureError(f"clock not settled: last {drift_count} periods differ from "
                           f"the {drift_count} before by {100 * drift:.3f} %")
    return spans[-mean_count:].mean()


def mean_between(time, value, start, stop):
    """Time average of `value` from `start` to `stop`, trapezoidal."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two points or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasureError("value is not finite or time is not monotonic")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def shift_pct(value, reference):
    """Relative change of `value` from `reference`, in per cent."""
    if not (np.isfinite(value) and np.isfinite(reference) and reference > 0):
        raise MeasureError(f"shift of {value!r} from {reference!r} is undefined")
    return 100.0 * (value / reference - 1.0)


def largest_shift(shifts):
    """Largest magnitude among `shifts`."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size == 0 or not np.all(np.isfinite(shifts)):
        raise MeasureError("no shifts, or a shift that is not finite")
    return float(np.abs(shifts).max())


def paired_shift_error(pairs):
    """Standard error of a shift between two window means, relative.

    `pairs` holds (window, reference) period arrays taken at the same period
    indices of two runs. The spread of their period ratios about each pair's
    mean is pooled over the pairs, so that settling common to both runs drops
    out.
    """
    squares = 0.0
    freedom = 0
    size = None
    for window, reference in pairs:
        window = np.asarray(window, dtype=float)
        reference = np.asarray(reference, dtype=float)
        if window.shape != reference.shape or window.ndim != 1 or window.size < 2:
            raise MeasureError("each pair must be two equal windows of two periods or more")
        if size is not None and window.size != size:
            raise MeasureError("windows of unequal length")
        if not (np.all(np.isfinite(window)) and np.all(np.isfinite(reference))
                and np.all(window > 0) and np.all(reference > 0)):
            raise MeasureError("a period that is not finite and positive")
        size = window.size
        ratio = window / reference
        squares += float(np.sum((ratio - ratio.mean()) ** 2))
        freedom += ratio.size - 1
    if freedom == 0:
        raise MeasureError("no pairs of windows")
    return float(np.sqrt(squares / freedom / size))


def settle_time(time, value, level, start, final, tolerance, judged):
    """Time from `start` until every later period lies within `tolerance` of `final`.

    `final` is the settled period from another run. At least `judged` periods
    must follow the last one outside the tolerance, or the run is refused.
    """
    if not final > 0:
        raise MeasureError(f"final period {final!r} is not positive")
    ends, spans = periods(time, value, level, start)
    outside = np.nonzero(np.abs(spans / final - 1.0) > tolerance)[0]
    after = spans.size if outside.size == 0 else spans.size - 1 - outside[-1]
    if after < judged:
        raise MeasureError(f"only {after} periods within {100 * tolerance:g} % of the final "
                           f"period at the end of the run, {judged} needed")
    first = ends[0] - spans[0] if outside.size == 0 else ends[outside[-1]]
    return first - start


def spread(time, value, level, after, count):
    """Peak-to-peak spread of the last `count` periods, relative to their mean."""
    _, spans = periods(time, value, level, after)
    if spans.size < count:
        raise MeasureError(f"{spans.size} periods, {count} needed")
    spans = spans[-count:]
    return (spans.max() - spans.min()) / spans.mean()


def edges(time, value, level):
    """Interpolated times of every crossing of `level`, both directions, in order."""
    return np.sort(np.concatenate([crossings(time, value, level, +1),
                                   crossings(time, value, level, -1)]))


def narrowest_pulse(time, value, level, after=0.0):
    """Narrowest high or low pulse that starts and ends after `after`."""
    edges_after = edges(time, value, level)
    edges_after = edges_after[edges_after >= after]
    if edges_after.size < 2:
        raise MeasureError("no whole pulse after the start")
    return np.diff(edges_after).min()


def duty(time, value, level, after=0.0):
    """High time over period, averaged over whole periods after `after`."""
    rising = crossings(time, value, level, +1)
    falling = crossings(time, value, level, -1)
    rising = rising[rising >= after]
    if rising.size < 2:
        raise MeasureError("fewer than two rising edges")
    highs = []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if fall.size != 1:
            raise MeasureError("a period without exactly one falling edge")
        highs.append((fall[0] - start) / (stop - start))
    return float(np.mean(highs))


def ramp_capacitance(time, voltage, current, low, high, start, stop):
    """Charge over voltage of every rising ramp from `low` to `high` inside a window.

    Each ramp that crosses `low` and then `high`, both between `start` and
    `stop`, gives the integral of `current` between the two crossings over
    high - low. Returns the mean over the ramps.
    """
    if not high > low:
        raise MeasureError(f"ramp levels {low!r} to {high!r} do not rise")
    rising_low = crossings(time, voltage, low, +1)
    rising_high = crossings(time, voltage, high, +1)
    values = []
    for begin in rising_low[(rising_low >= start) & (rising_low < stop)]:
        later = rising_high[rising_high > begin]
        if later.size == 0 or later[0] > stop:
            continue
        end = float(later[0])
        falls = crossings(time, voltage, low, -1)
        if np.any((falls > begin) & (falls < end)):
            raise MeasureError(f"ramp from {begin:g} s falls back under {low:g} V")
        charge = mean_between(time, current, float(begin), end) * (end - begin)
        if not charge > 0:
            raise MeasureError(f"ramp from {begin:g} s took a charge of {charge:g} C")
        values.append(charge / (high - low))
    if len(values) < 2:
        raise MeasureError(f"{len(values)} whole ramps from {low:g} to {high:g} V in the window, "
                           f"2 needed")
    return float(np.mean(values))
