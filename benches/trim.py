#!/usr/bin/env python3
# ============================================================================
# trim.py   Trim search and trimmed frequency over PVT
# ============================================================================
"""Find the trim code at 27 C and 1.80 V, then hold it over supply and temperature."""

import csv
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minroc import meas, oplog, rawfile, search  # noqa: E402
from scripts.gen_trim import RATIO as STRING_RATIO  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
TRIM_TEMP = 27.0
TRIM_VDD = 1.80
TEMPERATURES = (-40.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.80, 1.98)

# ----------------------------------------------------------------------------
# Run and measurement settings
# ----------------------------------------------------------------------------
# The period comes within 0.01 % of its final value 6 periods after ready
# (slow_cold), so a run lasts until ready plus NEEDED_PERIODS at the frequency
# that the nearest finished run foretells, and its last MEAN_PERIODS are
# measured, the last DRIFT_PERIODS checked against the ones before. The
# first search trial and the fastest end code have no such run and are sized
# from a guess. A run that comes out short or unsettled is run again for
# RUN_TIME_MAX (18 periods at 5 MHz).
RUN_TIME_MAX = 3.8e-6      # s, whole-oscillator transient
# An unsettled run has ended its settling within a few periods of the
# drift limit: the period error falls about four times a period.
RERUN_PERIODS = 6
PRINT_STEP = 0.2e-9        # s
MAX_STEP = 0.5e-9          # s, limits the ramps to 80 steps, not 200 at the print step
MEAN_PERIODS = 4
DRIFT_PERIODS = 2
NEEDED_PERIODS = MEAN_PERIODS + 5
LEAST_PERIODS = MEAN_PERIODS + 4
FORECAST_MARGIN = 0.95     # the forecast frequency may be this much too high
READY_SLACK = 0.05e-6      # s, added to the forecast ready time
STEP_RATIO = STRING_RATIO  # frequency ratio between adjacent codes, the string's
READY_MARGIN = 0.02        # V, ramp start under the ready trigger
READY_RUN = 15e-6          # s, bias-only run that finds the trigger
READY_LIMIT = 0.5e-6       # s, later means the bias restarted from off
CODES = 2 ** search.BITS    # trim codes
PARALLEL = 3               # ngspice processes at once for the supply and temperature points
TIMEOUT = 30 * 60          # s, one ngspice run

# code 64 runs at 7.7 MHz at slow_cold and code 127 at no less than 10.6 MHz
# where trim_reach_high holds, so these guesses leave each run long enough
FIRST_GUESS = {"frequency": 7.0e6, "ready": 0.1e-6}
FASTEST_GUESS = {"frequency": 10.0e6, "ready": 0.1e-6}

# bench-only temperature sensor, 1 mA into 1 kOhm at 1 %/K
SENSE_CURRENT = 1e-3
SENSE_OHMS = 1e3
SENSE_TC = 0.01
SENSE_TNOM = 27.0
VDD_TOLERANCE = 1e-3       # V
TEMP_TOLERANCE = 0.1       # C

# ----------------------------------------------------------------------------
# Comparator copy on the settled threshold
# ----------------------------------------------------------------------------
# A bench copy of minroc_comp, outside the IP, holds both inputs on a
# buffered copy of V_TH and takes its ib from a copy of the bias cell's
# comparator sink (xoc1) driven from a buffered nbias, so it runs at the
# threshold and bias current of the running oscillator without loading either.
THRESHOLD_NET = "xdut.xcore.vth"
NBIAS_NET = "xdut.xbias.nbias"
COPY_LINES = (
    f"ecopy_vth   copy_vth   0 {THRESHOLD_NET} 0 1",
    f"ecopy_nbias copy_nbias 0 {NBIAS_NET} 0 1",
    "xcopy_sink  copy_ib copy_nbias 0 0 sky130_fd_pr__nfet_01v8 w=17.5 l=4 "
    "ad=5.075 as=5.075 pd=35.58 ps=35.58",
    "xcopy       copy_vth copy_vth copy_out copy_ib vdd 0 minroc_comp",
)
COPY_THRESHOLD = "v(copy_vth)"
COPY_DEVICES = {"pair_p": "xpair_p", "pair_n": "xpair_n", "tail": "xtail_a"}
COPY_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
# A misspelt net leaves the copy's input floating, which ngspice refuses.
# A V_TH outside this range means that the copy sits on some other net.
THRESHOLD_RANGE = (0.2, 0.9)    # V


