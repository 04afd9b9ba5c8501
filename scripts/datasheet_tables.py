#!/usr/bin/env python3
# ============================================================================
# datasheet_tables.py   Datasheet tables from a recorded run
# ============================================================================
"""Rewrite the generated tables of doc/datasheet.rst from doc/data/."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "doc" / "data"
DATASHEET = ROOT / "doc" / "datasheet.rst"
CORNERS = ("tt", "slow_cold", "fast_hot")
TRIM_TEMP = 27.0
SUPPLIES = (1.62, 1.80, 1.98)

# configuration, its values file and its limits files
CONFIGS = (
    ("minroc", ("signoff/minroc.limits.toml", "signoff/minroc.toml")),
    ("minroc_core", ("signoff/minroc_core.limits.toml", "signoff/minroc_core.toml")),
)
LOCKED = ("signoff/minroc.limits.toml", "signoff/minroc_core.limits.toml")

# ----------------------------------------------------------------------------
# Netlist behind each bench
# ----------------------------------------------------------------------------
EXTRACTED = "extracted core"
NETLISTS = {
    "startup": EXTRACTED, "supply": EXTRACTED, "en_fall": EXTRACTED, "trim": EXTRACTED,
    "trim_ends": EXTRACTED, "ief_rejection": EXTRACTED, "core_comp": EXTRACTED,
    "core_loop": EXTRACTED, "core_wiring": EXTRACTED,
    "mismatch": EXTRACTED, "trim_dc": "schematic", "jitter": "schematic",
    "loop_ref": "schematic", "loop_int": "schematic", "bias": "schematic",
    "model": "model against extracted core", "counter": "model and RTL",
    "flow": "routed counter",
}

# ----------------------------------------------------------------------------
# Supply current by block
# ----------------------------------------------------------------------------
SLEEP_CORNER = "fast_hot"
BLOCKS = (
    ("bias", "bias cell and start-up"),
    ("iref", "current reference, ramp source and VREF filter"),
    ("trim", "trim string and its switches"),
    ("core", "integrator and comparators"),
    ("logic", "latch, switch phases and CLK driver"),
    ("top", "ramp dummies' inverters, SDO driver gate, top level"),
)

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
PARAMETERS = (
    ("current", "A", "charging current at current_code"),
    ("current_code", "", "code at which current was held"),
    ("trim_ratio", "", "current ratio between adjacent codes"),
    ("ramp_cap", "F", "ramp capacitance, MIM and wiring"),
    ("sample_cap", "F", "sampling capacitance"),
    ("integrator_cap", "F", "integrating capacitance"),
    ("reference", "V", "V_REF"),
    ("offset", "V", "integrator input offset"),
    ("hold_offset", "V", "held peak above the summing node"),
    ("injected_charge", "C", "switch charge into a starting ramp"),
    ("comparator_delay", "s", "comparator delay on a ramp charged by current"),
    ("steering_delay", "s", "latch to current steering"),
)


data_folder = DATA


class TableError(ValueError):
    """A data file that the tables cannot be written from."""


def read_csv(name):
    path = data_folder / name
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


def number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise TableError(f"{where}: '{text}' is not a number") from None


def run_name():
    path = data_folder / "run.txt"
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    name = path.read_text().strip()
    if not name:
        raise TableError(f"{path} is empty")
    return name


def show(value, digits=4):
    if value == 0:
        return "0"
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    text = f"{value:.{digits}g}"
    return text if "e" not in text else f"{value:.3e}"


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


# ----------------------------------------------------------------------------
# Rows and their figures
# ----------------------------------------------------------------------------
def read_rows():
    """Every row of both configurations, with whether a locked file sets it."""
    rows = []
    for config, files in CONFIGS:
        for name in files:
            path = ROOT / name
            with open(path, "rb") as handle:
                specs = tomllib.load(handle).get("spec", [])
            for spec in specs:
                rows.append(dict(spec, config=config, locked=name in LOCKED))
    return rows


def read_values():
    values = {}
    for config, _ in CONFIGS:
        for row in read_csv(f"values_{config}.csv"):
            where = row["where"]
            corner = where.split(",")[0].split()[0]
            if corner not in CORNERS:
                raise TableError(f"values_{config}.csv: unknown corner in '{where}'")
            values.setdefault(row["row"], []).append((corner, where, number(row["value"], where)))
    return values


def worst(spec, entries):
    figures = [value for _, _, value in entries]
    if "max" in spec and "min" not in spec:
        return max(figures)
    if "min" in spec and "max" not in spec:
        return min(figures)
    raise TableError(f"row {spec['name']} has both or neither of min and max")


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {show(spec['min'])} {unit}")
    if "max" in spec:
        parts.append(f"at most {show(spec['max'])} {unit}")
    return ", ".join(parts).strip()


def conditions(spec):
    words = []
    at = spec.get("at", {})
    points = []
    for key, value in at.items():
        values = value if isinstance(value, list) else [value]
        unit = {"temp": " C", "vdd": " V"}.get(key, "")
        points.append(" and ".join(show(each) for each in values) + unit)
    if points:
        several = any(isinstance(value, list) and len(value) > 1 for value in at.values())
        words.append(("worst over " if several else "at ") + ", ".join(points))
    if "samples" in spec:
        statistic = spec.get("statistic")
        words.append(f"{statistic} of {spec['samples']} mismatch samples" if statistic
                     else f"worst of {spec['samples']} mismatch samples")
    if spec.get("stretch"):
        words.append("stretch row, gates nothing")
    return ", ".join(words)


def row_table(rows, values, locked, title):
    table = []
    for spec in rows:
        if spec["locked"] != locked:
            continue
        name = spec["name"]
        bench = spec["figure"].split(".", 1)[0]
        if bench not in NETLISTS:
            raise TableError(f"row {name}: no netlist is known for bench {bench}")
        if name not in values:
            raise TableError(f"row {name} has no figure in the values files")
        cells = []
        for corner in CORNERS:
            entries = [entry for entry in values[name] if entry[0] == corner]
            cells.append(show(worst(spec, entries)) if entries else "-")
        about = spec.get("about", "")
        extra = conditions(spec)
        description = f"{about} ({extra})" if extra else about
        # bare bars would read as substitutions in reStructuredText
        description = description.replace("|", "\\|")
        table.append([f"``{name}``", description, limit_text(spec), *cells,
                      spec.get("unit", ""), NETLISTS[bench]])
    header = ["Row", "Parameter", "Limit", "tt", "slow_cold", "fast_hot", "Unit", "Netlist"]
    return list_table(title, header, table, widths=[12, 34, 12, 8, 8, 8, 6, 12])


# ----------------------------------------------------------------------------
# Supply, timing and sensitivity
# ----------------------------------------------------------------------------
def figures_by_corner():
    found = {}
    for row in read_csv("figures.csv"):
        found[(row["corner"], row["bench"], row["name"])] = number(row["value"], row["name"])
    return found


def figure(found, corner, bench, name):
    key = (corner, bench, name)
    if key not in found:
        raise TableError(f"figures.csv has no {bench}.{name} at {corner}")
    return found[key]


def supply_table(found):
    rows = []
    total = figure(found, "tt", "supply", "idd_ua")
    asleep = figure(found, SLEEP_CORNER, "supply", "idd_off_na")
    parts = [0.0, 0.0]
    for block, what in BLOCKS:
        value = figure(found, "tt", "supply", f"idd_{block}_ua")
        leak = figure(found, SLEEP_CORNER, "supply", f"idd_off_{block}_na")
        parts[0] += value
        parts[1] += leak
        rows.append([what, f"{value:.2f}", f"{100 * value / total:.1f}", f"{leak:.1f}"])
    rows.append(["total, from the supply source", f"{total:.2f}", "100", f"{asleep:.1f}"])
    for part, whole in zip(parts, (total, asleep)):
        if abs(part - whole) > 0.01 * whole:
            raise TableError(f"the blocks' currents add to {part:.4g}, not {whole:.4g}")
    header = ["Block", "Running at tt (uA)", "Share (%)", f"EN low at {SLEEP_CORNER} (nA)"]
    return list_table("Supply current by block", header, rows, widths=[46, 18, 14, 22])


SUPPLY_PARTS = (
    ("current",     "part of the supply sensitivity carried by the ramp current"),
    ("capacitance", "part carried by the ramp node's capacitance"),
    ("switching",   "part carried by the switching charge"),
)


def sensitivity(points, corner, temp):
    """Trimmed frequency change from 1.62 to 1.98 V over the frequency at 1.80 V, in %/V."""
    found = {}
    for row in points:
        if row["corner"] == corner and number(row["temp_c"], "temp_c") == temp:
            found[round(number(row["vdd_v"], "vdd_v"), 2)] = number(row["freq_hz"], "freq_hz")
    missing = [vdd for vdd in SUPPLIES if vdd not in found]
    if missing:
        raise TableError(f"trim_points.csv lacks {corner} at {temp:g} C and {missing} V")
    low, nominal, high = (found[vdd] for vdd in SUPPLIES)
    return 100 * (high - low) / nominal / (SUPPLIES[-1] - SUPPLIES[0])


def corner_table(found, points):
    temperatures = sorted({number(row["temp_c"], "temp_c") for row in points})
    rows = [
        ["supply current, running at code 64 (uA)"] +
        [f"{figure(found, corner, 'supply', 'idd_ua'):.1f}" for corner in CORNERS],
        ["frequency at code 64 (MHz)"] +
        [f"{figure(found, corner, 'supply', 'freq_mhz'):.3f}" for corner in CORNERS],
        ["supply current with EN low (nA)"] +
        [show(figure(found, corner, "supply", "idd_off_na"), 3) for corner in CORNERS],
        ["EN rising to ready (us)"] +
        [f"{figure(found, corner, 'startup', 'ready_us'):.2f}" for corner in CORNERS],
        ["EN rising to the first CLK rising edge (us)"] +
        [f"{figure(found, corner, 'startup', 'first_edge_us'):.2f}" for corner in CORNERS],
        ["EN rising to settled within 0.1 % (us)"] +
        [f"{figure(found, corner, 'startup', 'settle_us'):.2f}" for corner in CORNERS],
        ["CLK duty cycle (%)"] +
        [f"{figure(found, corner, 'startup', 'duty_pct'):.1f}" for corner in CORNERS],
        [f"supply sensitivity of the trimmed frequency at {TRIM_TEMP:g} C (%/V)"] +
        [f"{sensitivity(points, corner, TRIM_TEMP):+.3f}" for corner in CORNERS],
        ["supply sensitivity, largest magnitude from -40 to 85 C (%/V)"] +
        [f"{max((sensitivity(points, corner, temp) for temp in temperatures), key=abs):+.3f}"
         for corner in CORNERS],
    ]
    for part, what in SUPPLY_PARTS:
        rows.append([f"{what} at {TRIM_TEMP:g} C (%/V)"] +
                    [f"{figure(found, corner, 'trim', f'supply_{part}_27c_pct_v'):+.3f}"
                     for corner in CORNERS])
    rows += [
        ["temperature slope of the trimmed frequency at 27 C, 1.80 V (ppm/K)"] +
        [f"{figure(found, corner, 'trim', 'temp_slope_ppm_k'):+.1f}" for corner in CORNERS],
        ["temperature curvature of the trimmed frequency, 1.80 V (ppm/K2)"] +
        [f"{figure(found, corner, 'trim', 'temp_curvature_ppm_k2'):+.3f}" for corner in CORNERS],
    ]
    return list_table("Supply current and timing at each corner", ["Figure", *CORNERS], rows,
                      widths=[55, 15, 15, 15])


# ----------------------------------------------------------------------------
# Area and model parameters
# ----------------------------------------------------------------------------
def area_table():
    rows = []
    total = 0.0
    for row in read_csv("area.csv"):
        area = number(row["area_um2"], row["block"])
        total += area
        devices = row["devices_um2"] or "-"
        rows.append([f"{row['block']} (``{row['instance']}``)", row["source"], devices,
                     f"{area:.0f}", row["basis"]])
    rows.append(["total", "", "", f"{total:.0f}", "sum of the rows above"])
    return list_table("Block areas", ["Block", "Source", "Devices (um2)", "Area (um2)", "Basis"], rows,
                      widths=[26, 12, 14, 12, 36])


def model_table():
    found = {}
    for row in read_csv("model_params.csv"):
        found[(row["corner"], row["name"])] = row["value"]
    names = {name for _, name in found}
    known = {name for name, _, _ in PARAMETERS}
    if names != known:
        raise TableError(f"model_params.csv names {sorted(names ^ known)} differently from the model")
    rows = []
    for name, unit, what in PARAMETERS:
        cells = []
        for corner in CORNERS:
            if (corner, name) not in found:
                raise TableError(f"model_params.csv has no {name} at {corner}")
            cells.append(found[(corner, name)])
        rows.append([f"``{name}``", what, *cells, unit])
    return list_table("Model parameters at each corner", ["Name", "Meaning", *CORNERS, "Unit"], rows,
                      widths=[18, 30, 14, 14, 14, 10])


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
CURVES = (
    ("freq_vs_temp.png",
     "Trimmed frequency against temperature at 1.62, 1.80 and 1.98 V, holding each corner's "
     "code from the search at 27 C and 1.80 V (trim bench, extracted core)."),
    ("supply_sens.png",
     "Supply sensitivity of the trimmed frequency, its change from 1.62 to 1.98 V over its "
     "1.80 V value, at -40, 27 and 85 C, with the three parts that the trim bench splits it "
     "into: the mean ramp current, the ramp node's capacitance from 0.20 to 0.45 V, and the "
     "switching charge left over (trim bench, extracted core). The band is supply_sens's "
     "limit."),
    ("freq_vs_code.png",
     "Frequency and step against trim code, all 128 codes at each corner. The steps come from "
     "the DC charging current (trim_dc bench, schematic), the frequency is the transient "
     "frequency at code 64 scaled by that current, and the end codes are marked with their own "
     "transients (trim_ends bench, extracted core)."),
    ("startup.png",
     "Period error against time from EN rising, against the settled period, at code 64 at every "
     "corner (startup bench, extracted core)."),
    ("mismatch_histogram.png",
     "Untrimmed frequency at code 64 over the 30 fixed-seed mismatch samples at tt, combined "
     "from the charging-current, capacitor and offset shifts of each sample (mismatch bench, "
     "extracted core)."),
    ("noise_density.png",
     "Charging-current noise density from .noise at the code that each corner is trimmed to, "
     "with the period jitter that the "
     "charging-current jitter expression gives from it (jitter bench, schematic). It is an "
     "estimate, since a transient holds no device noise."),
)


def curves_block(run, folder):
    lines = []
    for number, (image, caption) in enumerate(CURVES, start=2):
        if not (folder / image).is_file():
            raise TableError(f"doc/{image} does not exist")
        lines += [f".. figure:: {image}", "", f"   Figure {number}. {caption} From the {run}.", ""]
    return lines[:-1]


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
def replace(text, name, lines):
    pattern = re.compile(rf"(^\.\. generated: {name}\n)(.*?)(^\.\. end generated: {name}\n)",
                         re.M | re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"{DATASHEET.name} must hold one '.. generated: {name}' block")
    body = "\n" + "\n".join(lines) + "\n\n"
    return pattern.sub(lambda found: found.group(1) + body + found.group(3), text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--data", default=str(DATA))
    args = parser.parse_args(argv)
    global data_folder
    data_folder = Path(args.data)
    path = Path(args.datasheet)
    try:
        run = run_name()
        rows = read_rows()
        values = read_values()
        found = figures_by_corner()
        points = [row for row in read_csv("trim_points.csv")]
        text = path.read_text()
        text = replace(text, "run", [f"The tables and curves of this datasheet come from the {run}."])
        text = replace(text, "characteristics",
                       row_table(rows, values, True, "Electrical characteristics"))
        text = replace(text, "design rows", row_table(rows, values, False, "Design rows"))
        text = replace(text, "supply", supply_table(found))
        text = replace(text, "corners", corner_table(found, points))
        text = replace(text, "curves", curves_block(run, path.parent))
        text = replace(text, "area", area_table())
        text = replace(text, "model", model_table())
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
