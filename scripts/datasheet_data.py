#!/usr/bin/env python3
# ============================================================================
# datasheet_data.py   Plotted points of the datasheet curves
# ============================================================================
"""Write the points of the datasheet's curves as small CSV files in doc/data,
from the run folders of one sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minroc import meas, noise, post, rawfile  # noqa: E402

LIMITS = ROOT / "signoff" / "minroc.limits.toml"
OUT = ROOT / "doc" / "data"
WRITER = "scripts/datasheet_data.py"

NOMINAL_CODE = 64
TRIM_TEMPS = (-40, 27, 85)
TRIM_VDDS = (1.62, 1.80, 1.98)
CONFIGS = ("minroc", "minroc_core")
VALUES_HEADER = ("row", "where", "value", "unit", "netlist")
MISMATCH_CORNER = "tt"
MISMATCH_FIGURE = "mismatch.freq_shift_pct"

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
PARAMETER = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")
SHIFT = re.compile(r"^freq_shift_pct = (\S+)$", re.MULTILINE)

# bench, its logs by preference, and the corners where it must have run (None for all)
FIGURE_BENCHES = (
    ("startup", ("post.log",),                None),
    ("supply",  ("command.log", "post.log"),  ("tt",)),
    ("trim",    ("command.log",),             None),
    ("model",   ("command.log",),             None),
)


class DataError(ValueError):
    """A run folder lacks a file, a vector or a figure, or holds one that cannot be read."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def run_folder(spec, bench, corner):
    path = spec / bench / corner
    if not path.is_dir():
        raise DataError(f"{path} is missing")
    return path


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from error


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{path}: {line!r} does not end in a number") from None
    if not math.isfinite(value):
        raise DataError(f"{path}: {line!r} is not finite")
    return value


