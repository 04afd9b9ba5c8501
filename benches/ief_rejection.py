#!/usr/bin/env python3
# ============================================================================
# ief_rejection.py   Frequency shift under comparator bias, delay and offset
# ============================================================================
"""Run the whole oscillator with the comparators disturbed and print each shift."""

import csv
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from minroc import meas  # noqa: E402
from trim import (DRIFT_PERIODS, FIRST_GUESS, MEAN_PERIODS, PARALLEL, Bench,  # noqa: E402
                  BenchError, progress)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CODE = 64
THRESHOLD = "v(xdut.xcore.vth)"
BIAS_PINS = ("ib_c1", "ib_c2")
DELAY_LOAD = 150e-15       # F, on each comparator output
# 0.42 uA into the mirror diode of comparator 1 moves its trip point by
# 10 mV at tt (pair gm 41 uS at 0.6 V input), from a DC sweep of the cell.
OFFSET_CURRENT = 0.42e-6   # A
# A bias copy that lands on a node of its own leaves the pin where it was,
# so each case must move its pin by at least this much.
PIN_MOVE = 5e-3            # V
THRESHOLD_MOVE = 1e-3      # V, least V_TH shift that shows the offset current arrived
# The period is within 0.01 % of its final value from the sixth period after
# ready on, so the runs are compared from there to the shortest run's end.
SETTLED_INDEX = 5
# twice the standard error of a shift, from the period spread, must stay under this
RESOLUTION_PCT = 0.005
RESOLUTION_SIGMAS = 2.0
# The pure-delay and pure-offset cases moved the frequency by 0.0033 % at most
# at every corner, so CI runs them at the typical corner alone to save CPU.
REFERENCE_CORNERS = ("tt",)

COMPARATOR_DIODE = ("sky130_fd_pr__pfet_01v8_lvt w=8 l=1 "
                    "ad=2.32 as=2.32 pd=16.58 ps=16.58")
BIAS_SINK = ("sky130_fd_pr__nfet_01v8 w=17.5 l=4 "
             "ad=5.075 as=5.075 pd=35.58 ps=35.58")


class IefBench(Bench):
    title = "MINROC IEF rejection"


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def offset_node(netlist):
    """Comparator 1's mirror node as the core in `netlist` names it."""
    text = Path(netlist).read_text()

    def body(cell):
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", text)
        return found.group(0) if found else ""

    core = body("minroc_core")
    if not core:
        raise BenchError(f"{netlist} holds no minroc_core")
    instance = re.search(r"(?im)^\s*xcmp1\s[^\n]*(\n\+[^\n]*)*", core)
    if instance and re.search(r"(?i)\bminroc_comp\b", instance.group(0)) and \
            re.search(r"(?im)^[^*\n][^\n$]*\bmirror\b", body("minroc_comp")):
        return "xdut.xcore.xcmp1.mirror"
    if re.search(r"(?i)(?<![\w.])xcmp1_mirror(?![\w.])", core):
        return "xdut.xcore.xcmp1_mirror"
    raise BenchError(f"minroc_core in {netlist} has neither xcmp1.mirror nor xcmp1_mirror")


def cases(mirror):
    """Deck lines and probes of each case, nominal first."""
    pins = tuple(f"v(xdut.{pin})" for pin in BIAS_PINS)
    return {
        "nominal": ([], pins),
        "half": ([f"xhalf_{pin}  xdut.{pin} xdut.{pin} vdd vdd {COMPARATOR_DIODE}"
                  for pin in BIAS_PINS], pins),
        "double": ([f"xdouble_{pin}  xdut.{pin} xdut.xbias.nbias 0 0 {BIAS_SINK}"
                    for pin in BIAS_PINS], pins),
        "delay": ([f"cdelay_{node}  xdut.{node} 0 {DELAY_LOAD:g}" for node in ("c1", "c2")], ()),
        "offset": ([f"ioffset  0 {mirror} {OFFSET_CURRENT:g}"], ()),
    }


def check_reach(results):
    """Each bench element must have moved the node that it was meant for."""
    nominal = results["nominal"]["means"]
    for pin in BIAS_PINS:
        probe = f"v(xdut.{pin})"
        half = results["half"]["means"][probe] - nominal[probe]
        double = results["double"]["means"][probe] - nominal[probe]
        if not (half > PIN_MOVE and double < -PIN_MOVE):
            raise BenchError(f"{pin} moved {half * 1e3:+.1f} mV halved and {double * 1e3:+.1f} mV "
                             f"doubled, so a bias copy missed it")
    if "offset" not in results:
        return
    moved = results["offset"]["means"][THRESHOLD] - nominal[THRESHOLD]
    if abs(moved) < THRESHOLD_MOVE:
        raise BenchError(f"V_TH moved {moved * 1e3:+.2f} mV with the offset current, "
                         f"so it missed the mirror")