def device_probe(device, quantity):
    return f"@m.xcopy.{device}.m{COPY_MODEL}[{quantity}]"


COPY_PROBES = (COPY_THRESHOLD,) + tuple(device_probe(device, quantity)
                                        for device in COPY_DEVICES.values()
                                        for quantity in ("vds", "vdsat"))
COPY_OPTIONS = {"extra": COPY_LINES, "averaged": COPY_PROBES}

# ----------------------------------------------------------------------------
# Supply term and its parts
# ----------------------------------------------------------------------------
# The frequency is the ramp current over the ramp node's capacitance over the
# effective swing that the current must deliver. The current is the ramp
# source cascode's channel current, whose mean over whole periods is the
# charge that reaches the ramps. The capacitance is that current's charge
# between two ramp levels under the lowest settled V_TH, over their
# difference, so it holds Cs, the comparator input and the steering path as
# joined during the ramp. What the switching events add to or take from the
# swing is left over.
RAMP_CURRENT = "@m.xdut.xiref.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]"
RAMP_NODES = ("v(xdut.r1)", "v(xdut.r2)")
RAMP_WINDOW = (0.20, 0.45)      # V
SPLIT_PROBES = RAMP_NODES + (RAMP_CURRENT,)
SPLIT_PARTS = ("current", "capacitance", "switching")

# bias nodes whose guesses each run takes from its own ready run
BIAS_GUESSES = ("ngate", "pgate", "cascode", "nbias", "start")
BIAS_PROBES = " ".join(f"v(xbias.{name})" for name in BIAS_GUESSES)

# running-state guesses on the oscillator's own node names
RUNNING_GUESSES = (
    "xrunning_bias   xdut.xbias.ngate xdut.xbias.pgate xdut.xbias.cascode xdut.xbias.nbias "
    "xdut.xbias.start xdut.xbias.p1d xdut.xbias.pcas running_bias",
    "xrunning_branch xdut.xiref.vg xdut.xiref.cf xdut.xiref.g1 xdut.xiref.d0 xdut.sense xdut.force "
    "xdut.bot running_branch",
    "xrunning_detail xdut.xbias.drain1 xdut.xbias.drain2 xdut.xbias.drain_ip xdut.xbias.rtop "
    "xdut.xbias.ramp xdut.xbias.late_b xdut.xbias.ready xdut.xbias.ready_b xdut.ib_cas xdut.xiref.pre "
    "xdut.xiref.s0 xdut.xiref.s1 xdut.xiref.d1 xdut.xiref.casg xdut.xiref.rail xdut.xiref.xamp.tail "
    "xdut.xiref.xamp.n1 xdut.xiref.xamp.nd xdut.xiref.xamp.nz running_detail",
)

NEEDED_CELLS = ("minroc_runit", "minroc_opamp", "minroc_comp", "minroc_bias",
                "minroc_trim", "minroc_ramp", "minroc_logic", "minroc_core")

LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|undefined parameter|no such vector|"
                        r"too (few|many) parameters for subcircuit|unknown subckt|could not find",
                        re.I | re.M)


class BenchError(RuntimeError):
    """A simulation or measurement did not give a figure that can be trusted."""


class ShortRun(BenchError):
    """The run ended before the clock had settled for long enough.

    `frequency` is the mean over the periods that the run gave, if any."""

    def __init__(self, message, frequency=None):
        super().__init__(message)
        self.frequency = frequency


