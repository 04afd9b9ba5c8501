#!/usr/bin/env python3
# ============================================================================
# jitter.py   Period jitter at the corner's trimmed code
# ============================================================================
"""Find the code that the corner is trimmed to, then run the noise deck there."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from minroc import noise, search  # noqa: E402
from trim import (FIRST_GUESS, SENSE_CURRENT, SENSE_OHMS, SENSE_TC, TEMP_TOLERANCE,  # noqa: E402
                  TRIM_TEMP, TRIM_VDD, VDD_TOLERANCE, Bench, BenchError, progress, read_raw,
                  sensed_temperature)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CODES = 128
MEASURED_CODE = 64
SWEEP_SOURCE = ROOT / "benches" / "trim_dc.sp"
NOISE_SOURCE = ROOT / "benches" / "jitter.sp"
SWEEP_RAW = "jitter_codes.raw"
SWEEP_VECTORS = ("codes", "current", "supply", "sensed")


class JitterBench(Bench):
    title = "MINROC jitter"


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------
def trimmed_code(currents, frequency, target=search.TARGET_HZ):
    """Code whose DC charging current is nearest I(64) target / f(64).

    The period is the ramp charge over the charging current, so the
    frequency scales with the current from code to code.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise BenchError(f"{currents.size} charging currents, not {CODES}")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise BenchError("a charging current is not positive")
    if np.any(np.diff(currents) <= 0):
        raise BenchError("the charging current does not rise with every code")
    if not np.isfinite(frequency) or frequency <= 0:
        raise BenchError(f"code {MEASURED_CODE} runs at {frequency} Hz, which is not positive")
    wanted = currents[MEASURED_CODE] * target / frequency
    return int(np.argmin(np.abs(currents - wanted)))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def deck_body(path):
    """Title and the lines between it and .end of a bench deck, with $ROOT filled in."""
    lines = path.read_text().replace("$ROOT", str(ROOT)).rstrip().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise BenchError(f"{path.name} does not end in .end")
    return lines[0], lines[1:-1]


def sweep_deck(lines):
    """trim_dc.sp's sweep with a temperature sensor read at every code."""
    text = "\n".join(lines)
    # Each edit must hit exactly once, so that a change to trim_dc.sp stops
    # this bench instead of slipping through it.
    edits = [
        (r"(?m)^\.control$",
         f"itemp   0     temp_sense {SENSE_CURRENT:g}\n"
         f"rtemp   temp_sense 0 {SENSE_OHMS:g} tc1={SENSE_TC:g}\n\n.control"),
        (r"(?m)^let current = vector\(128\)$", r"\g<0>\nlet sensed = vector(128)"),
        (r"(?m)^(\s*)let current\[\$code\] = .*$", r"\g<0>\n\1let sensed[$code] = {$op_plot}.v(temp_sense)"),
        (r"(?m)^write trim_dc\.raw ", f"write {SWEEP_RAW} sensed "),
    ]
    for pattern, replacement in edits:
        text, found = re.subn(pattern, replacement, text)
        if found != 1:
            raise BenchError(f"{SWEEP_SOURCE.name}: '{pattern}' found {found} times, not once")
    return text.splitlines()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def sweep_currents(bench):
    """DC charging current of every code at the trim point, 27 C and 1.80 V."""
    _, body = deck_body(SWEEP_SOURCE)
    title = f"{bench.title}: charging current of every code at {TRIM_TEMP:g} C, {TRIM_VDD:g} V"
    bench.simulate("codes", bench.top(title, TRIM_TEMP, TRIM_VDD) + sweep_deck(body) + bench.tail())
    vectors = read_raw(bench.folder / SWEEP_RAW)
    missing = [name for name in SWEEP_VECTORS if name not in vectors]
    if missing:
        raise BenchError(f"{SWEEP_RAW} lacks {', '.join(missing)}")
    codes, current, supply, sensed = (np.real(vectors[name]) for name in SWEEP_VECTORS)
    if codes.size != CODES or np.any(codes != np.arange(CODES)):
        raise BenchError(f"{SWEEP_RAW} holds {codes.size} codes, not 0 to {CODES - 1} in order")
    temperature = sensed_temperature(sensed)
    if np.any(np.abs(supply - TRIM_VDD) > VDD_TOLERANCE):
        raise BenchError(f"sweep supply spans {supply.min():.4f} to {supply.max():.4f} V, not {TRIM_VDD:g} V")
    if np.any(np.abs(temperature - TRIM_TEMP) > TEMP_TOLERANCE):
        raise BenchError(f"sweep sensor reads {temperature.min():.2f} to {temperature.max():.2f} C, "
                         f"not {TRIM_TEMP:g} C")
    progress(f"sweep: {current[0] * 1e6:.4f} to {current[-1] * 1e6:.4f} uA, "
             f"{current[MEASURED_CODE] * 1e6:.4f} uA at code {MEASURED_CODE}")
    return {"current": current, "vdd": float(np.median(supply)), "temp": float(np.median(temperature))}


def noise_figures(bench, code, temp, vdd):
    """jitter.sp at `code` and the corner's own temperature and supply."""
    title, body = deck_body(NOISE_SOURCE)
    lines = bench.top(f"{title}, code {code} at {temp:g} C, {vdd:g} V", temp, vdd)
    bench.simulate("jitter", lines + [f".param code={code}"] + body + bench.tail())
    return noise.figures(bench.folder)


def main():
    if sys.argv[1:]:
        raise BenchError(f"unknown arguments {sys.argv[1:]}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = JitterBench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    progress(f"jitter bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}")

    # sweep and code 64 side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(sweep_currents, bench)
        nominal = pool.submit(bench.frequency, MEASURED_CODE, TRIM_TEMP, TRIM_VDD, FIRST_GUESS)
        swept, measured = sweep.result(), nominal.result()
    progress(f"code {MEASURED_CODE} at {TRIM_TEMP:g} C, {TRIM_VDD:.2f} V: "
             f"{measured['frequency'] / 1e6:.5f} MHz")

    # The nearest current stands in for the trim bench's seven-step search,
    # for one transient instead of seven. The search keeps a bit up to half a
    # step over 10 MHz, so the two may differ by a code.
    code = trimmed_code(swept["current"], measured["frequency"])
    progress(f"trimmed code {code}, {swept['current'][code] * 1e6:.4f} uA at the trim point")

    found = noise_figures(bench, code, temp, vdd)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"jitter_code = {code}")
    print(f"freq_code64_mhz = {measured['frequency'] / 1e6:.5f}")
    print(f"code64_vdd_v = {measured['vdd']:.4f}")
    print(f"code64_temp_c = {measured['temp']:.3f}")
    print(f"sweep_vdd_v = {swept['vdd']:.4f}")
    print(f"sweep_temp_c = {swept['temp']:.3f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, KeyError, ValueError) as error:
        progress(f"jitter bench failed: {error}")
        sys.exit(1)