def write_periods(folder, results):
    with open(folder / "ief_periods.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["case", "index", "period_s"])
        for case, result in results.items():
            for index, span in enumerate(result["spans"]):
                writer.writerow([case, index, f"{span:.9e}"])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def windows(results):
    """Each run's periods from SETTLED_INDEX to the shortest run's end, drift checked."""
    count = min(len(result["spans"]) for result in results.values())
    if count - SETTLED_INDEX < MEAN_PERIODS:
        raise BenchError(f"the shortest run has {count} periods after ready, "
                         f"{SETTLED_INDEX + MEAN_PERIODS} needed")
    found = {}
    for case, result in results.items():
        try:
            meas.settled_period(result["spans"][:count], count - SETTLED_INDEX, DRIFT_PERIODS)
        except meas.MeasureError as error:
            raise BenchError(f"{case}: {error}") from None
        found[case] = result["spans"][SETTLED_INDEX:count]
    return found


def figures(results):
    """Frequency and V_TH of each case, and the shifts from the nominal.

    Every run is measured over the same periods after ready, so that the
    settling that the runs share drops out of the shifts.
    """
    measured = windows(results)
    frequency = {case: 1.0 / periods.mean() for case, periods in measured.items()}
    shift = {case: meas.shift_pct(frequency[case], frequency["nominal"])
             for case in frequency if case != "nominal"}
    pairs = [(measured[case], measured["nominal"]) for case in shift]
    return {
        "frequency": frequency,
        "shift": shift,
        "bias": meas.largest_shift([shift["half"], shift["double"]]),
        "resolution": RESOLUTION_SIGMAS * 100.0 * meas.paired_shift_error(pairs),
        "threshold": {case: result["means"][THRESHOLD] for case, result in results.items()},
        "periods": len(measured["nominal"]),
    }


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def run_cases(bench, temp, vdd, mirror, references):
    lines = cases(mirror)
    if not references:
        lines = {case: lines[case] for case in ("nominal", "half", "double")}

    def run(case, forecast):
        extra, probes = lines[case]
        result = bench.frequency(CODE, temp, vdd, forecast, f"_{case}",
                                 extra=extra, averaged=(THRESHOLD,) + probes)
        pins = ", ".join(f"{probe} {value:.4f} V" for probe, value in result["means"].items())
        progress(f"{case}: {result['frequency'] / 1e6:.5f} MHz over {len(result['spans'])} "
                 f"periods, ready at {result['ready'] * 1e9:.0f} ns, {pins}")
        return result

    # nominal first, so its frequency and ready time size the others
    results = {"nominal": run("nominal", FIRST_GUESS)}
    forecast = {"frequency": results["nominal"]["frequency"], "ready": results["nominal"]["ready"]}
    others = [case for case in lines if case != "nominal"]
    failures = []
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {case: pool.submit(run, case, forecast) for case in others}
        for case, future in futures.items():
            try:
                results[case] = future.result()
            except (BenchError, meas.MeasureError) as error:
                failures.append(f"{case}: {error}")
    if failures:
        raise BenchError("; ".join(failures))
    return results


def main():
    if sys.argv[1:]:
        raise BenchError(f"unknown arguments {sys.argv[1:]}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    bench = IefBench(folder, os.environ["SIGNOFF_HEADER"], netlist)
    mirror = offset_node(netlist)
    progress(f"IEF rejection bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
             f"offset current into {mirror}")

    references = os.environ.get("SIGNOFF_CORNER") in REFERENCE_CORNERS
    results = run_cases(bench, temp, vdd, mirror, references)
    write_periods(folder, results)
    check_reach(results)
    found = figures(results)
    if found["resolution"] > RESOLUTION_PCT:
        raise BenchError(f"shifts resolve only {found['resolution']:.4f} %, "
                         f"{RESOLUTION_PCT:g} % needed")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    frequency, shift, threshold = found["frequency"], found["shift"], found["threshold"]
    for case in frequency:
        print(f"f_{case}_mhz = {frequency[case] / 1e6:.6f}")
    print(f"shift_half_pct = {shift['half']:.4f}")
    print(f"shift_double_pct = {shift['double']:.4f}")
    print(f"bias_shift_pct = {found['bias']:.4f}")
    if references:
        print(f"delay_shift_pct = {shift['delay']:.4f}")
        print(f"offset_shift_pct = {shift['offset']:.4f}")
    print(f"resolution_pct = {found['resolution']:.4f}")
    print(f"window_periods = {found['periods']}")
    for case in threshold:
        print(f"vth_{case}_v = {threshold[case]:.5f}")
    if references:
        print(f"vth_offset_shift_mv = {(threshold['offset'] - threshold['nominal']) * 1e3:.3f}")
    print(f"vdd_v = {results['nominal']['vdd']:.4f}")
    print(f"temp_c = {results['nominal']['temp']:.3f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, meas.MeasureError, OSError, KeyError, ValueError) as error:
        progress(f"IEF rejection bench failed: {error}")
        sys.exit(1)