def progress(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Figure arithmetic
# ----------------------------------------------------------------------------
def deviation_pct(frequency):
    return abs(frequency / search.TARGET_HZ - 1.0) * 100.0


def sensed_temperature(volts):
    """Temperature from the sensor voltage, R = R0 (1 + tc1 (T - Tnom))."""
    return SENSE_TNOM + (volts / (SENSE_CURRENT * SENSE_OHMS) - 1.0) / SENSE_TC


def settled_mean(spans):
    """Mean frequency of the last periods, after the settling check."""
    seen = 1.0 / float(np.mean(spans)) if len(spans) else None
    if len(spans) < LEAST_PERIODS:
        raise ShortRun(f"{len(spans)} periods after ready, {LEAST_PERIODS} needed", seen)
    try:
        return 1.0 / meas.settled_period(spans, MEAN_PERIODS, DRIFT_PERIODS)
    except meas.MeasureError as error:
        raise ShortRun(str(error), seen) from None


def comparator_margins(means):
    """V_TH and saturation margins, |V_DS| - |V_DSAT|, of the comparator copy."""
    missing = [probe for probe in COPY_PROBES if probe not in means]
    if missing:
        raise BenchError(f"comparator copy lacks {', '.join(missing)}")
    values = {probe: float(means[probe]) for probe in COPY_PROBES}
    if not all(np.isfinite(value) for value in values.values()):
        raise BenchError("comparator copy gave a value that is not finite")
    threshold = values[COPY_THRESHOLD]
    if not THRESHOLD_RANGE[0] <= threshold <= THRESHOLD_RANGE[1]:
        raise BenchError(f"copied V_TH is {threshold:.3f} V, so the copy missed {THRESHOLD_NET}")
    margin = {name: abs(values[device_probe(device, "vds")]) - abs(values[device_probe(device, "vdsat")])
              for name, device in COPY_DEVICES.items()}
    pair = min(margin["pair_p"], margin["pair_n"])
    return {"vth": threshold, "pair": pair, "tail": margin["tail"], "device": min(pair, margin["tail"])}


def worst_margins(margins):
    """Thinnest pair, tail and device margins over the points, and the worst point."""
    if not margins:
        raise BenchError("no point has comparator margins")
    worst = min(margins, key=lambda point: margins[point]["device"])
    return {"point": worst, "device": margins[worst]["device"], "vth": margins[worst]["vth"],
            "pair": min(each["pair"] for each in margins.values()),
            "tail": min(each["tail"] for each in margins.values())}


def supply_split(low, middle, high):
    """Supply sensitivity of the frequency and its three parts, in %/V.

    Each argument is a run's result. The total is (f_high - f_low) / f_middle
    per volt. The current and capacitance parts are the logarithmic changes
    of the ramp current and of the ramp node's capacitance (with the sign it
    gives the frequency), per volt, and the switching part is what remains,
    so the three add up to the total.
    """
    span = high["vdd"] - low["vdd"]
    if not span > 0:
        raise BenchError(f"supply points {low['vdd']!r} and {high['vdd']!r} do not rise")
    for result in (low, high):
        for key in ("frequency", "current", "capacitance"):
            value = result.get(key)
            if value is None or not np.isfinite(value) or value <= 0:
                raise BenchError(f"{key} at {result['vdd']:g} V is {value!r}")
    if not (np.isfinite(middle["frequency"]) and middle["frequency"] > 0):
        raise BenchError(f"frequency at {middle['vdd']:g} V is {middle['frequency']!r}")
    total = 100.0 * (high["frequency"] - low["frequency"]) / middle["frequency"] / span
    current = 100.0 * np.log(high["current"] / low["current"]) / span
    capacitance = -100.0 * np.log(high["capacitance"] / low["capacitance"]) / span
    return {"total": total, "current": current, "capacitance": capacitance,
            "switching": total - current - capacitance}


def temperature_curve(frequencies):
    """Slope (ppm/K) and curvature (ppm/K2) at TRIM_TEMP of the parabola through
    three {temperature: frequency} points, relative to the frequency there."""
    if len(frequencies) != 3 or TRIM_TEMP not in frequencies:
        raise BenchError(f"a curve needs three temperatures with {TRIM_TEMP:g} C among them")
    temps = np.array(sorted(frequencies)) - TRIM_TEMP
    values = np.array([frequencies[temp] for temp in sorted(frequencies)])
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise BenchError("a frequency of the curve is not finite and positive")
    relative = values / frequencies[TRIM_TEMP] - 1.0
    curvature, slope, _ = np.linalg.solve(np.vander(temps, 3), relative)
    return slope * 1e6, curvature * 1e6


def largest_magnitude(values):
    """The key and value of largest magnitude in {key: value}."""
    if not values or not all(np.isfinite(value) for value in values.values()):
        raise BenchError("no values, or a value that is not finite")
    key = max(values, key=lambda each: abs(values[each]))
    return key, values[key]


def temperature_name(temp):
    return f"m{-temp:.0f}c" if temp < 0 else f"{temp:.0f}c"


def run_time(forecast):
    """Length of a run from a forecast {"frequency", "ready"}, or the longest without one."""
    if forecast is None:
        return RUN_TIME_MAX
    length = (forecast["ready"] + READY_SLACK
              + NEEDED_PERIODS / (FORECAST_MARGIN * forecast["frequency"]))
    return min(RUN_TIME_MAX, np.ceil(length / 0.1e-6) * 0.1e-6)


def rerun_time(length, forecast):
    """Length of a run again after `length` left the clock unsettled."""
    extra = RERUN_PERIODS / (FORECAST_MARGIN * forecast["frequency"])
    return min(RUN_TIME_MAX, np.ceil((length + extra) / 0.1e-6) * 0.1e-6)


def forecast_from(results, code, temp, vdd, default=None):
    """Frequency and ready time at `code`, from the finished run nearest in code.

    Only runs at the same temperature and supply count; the frequency moves by
    STEP_RATIO a code between them. Without such a run, `default` is returned.
    """
    known = [(abs(each - code), each, result) for (each, t, v), result in results.items()
             if t == temp and v == vdd and not isinstance(result, Exception)]
    if not known:
        return default
    _, nearest, result = min(known, key=lambda item: (item[0], item[1]))
    return {"frequency": result["frequency"] * STEP_RATIO ** (code - nearest),
            "ready": result["ready"]}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
class Bench:
    title = "MINROC trim"

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.harness = (ROOT / "benches" / "harness.spice").read_text().replace("$ROOT", str(ROOT))
        self.nodesets = (ROOT / "benches" / "nodesets.spice").read_text()
        self.triggers = {}
        self.bias_guesses = {}
        self.lock = threading.Lock()
        self.check_netlist()

    def check_netlist(self):
        text = self.netlist.read_text()
        missing = [cell for cell in NEEDED_CELLS
                   if not re.search(rf"(?im)^\.subckt\s+{cell}(\s|$)", text)]
        if missing:
            raise BenchError(f"{self.netlist} lacks {', '.join(missing)}")

    def top(self, title, temp, vdd):
        # The deck's .temp and .param vdd come after the header's, since ngspice
        # keeps the last of each. A redefined parameter can make ngspice lose a
        # later one, so tail() closes the deck with spare parameters.
        return [title, f'.include "{self.header}"', f'.include "{self.netlist}"',
                f".temp {temp:g}", f".param vdd={vdd:g}"]

    def tail(self):
        return [".param " + " ".join(f"trim_spare{n}=0" for n in range(16)), ".end", ""]

    def simulate(self, name, lines):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join(lines))
        try:
            with open(log, "w") as output:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                      stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran over {TIMEOUT / 60:g} minutes") from None
        text = log.read_text(errors="replace")
        found = LOG_ERRORS.search(text)
        if found:
            line = text[found.start():].split("\n", 1)[0].strip()
            raise BenchError(f"{name}: ngspice reported '{line}', see {log}")
        if done.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {log}")
        try:
            oplog.check(text)
        except oplog.OperatingPointError as error:
            raise BenchError(f"{name}: {error}, see {log}") from None
        return text

    # ------------------------------------------------------------------------
    # Ready trigger, from the bias cell alone
    # ------------------------------------------------------------------------
    def trigger(self, temp, vdd):
        key = (temp, vdd)
        with self.lock:
            if key in self.triggers:
                return self.triggers[key]
        name = f"ready_t{temp:+04.0f}_v{vdd:.2f}"
        raw = self.folder / f"{name}.raw"
        lines = self.top(f"{self.title}: ready trigger at {temp:g} C, {vdd:g} V", temp, vdd) + [
            "vdd     vdd   0     {vdd}",
            "ven     ens   0     pwl(0 0 10n 0 11n {vdd})",
            "ren     ens   en    1k",
            "xbias   en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas ip vdd 0 minroc_bias",
            "crdy    rdy   0     20f",
            *(f"rload{n}  {node} vdd   100k" for n, node in
              enumerate(("ib_ref", "ib_int", "ib_c1", "ib_c2", "ib_cas", "ip"))),
            ".control",
            "set num_threads=1",
            "option klu",
            f"save v(rdy) v(xbias.ramp) {BIAS_PROBES}",
            f"tran 1n {READY_RUN:g}",
            f"write {raw.name} v(rdy) v(xbias.ramp) {BIAS_PROBES}",
            ".endc",
        ] + self.tail()
        self.simulate(name, lines)
        vectors = read_raw(raw)
        rising = meas.crossings(vectors["time"], vectors["v(rdy)"], vdd / 2, +1)
        if rising.size == 0:
            raise BenchError(f"{name}: ready never rose in {READY_RUN * 1e6:g} us")
        level = float(np.interp(rising[0], vectors["time"], vectors["v(xbias.ramp)"]))
        guesses = {name: float(vectors[f"v(xbias.{name})"][-1]) for name in BIAS_GUESSES}
        with self.lock:
            self.triggers[key] = level
            self.bias_guesses[key] = guesses
        progress(f"ready trigger at {temp:g} C, {vdd:.2f} V: {level:.3f} V")
        return level

    def own_bias_guesses(self, temp, vdd):
        """The shared bias guesses moved to the ready run's settled bias.

        The later .param wins in ngspice. From the shared guesses alone the
        operating point with the comparators' bias halved fell back to a
        transient at slow_cold.
        """
        self.trigger(temp, vdd)
        with self.lock:
            guesses = self.bias_guesses[(temp, vdd)]
        return ".param " + " ".join(f"ns_{name}={value:.5f}" for name, value in guesses.items())

    # ------------------------------------------------------------------------
    # Whole oscillator at one code, temperature and supply
    # ------------------------------------------------------------------------
    def frequency(self, code, temp, vdd, forecast=None, suffix="", **options):
        """A run sized from the forecast. One that has not settled runs again
        for RERUN_PERIODS more periods, at the forecast frequency or the
        slower one that the run showed, and then for the longest run."""
        length = run_time(forecast)
        again = ""
        while True:
            try:
                return self.run(code, temp, vdd, length, suffix + again, **options)
            except ShortRun as error:
                if length >= RUN_TIME_MAX:
                    raise
                if again or forecast is None:
                    longer = RUN_TIME_MAX
                else:
                    seen = min(forecast["frequency"], error.frequency or forecast["frequency"])
                    longer = rerun_time(length, {**forecast, "frequency": seen})
                again = "_again" if longer < RUN_TIME_MAX else "_long"
                progress(f"code {code}{suffix} at {temp:g} C, {vdd:.2f} V: {error} after "
                         f"{length * 1e6:.1f} us; run again for {longer * 1e6:.1f} us")
                length = longer

    def run(self, code, temp, vdd, length, suffix="", extra=(), averaged=(), split=False):
        """One transient. Lines in `extra` join the deck, and the probes in
        `averaged` are averaged over the measured periods. With `split` the
        ramp current and the ramp node's capacitance are measured too."""
        start = self.trigger(temp, vdd) - READY_MARGIN
        name = f"c{code:03d}_t{temp:+04.0f}_v{vdd:.2f}{suffix}"
        raw = self.folder / f"{name}.raw"
        # EN is high at the operating point, and the ready ramp starts just
        # under its trigger with the Schmitt output pinned high, so ready
        # rises within a few tens of nanoseconds.
        probes = " ".join(("v(clk)", "v(vdd)", "v(sense)", "v(xdut.rdy)") + tuple(averaged)
                          + (SPLIT_PROBES if split else ()))
        lines = self.top(f"{self.title}: code {code}{suffix} at {temp:g} C, {vdd:g} V", temp, vdd) + [
            f".param code={code} t_enable=1n",
            self.harness,
            self.nodesets,
            self.own_bias_guesses(temp, vdd),
            *RUNNING_GUESSES,
            # the ready ramp's guesses agree with its initial condition: ready
            # still low. Without the inner nodes' guesses code 127 at ss,
            # -40 C and 1.62 V found no operating point at all.
            f".param ns_ramp={start:.4f} ns_late_b={vdd:g} ns_ready=0 ns_ready_b={vdd:g}",
            f"isense  0     sense {SENSE_CURRENT:g}",
            f"rsense  sense 0     {SENSE_OHMS:g} tc1={SENSE_TC:g}",
            f".ic v(xdut.xbias.ramp)={start:.4f} v(xdut.xbias.late_b)={vdd:g}",
            *extra,
            ".control",
            "set num_threads=1",
            "option klu",
            f"alter @ven[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]",
            f"save {probes}",
            f"tran {PRINT_STEP:g} {length:.3g} 0 {MAX_STEP:g}",
            f"write {raw.name} {probes}",
            ".endc",
        ] + self.tail()
        self.simulate(name, lines)
        return measure(name, read_raw(raw), temp, vdd, length, averaged, split)