def read_vectors(path, names):
    vectors = rawfile.read(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise DataError(f"{path} lacks {', '.join(missing)}")
    return {name: np.real(vectors[name]) for name in names}


def figure_lines(path, progress=False):
    """(name, text) of every 'name = number' line of a bench log, in order.

    With `progress`, lines without ' = ' are the bench's progress lines and
    are passed over. Otherwise every line must be a figure.
    """
    found = []
    for line in read_text(path).splitlines():
        # the model bench indents the parameter file that it prints
        if progress and line[:1].isspace():
            continue
        match = FIGURE.match(line.strip())
        if match:
            number(match.group(2), path, line)
            found.append(match.groups())
        elif line.strip() and (not progress or " = " in line):
            raise DataError(f"{path}: unparsed line {line!r}")
    if not found:
        raise DataError(f"{path} holds no figure")
    return found


def figures_of(path, progress=False):
    lines = figure_lines(path, progress)
    found = {name: float(text) for name, text in lines}
    if len(found) != len(lines):
        raise DataError(f"{path} prints a figure twice")
    return found


def figure(found, name, path):
    if name not in found:
        raise DataError(f"{path} does not print {name}")
    return found[name]


def model_parameters(path):
    """(name, text) of every line of a minroc_model parameter file."""
    found = []
    for line in read_text(path).splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = PARAMETER.match(line.strip())
        if not match:
            raise DataError(f"{path}: unparsed line {line!r}")
        number(match.group(2), path, line)
        found.append(match.groups())
    if not found:
        raise DataError(f"{path} holds no parameter")
    return found


def read_table(path, header):
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    rows = list(reader)
    if not rows or rows[0] != list(header):
        raise DataError(f"{path}: header is not {','.join(header)}")
    for row in rows[1:]:
        if len(row) != len(header):
            raise DataError(f"{path}: unparsed row {','.join(row)!r}")
    return [dict(zip(header, row)) for row in rows[1:]]


def corners():
    """Corner name to its process, temperature and supply, from the limits file."""
    limits = tomllib.loads(read_text(LIMITS))
    found = {corner["name"]: corner for corner in limits.get("corner", [])}
    if not found:
        raise DataError(f"{LIMITS} names no corner")
    return found


def mismatch_samples():
    limits = tomllib.loads(read_text(LIMITS))
    counts = [row["samples"] for row in limits.get("spec", []) if row.get("figure") == MISMATCH_FIGURE]
    if len(counts) != 1:
        raise DataError(f"{LIMITS} holds {len(counts)} rows of {MISMATCH_FIGURE}, not one")
    return int(counts[0])


# ----------------------------------------------------------------------------
# Transient frequency at the nominal code
# ----------------------------------------------------------------------------
def nominal_frequency(spec, name, corner):
    """f_transistor_mhz of the model bench, checked against the corner's own conditions."""
    folder = run_folder(spec, "model", name)
    log = folder / "command.log"
    found = figures_of(log, progress=True)
    for key, wanted in (("temp_c", corner["temp"]), ("vdd_v", corner["vdd"])):
        if abs(figure(found, key, log) - wanted) > 1e-3:
            raise DataError(f"{log}: {key} = {found[key]:g}, but {name} is at {wanted:g}")
    parameters = dict(model_parameters(folder / "minroc_model.params"))
    code = figure(parameters, "current_code", folder / "minroc_model.params")
    if int(float(code)) != NOMINAL_CODE:
        raise DataError(f"{folder / 'minroc_model.params'}: current_code is {code}, not {NOMINAL_CODE}")
    return figure(found, "f_transistor_mhz", log)


# ----------------------------------------------------------------------------
# Trimmed frequency over temperature and supply
# ----------------------------------------------------------------------------
TRIM_HEADER = ("stage", "code", "temp_c", "vdd_v", "freq_hz")


def trim_points(spec, name):
    path = run_folder(spec, "trim", name) / "trim_points.csv"
    rows = read_table(path, TRIM_HEADER)
    stages = {row["stage"] for row in rows} - {"search", "trimmed"}
    if stages:
        raise DataError(f"{path}: unknown stage {', '.join(sorted(stages))}")

    trimmed = [row for row in rows if row["stage"] == "trimmed"]
    for row in trimmed:
        for key in TRIM_HEADER[1:]:
            number(row[key], path, ",".join(row.values()))
    points = {(float(row["temp_c"]), float(row["vdd_v"])) for row in trimmed}
    wanted = {(temp, vdd) for temp in TRIM_TEMPS for vdd in TRIM_VDDS}
    if len(trimmed) != len(wanted) or points != wanted:
        raise DataError(f"{path}: the trimmed rows are not the {len(wanted)} points of "
                        f"-40, 27 and 85 C at 1.62, 1.80 and 1.98 V")
    if len({row["code"] for row in trimmed}) != 1:
        raise DataError(f"{path}: the trimmed rows hold more than one code")
    return [[name, row["temp_c"], row["vdd_v"], row["code"], row["freq_hz"]] for row in trimmed]


# ----------------------------------------------------------------------------
# Trim code sweep
# ----------------------------------------------------------------------------
def code_sweep(folder, nominal_mhz):
    """Charging current, step and scaled frequency of every code of a trim_dc run."""
    try:
        _, current = post.sweep(folder, range(post.CODES))
    except KeyError as error:
        raise DataError(f"{folder / 'trim_dc.raw'} lacks {error}") from None
    steps = 100 * (current[1:] / current[:-1] - 1)
    frequency = nominal_mhz * current / current[NOMINAL_CODE]
    rows = []
    for code in range(post.CODES):
        step = "" if code == 0 else f"{steps[code - 1]:.6g}"
        rows.append([code, f"{1e6 * current[code]:.6g}", step, f"{frequency[code]:.6g}"])
    return rows


def trim_ends(spec, name, corner):
    log = run_folder(spec, "trim_ends", name) / "command.log"
    found = figures_of(log, progress=True)
    for key, wanted in (("temp_c", corner["temp"]), ("vdd_v", corner["vdd"])):
        if abs(figure(found, key, log) - wanted) > 1e-3:
            raise DataError(f"{log}: {key} = {found[key]:g}, but {name} is at {wanted:g}")
    # the bench prints code 0 as f_min_mhz and code 127 as f_max_mhz
    return [[name, 0, f"{figure(found, 'f_min_mhz', log):.6g}"],
            [name, post.CODES - 1, f"{figure(found, 'f_max_mhz', log):.6g}"]]


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
def startup_periods(folder):
    """Middle of every period from EN rising, in s, and its error against the
    settled run's final period, in per cent, on the edges of post.startup()."""
    settled = read_vectors(folder / "settled.raw", ("time", "v(clk)", "v(vdd)", "v(xdut.rdy)"))
    half = post.level(settled)
    ready = post.ready_time(settled, half)
    _, spans = meas.periods(settled["time"], settled["v(clk)"], half, ready)
    final = meas.settled_period(spans)

    vectors = read_vectors(folder / "startup.raw", ("time", "v(clk)", "v(en)"))
    enable = meas.crossings(vectors["time"], vectors["v(en)"], half, +1)
    if enable.size != 1:
        raise DataError(f"{folder / 'startup.raw'}: expected one enable edge, found {enable.size}")
    start = float(enable[0])
    ends, spans = meas.periods(vectors["time"], vectors["v(clk)"], half, start)
    return ends - spans / 2 - start, 100 * (spans / final - 1)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
def sample_shift(folder):
    log = folder / "run.log"
    found = SHIFT.findall(read_text(log))
    if len(found) != 1:
        raise DataError(f"{log} prints freq_shift_pct {len(found)} times, not once")
    return number(found[0], log, f"freq_shift_pct = {found[0]}")


def mismatch_shifts(spec, count):
    bench = spec / "mismatch"
    if not bench.is_dir():
        raise DataError(f"{bench} is missing")
    pattern = re.compile(rf"^{MISMATCH_CORNER}_sample_(\d+)$")
    names = sorted(path.name for path in bench.iterdir())
    others = [name for name in names if not pattern.match(name)]
    if others:
        raise DataError(f"{bench} holds {', '.join(others)}, which mismatch.csv has no place for")
    found = {int(pattern.match(name).group(1)) for name in names}
    wanted = set(range(1, count + 1))
    if found != wanted:
        missing = ", ".join(str(sample) for sample in sorted(wanted - found)) or "none"
        extra = ", ".join(str(sample) for sample in sorted(found - wanted)) or "none"
        raise DataError(f"{bench} should hold samples 1 to {count}, but lacks {missing} "
                        f"and has {extra} besides")
    return [sample_shift(bench / f"{MISMATCH_CORNER}_sample_{sample}") for sample in sorted(found)]


# ----------------------------------------------------------------------------
# Charging-current noise
# ----------------------------------------------------------------------------
def noise_spectrum(folder):
    vectors = read_vectors(folder / noise.RAW_NAME, ("frequency", noise.TOTAL))
    return vectors["frequency"], vectors[noise.TOTAL]


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------
def bench_figures(spec, names):
    rows = []
    for bench, logs, required in FIGURE_BENCHES:
        for name in names:
            folder = spec / bench / name
            if not folder.is_dir():
                if required is None or name in required:
                    raise DataError(f"{folder} is missing")
                continue
            present = [folder / log for log in logs if (folder / log).is_file()]
            if not present:
                raise DataError(f"{folder} holds none of {', '.join(logs)}")
            log = present[0]
            for figure_name, text in figure_lines(log, progress=log.name == "command.log"):
                rows.append([name, bench, figure_name, text])
    return rows


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def collect(spec):
    """Every table as (file name, note, header, rows), read before any is written."""
    conditions = corners()
    names = list(conditions)
    nominal = {name: nominal_frequency(spec, name, conditions[name]) for name in names}
    tables = []

    tables.append(("trim_points.csv", "", ("corner", "temp_c", "vdd_v", "code", "freq_hz"),
                   [row for name in names for row in trim_points(spec, name)]))

    rows = []
    for name in names:
        rows += [[name] + row for row in code_sweep(run_folder(spec, "trim_dc", name), nominal[name])]
    tables.append(("trim_dc.csv", "freq_mhz scales each corner's f_transistor_mhz at code 64 "
                   "(model bench) by I(code) / I(64)",
                   ("corner", "code", "current_ua", "step_pct", "freq_mhz"), rows))
    tables.append(("trim_ends.csv", "", ("corner", "code", "freq_mhz"),
                   [row for name in names for row in trim_ends(spec, name, conditions[name])]))

    rows = []
    for name in names:
        middle, error = startup_periods(run_folder(spec, "startup", name))
        rows += [[name, f"{1e6 * time:.6g}", f"{value:.6g}"] for time, value in zip(middle, error)]
    tables.append(("startup.csv", "", ("corner", "time_us", "period_error_pct"), rows))

    if MISMATCH_CORNER not in nominal:
        raise DataError(f"{LIMITS} has no corner {MISMATCH_CORNER}")
    shifts = mismatch_shifts(spec, mismatch_samples())
    reference = nominal[MISMATCH_CORNER]
    tables.append(("mismatch.csv", f"untrimmed_mhz scales f_transistor_mhz at code 64 of the "
                   f"{MISMATCH_CORNER} model bench ({reference:.5f} MHz) by each shift",
                   ("sample", "freq_shift_pct", "untrimmed_mhz"),
                   [[sample, f"{shift:.6g}", f"{reference * (1 + shift / 100):.6g}"]
                    for sample, shift in enumerate(shifts, start=1)]))

    spectra, estimates = [], []
    for name in names:
        folder = run_folder(spec, "jitter", name)
        frequency, density = noise_spectrum(folder)
        spectra += [[name, f"{f:.6g}", f"{1e12 * d:.6g}"] for f, d in zip(frequency, density)]
        found = noise.figures(folder)
        log = folder / "command.log"
        code = figure(figures_of(log, progress=True), "jitter_code", log)
        estimates.append([name, f"{code:.0f}"] + [f"{found[key]:.6g}" for key in
                                                  ("period_ppm", "density_pa_rthz", "charge_current_ua")]
                         + [f"{noise.F_OSC / 2:g}"])
    tables.append(("noise.csv", "", ("corner", "freq_hz", "density_pa_rthz"), spectra))
    tables.append(("jitter.csv", "", ("corner", "code", "period_ppm", "density_pa_rthz",
                                      "charge_current_ua", "band_hz"), estimates))

    rows = []
    for name in names:
        path = run_folder(spec, "model", name) / "minroc_model.params"
        rows += [[name, parameter, text] for parameter, text in model_parameters(path)]
    tables.append(("model_params.csv", "", ("corner", "name", "value"), rows))

    tables.append(("figures.csv", "", ("corner", "bench", "name", "value"), bench_figures(spec, names)))

    for config in CONFIGS:
        path = spec.parent.parent / config / "spec" / "values.csv"
        rows = read_table(path, VALUES_HEADER)
        tables.append((f"values_{config}.csv", f"copy of {config}/spec/values.csv",
                       VALUES_HEADER, [[row[key] for key in VALUES_HEADER] for row in rows]))
    return tables


def write(out, run, tables):
    out.mkdir(parents=True, exist_ok=True)
    for file_name, note, header, rows in tables:
        comment = f"# written by {WRITER} from {run}" + (f". {note}" if note else "")
        with open(out / file_name, "w", newline="") as table:
            table.write(comment + "\n")
            writer = csv.writer(table, lineterminator="\n")
            writer.writerow(header)
            writer.writerows(rows)
    (out / "run.txt").write_text(run + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="signoff build folder, e.g. build/signoff")
    parser.add_argument("--run", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    run = args.run.strip()
    if not run or "\n" in run:
        parser.error("--run must be one line of text")

    spec = args.build / "minroc" / "spec"
    try:
        if not spec.is_dir():
            raise DataError(f"{spec} is missing")
        tables = collect(spec)
    except (ValueError, KeyError) as error:
        print(f"datasheet_data: {error}", file=sys.stderr)
        return 1
    write(args.out, run, tables)
    for file_name, _, _, rows in tables:
        print(f"{args.out / file_name}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
