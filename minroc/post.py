# ============================================================================
# post.py   Figures from the benches' raw files
# ============================================================================
"""Print bench figures as 'name = value' from raw files in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from minroc import jitter, meas, oplog, rawfile

SETTLE_TOLERANCE = 1e-3
SPREAD_PERIODS = 32
DUTY_PERIODS = 8


def level(vectors):
    return 0.5 * float(np.median(vectors["v(vdd)"]))


def ready_time(vectors, half):
    rising = meas.crossings(vectors["time"], vectors["v(xdut.rdy)"], half, +1)
    if rising.size == 0:
        raise meas.MeasureError("ready never rose")
    return float(rising[0])


def startup(folder):
    """Settling of the start-up run against the final period of the settled run."""
    settled = rawfile.read(folder / "settled.raw")
    half = level(settled)
    _, spans = meas.periods(settled["time"], settled["v(clk)"], half, ready_time(settled, half))
    final = meas.settled_period(spans)
    rising = meas.crossings(settled["time"], settled["v(clk)"], half, +1)
    if rising.size < DUTY_PERIODS + 1:
        raise meas.MeasureError(f"{rising.size} rising edges in the settled run, {DUTY_PERIODS + 1} needed")
    duty = meas.duty(settled["time"], settled["v(clk)"], half, float(rising[-DUTY_PERIODS - 1]))

    vectors = rawfile.read(folder / "startup.raw")
    time, clk = vectors["time"], vectors["v(clk)"]
    enable = meas.crossings(time, vectors["v(en)"], half, +1)
    if enable.size != 1:
        raise meas.MeasureError(f"expected one enable edge, found {enable.size}")
    start = float(enable[0])
    settle = meas.settle_time(time, clk, half, start, final, SETTLE_TOLERANCE, SPREAD_PERIODS)
    first_edge = meas.crossings(time, clk, half, +1)[0]
    return {
        "settle_us": settle * 1e6,
        "period_pp_pct": 100 * meas.spread(time, clk, half, start, SPREAD_PERIODS),
        "min_pulse_ns": 1e9 * meas.narrowest_pulse(time, clk, half, start),
        "freq_mhz": 1e-6 / final,
        "duty_pct": 100 * duty,
        "ready_us": 1e6 * (ready_time(vectors, half) - start),
        "first_edge_us": 1e6 * (first_edge - start),
    }


EDGES_BEFORE_FALL = 3


def pulse_around_fall(edges, fall, stop):
    """Narrowest CLK pulse from a whole period before `fall` until `stop`.

    The window opens at the third CLK edge before the fall, so it holds the
    pulse in progress at the fall and the two whole pulses before it.
    """
    before = edges[edges < fall]
    if before.size < EDGES_BEFORE_FALL:
        raise meas.MeasureError(f"{before.size} CLK edges before EN fell at {fall:g} s, "
                                f"{EDGES_BEFORE_FALL} needed")
    inside = edges[(edges >= before[-EDGES_BEFORE_FALL]) & (edges <= stop)]
    return float(np.diff(inside).min())


def pulse_after_restart(edges, rise, fall):
    """Narrowest CLK pulse that starts after EN rises and ends before it falls."""
    inside = edges[(edges > rise) & (edges < fall)]
    if inside.size < 2:
        raise meas.MeasureError("no whole CLK pulse between the restart and the second fall of EN")
    return float(np.diff(inside).min())


def ready_held(time, ready, half, rise, fall):
    """Ready's first fall after the restart's ready, measured from `fall`."""
    rising = meas.crossings(time, ready, half, +1)
    rising = rising[rising > rise]
    if rising.size == 0:
        raise meas.MeasureError("ready never rose after the restart")
    falling = meas.crossings(time, ready, half, -1)
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise meas.MeasureError("ready never fell after the restart")
    return float(falling[0] - fall)


def en_fall(folder):
    """EN falls twice at unrelated phases of CLK, with a restart between."""
    vectors = rawfile.read(folder / "en_fall.raw")
    time, clk, ready = vectors["time"], vectors["v(clk)"], vectors["v(xdut.rdy)"]
    half = level(vectors)
    rises = meas.crossings(time, vectors["v(en)"], half, +1)
    falls = meas.crossings(time, vectors["v(en)"], half, -1)
    if rises.size != 1 or falls.size != 2 or not falls[0] < rises[0] < falls[1]:
        raise meas.MeasureError(f"expected a fall, a rise and a fall of enable, found "
                                f"{falls.size} falls and {rises.size} rises")
    ready_falls = meas.crossings(time, ready, half, -1)
    if not np.any((ready_falls > falls[0]) & (ready_falls < rises[0])):
        raise meas.MeasureError("ready did not fall between the first fall of EN and the "
                                "restart, so the bias did not restart from off")
    edges = meas.edges(time, clk, half)

    # the last CLK edge after each fall, measured from the fall
    stops = []
    for fall, next_rise in zip(falls, [rises[0], time[-1]]):
        after = edges[(edges >= fall) & (edges < next_rise)]
        stops.append(float(after[-1] - fall) if after.size else 0.0)
    restarted = meas.crossings(time, clk, half, +1)
    restarted = restarted[(restarted > rises[0]) & (restarted < falls[1])]
    ends_low = float(np.interp(falls[1] + 0.2e-6, time, clk)) < half
    return {
        "min_pulse_ns": 1e9 * meas.narrowest_pulse(time, clk, half, 0.0),
        "fall1_pulse_ns": 1e9 * pulse_around_fall(edges, falls[0], rises[0]),
        "fall2_pulse_ns": 1e9 * pulse_around_fall(edges, falls[1], time[-1]),
        "restart_pulse_ns": 1e9 * pulse_after_restart(edges, rises[0], falls[1]),
        "rdy_fall_ns": 1e9 * ready_held(time, ready, half, rises[0], falls[1]),
        "stop_after_fall1_ns": 1e9 * stops[0],
        "stop_after_fall2_ns": 1e9 * stops[1],
        "restart_periods": int(restarted.size),
        "clk_low_after_fall": int(ends_low),
    }


CODES = 128
CUT_CODES = (0, 64, 127)


def sweep(folder, codes):
    """Codes and charging currents of a trim_dc run."""
    vectors = rawfile.read(folder / "trim_dc.raw")
    found = np.real(vectors["codes"])
    if found.size != len(codes) or np.any(found != np.asarray(codes)):
        raise meas.MeasureError(f"trim_dc.raw holds {found.size} codes, not the {len(codes)} "
                                f"that were run, in order")
    current = np.real(vectors["current"])
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise meas.MeasureError("a code's charging current is not positive")
    return vectors, current


def trim_dc(folder):
    """Charging current of every code, each from its own DC operating point."""
    vectors, current = sweep(folder, range(CODES))
    steps = 100 * (current[1:] / current[:-1] - 1)
    sample = lambda name, code: float(np.real(vectors[name][code]))
    return {
        "step_max_pct": steps.max(),
        "reversals": int(np.sum(steps <= 0)),
        "span_down_pct": 100 * (1 - current[0] / current[64]),
        "span_up_pct": 100 * (current[127] / current[64] - 1),
        "step_max_high_codes_pct": steps[100:].max(),
        "step_max_low_codes_pct": steps[:10].max(),
        "step_min_pct": steps.min(),
        "i_code64_ua": 1e6 * current[64],
        "vb_code0_mv": 1e3 * sample("bot", 0),
        "m0_vsd_code127_mv": 1e3 * (sample("m0_source", 127) - sample("m0_drain", 127)),
        "cascode_vsd_code127_mv": 1e3 * (sample("m0_drain", 127) - sample("force", 127)),
        "sense_error_max_uv": 1e6 * np.abs(np.real(vectors["sense_error"])).max(),
    }


def trim_dc_cut(folder):
    """Codes 0, 64 and 127 alone, where steps between neighbours cannot be seen."""
    _, current = sweep(folder, CUT_CODES)
    low, nominal, high = current
    figures = {f"i_code{code}_ua": 1e6 * value for code, value in zip(CUT_CODES, current)}
    figures.update({
        "span_down_pct": 100 * (1 - low / nominal),
        "span_up_pct": 100 * (high / nominal - 1),
        "reversals": int(np.sum(current[1:] <= current[:-1])),
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["startup", "trim_dc", "trim_dc_cut", "en_fall"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        # every bench here starts from a DC operating point
        oplog.check_file(folder / oplog.LOG_NAME)
        figures = globals()[args.bench](folder)
    except (rawfile.RawFileError, meas.MeasureError, oplog.OperatingPointError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