def read_raw(path):
    try:
        return rawfile.read(path)
    except rawfile.RawFileError as error:
        raise BenchError(str(error)) from None


def stored_name(vectors, probe):
    """A probe's name in the raw file: ngspice writes a device value as v(@...)
    or, for a current, i(@...)."""
    if not probe.startswith("@"):
        return probe
    for name in (f"v({probe})", f"i({probe})"):
        if name in vectors:
            return name
    return f"v({probe})"


def measure(name, vectors, temp, vdd, length, averaged=(), split=False):
    time = vectors["time"]
    if time[-1] < length * 0.999:
        raise BenchError(f"{name}: run stopped at {time[-1] * 1e6:.3f} us")
    supply = float(np.median(vectors["v(vdd)"]))
    sensed = sensed_temperature(float(np.median(vectors["v(sense)"])))
    if abs(supply - vdd) > VDD_TOLERANCE:
        raise BenchError(f"{name}: supply is {supply:.4f} V, not {vdd:g} V")
    if abs(sensed - temp) > TEMP_TOLERANCE:
        raise BenchError(f"{name}: sensor reads {sensed:.2f} C, not {temp:g} C")
    half = supply / 2
    try:
        ready = meas.crossings(time, vectors["v(xdut.rdy)"], half, +1)
        if ready.size == 0:
            raise BenchError(f"{name}: ready never rose")
        if ready[0] > READY_LIMIT:
            raise BenchError(f"{name}: ready rose at {ready[0] * 1e6:.2f} us, so the operating "
                             f"point did not hold the bias on")
        ends, spans = meas.periods(time, vectors["v(clk)"], half, after=float(ready[0]))
    except meas.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None
    try:
        frequency = settled_mean(spans)
    except ShortRun as error:
        raise ShortRun(f"{name}: {error}", error.frequency) from None

    # probes averaged over exactly the measured periods
    start, stop = ends[-MEAN_PERIODS] - spans[-MEAN_PERIODS], ends[-1]
    means = {}
    for probe in tuple(averaged) + (SPLIT_PROBES if split else ()):
        stored = stored_name(vectors, probe)
        if stored not in vectors:
            raise BenchError(f"{name}: raw file lacks {stored}")
        try:
            means[probe] = meas.mean_between(time, vectors[stored], start, stop)
        except meas.MeasureError as error:
            raise BenchError(f"{name}: {probe}: {error}") from None
    result = {"frequency": frequency, "vdd": supply, "temp": sensed, "ready": float(ready[0]),
              "spans": spans, "means": means}
    if split:
        result.update(ramp_figures(name, vectors, start, stop, means[RAMP_CURRENT]))
    return result


def ramp_figures(name, vectors, start, stop, mean_current):
    """Mean ramp current and the ramp node's capacitance over both ramps."""
    current = vectors[stored_name(vectors, RAMP_CURRENT)]
    sign = np.sign(mean_current)
    if sign == 0:
        raise BenchError(f"{name}: the ramp current is zero")
    try:
        capacitance = [meas.ramp_capacitance(vectors["time"], vectors[node], sign * current,
                                             *RAMP_WINDOW, start, stop)
                       for node in RAMP_NODES]
    except KeyError as error:
        raise BenchError(f"{name}: raw file lacks {error}") from None
    except meas.MeasureError as error:
        raise BenchError(f"{name}: ramp capacitance: {error}") from None
    return {"current": abs(mean_current), "capacitance": float(np.mean(capacitance)),
            "capacitance_sides": capacitance}


def write_margins(path, margins):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "temp_c", "vdd_v", "vth_mv", "pair_margin_mv", "tail_margin_mv"])
        for (code, temp, vdd), each in margins.items():
            writer.writerow([code, f"{temp:g}", f"{vdd:.2f}", f"{each['vth'] * 1e3:.1f}",
                             f"{each['pair'] * 1e3:.1f}", f"{each['tail'] * 1e3:.1f}"])


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def report(point, result):
    code, temp, vdd = point
    progress(f"code {code:3d} at {temp:+4.0f} C, {vdd:.2f} V: {result['frequency'] / 1e6:.5f} MHz, "
             f"ready at {result['ready'] * 1e9:.0f} ns")


def run_one(bench, point, forecast, **options):
    result = bench.frequency(*point, forecast, **options)
    report(point, result)
    return result


def run_all(bench, points, pool, forecasts, **options):
    """Simulate every (code, temp, vdd) point, PARALLEL at a time.

    A failed point holds its BenchError in place of a result, so that every
    failure is reported together. `forecasts` maps a point to the frequency
    and ready time expected there, and `options` go to every run.
    """
    futures = {point: pool.submit(bench.frequency, *point, forecasts[point], **options)
               for point in points}
    results = {}
    for point, future in futures.items():
        try:
            results[point] = future.result()
        except (BenchError, meas.MeasureError) as error:
            results[point] = BenchError(str(error))
            continue
        report(point, results[point])
    return results


def search_code(bench, **options):
    """The seven-step search's code at 27 C and 1.80 V, from the runs that bracket it.

    Codes rise with frequency, so the seven-step search ends on the highest
    code whose frequency is at most the keep limit: the code c with
    f(c) <= limit < f(c + 1), or 127 if f(127) is under the limit, or 0 if
    f(1) is over it. Code 64 runs first, the string's step forecasts c from
    the nearest run, and c and c + 1 run together until two adjacent codes
    bracket the limit. If the runs do not rise with code, the seven-step
    search itself runs on them, each trial a run. Returns the code, the runs
    in their order as (code, frequency), and the results.
    """
    results = {}
    order = []

    def point(code):
        return (code, TRIM_TEMP, TRIM_VDD)

    def run_codes(codes):
        todo = [code for code in dict.fromkeys(codes) if point(code) not in results]
        if not todo:
            return
        forecasts = {point(code): forecast_from(results, *point(code), FIRST_GUESS) for code in todo}
        if len(todo) == 1:
            done = {point(todo[0]): run_one(bench, point(todo[0]), forecasts[point(todo[0])], **options)}
        else:
            with ThreadPoolExecutor(max_workers=len(todo)) as pool:
                done = run_all(bench, list(forecasts), pool, forecasts, **options)
            failed = [str(result) for result in done.values() if isinstance(result, Exception)]
            if failed:
                raise BenchError("; ".join(failed))
        results.update(done)
        order.extend(todo)

    def frequency(code):
        return results[point(code)]["frequency"]

    def bracket():
        """Highest run code under the limit (0 if none) and lowest over it (128 if none)."""
        under = [code for code in order if frequency(code) <= search.KEEP_LIMIT_HZ]
        over = [code for code in order if frequency(code) > search.KEEP_LIMIT_HZ]
        return max(under, default=0), min(over, default=CODES)

    run_codes([64])
    low, high = bracket()
    while high - low > 1:
        nearest = min(order, key=lambda code: (abs(code - (low + high) / 2), code))
        steps = np.log(search.KEEP_LIMIT_HZ / frequency(nearest)) / np.log(STEP_RATIO)
        guess = int(np.clip(nearest + np.floor(steps), low, high - 1))
        run_codes([code for code in (guess, guess + 1) if low < code < high])
        low, high = bracket()
    if high < low:
        progress("search: the runs do not rise with code, so the seven-step search runs them")

        def trial(code):
            run_codes([code])
            return frequency(code)

        low, _ = search.binary_search(trial)
    runs = [(code, frequency(code)) for code in order]
    progress("search runs: " + ", ".join(f"{code} {f / 1e6:.4f} MHz" for code, f in runs)
             + f"; code {low}")
    return low, runs, results


def trim_ends(bench):
    """Codes 127 and 0 at the corner's own temperature and supply, one after the other."""
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = {}
    for code, guess in ((127, FASTEST_GUESS), (0, None)):
        point = (code, temp, vdd)
        results[point] = run_one(bench, point, forecast_from(results, *point, guess))
    low, high = results[(0, temp, vdd)], results[(127, temp, vdd)]
    print(f"f_min_mhz = {low['frequency'] / 1e6:.5f}")
    print(f"f_max_mhz = {high['frequency'] / 1e6:.5f}")
    print(f"vdd_v = {low['vdd']:.4f}")
    print(f"temp_c = {low['temp']:.3f}")
    return 0


def trim_code(bench, text):
    """One code at the corner's own temperature and supply."""
    if not text.isdigit() or int(text) > 127:
        raise BenchError(f"code {text!r} is not 0 to 127")
    point = (int(text), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    result = run_one(bench, point, FIRST_GUESS)
    print(f"freq_mhz = {result['frequency'] / 1e6:.5f}")
    print(f"dev_pct = {deviation_pct(result['frequency']):.4f}")
    print(f"vdd_v = {result['vdd']:.4f}")
    print(f"temp_c = {result['temp']:.3f}")
    return 0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    progress(f"trim bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}")

    if sys.argv[1:] == ["--ends"]:
        return trim_ends(bench)
    if len(sys.argv) == 3 and sys.argv[1] == "--code":
        return trim_code(bench, sys.argv[2])
    if sys.argv[1:]:
        raise BenchError(f"unknown arguments {sys.argv[1:]}")

    # The found code's run at 27 C and 1.80 V is one of the trials, so the
    # trials carry the comparator copy as well.
    code, trials, results = search_code(bench, **COPY_OPTIONS)

    # the code found over supply and temperature
    points = [(code, temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]
    missing = [point for point in points if point not in results]
    # the trimmed code holds 10 MHz within a few per cent everywhere
    nominal = forecast_from(results, code, TRIM_TEMP, TRIM_VDD)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        # each trigger once, before the runs ask for it
        list(pool.map(lambda point: bench.trigger(*point), sorted({point[1:] for point in missing})))
        results.update(run_all(bench, missing, pool, {point: nominal for point in missing},
                               split=True, **COPY_OPTIONS))

    failures = [str(results[point]) for point in points if isinstance(results[point], Exception)]
    if failures:
        raise BenchError("; ".join(failures))
    nominal = results[(code, TRIM_TEMP, TRIM_VDD)]
    deviations = {point: deviation_pct(results[point]["frequency"]) for point in points}
    temp_points = [(code, temp, TRIM_VDD) for temp in TEMPERATURES]
    margins = {point: comparator_margins(results[point]["means"]) for point in points}
    worst = worst_margins(margins)

    with open(folder / "trim_points.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["stage", "code", "temp_c", "vdd_v", "freq_hz"])
        for each, frequency in trials:
            writer.writerow(["search", each, f"{TRIM_TEMP:g}", f"{TRIM_VDD:.2f}", f"{frequency:.6e}"])
        for point in points:
            writer.writerow(["trimmed", point[0], f"{point[1]:g}", f"{point[2]:.2f}",
                             f"{results[point]['frequency']:.6e}"])
    write_margins(folder / "comp_margin.csv", margins)
    splits = {temp: supply_split(results[(code, temp, SUPPLIES[0])], results[(code, temp, TRIM_VDD)],
                                 results[(code, temp, SUPPLIES[-1])])
              for temp in TEMPERATURES}
    write_split(folder / "supply_split.csv", code, results, splits)
    progress("thinnest comparator device at {1:g} C, {2:.2f} V".format(*worst["point"]))

    print(f"code = {code}")
    print(f"err_27c_pct = {deviation_pct(nominal['frequency']):.4f}")
    print(f"dev_max_pct = {max(deviations.values()):.4f}")
    print(f"temp_dev_max_pct = {max(deviations[point] for point in temp_points):.4f}")
    print(f"vdd_27c_v = {nominal['vdd']:.4f}")
    print(f"temp_27c_c = {nominal['temp']:.3f}")
    print(f"comp_margin_mv = {worst['device'] * 1e3:.1f}")
    print(f"comp_pair_margin_mv = {worst['pair'] * 1e3:.1f}")
    print(f"comp_tail_margin_mv = {worst['tail'] * 1e3:.1f}")
    print(f"vth_mv = {worst['vth'] * 1e3:.1f}")
    slope, curvature = temperature_curve({temp: results[(code, temp, TRIM_VDD)]["frequency"]
                                          for temp in TEMPERATURES})
    print(f"temp_slope_ppm_k = {slope:+.2f}")
    print(f"temp_curvature_ppm_k2 = {curvature:+.4f}")
    print_split(splits)
    return 0


def print_split(splits):
    """Largest magnitude over temperature of the total and of each part, then each value."""
    totals = {temp: split["total"] for temp, split in splits.items()}
    temp, _ = largest_magnitude(totals)
    print(f"supply_sens_pct_v = {abs(totals[temp]):.4f}")
    print(f"supply_sens_temp_c = {temp:g}")
    for part in SPLIT_PARTS:
        _, value = largest_magnitude({each: split[part] for each, split in splits.items()})
        print(f"supply_{part}_pct_v = {abs(value):.4f}")
    for temp, split in splits.items():
        for part in ("total",) + SPLIT_PARTS:
            label = "sens" if part == "total" else part
            print(f"supply_{label}_{temperature_name(temp)}_pct_v = {split[part]:+.4f}")


def write_split(path, code, results, splits):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "temp_c", "vdd_v", "freq_hz", "current_a", "capacitance_f"])
        for temp in TEMPERATURES:
            for vdd in (SUPPLIES[0], SUPPLIES[-1]):
                each = results[(code, temp, vdd)]
                writer.writerow([code, f"{temp:g}", f"{vdd:.2f}", f"{each['frequency']:.6e}",
                                 f"{each['current']:.6e}", f"{each['capacitance']:.6e}"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, KeyError) as error:
        progress(f"trim bench failed: {error}")
        sys.exit(1)
