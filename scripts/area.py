#!/usr/bin/env python3
# ============================================================================
# area.py   Block areas for the datasheet
# ============================================================================
"""Write doc/data/area.csv: the drawn core's outline from its GDS, every other
block's device footprints, and the routed counter's die."""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TOP = "minroc"
CORE = "minroc_core"
COUNTER_REPORT = Path("minroc") / "spec" / "flow" / "tt" / "flow" / "logs" / "sky130hd" / \
    "minroc_counter" / "base" / "6_report.json"
COUNTER_FIGURE = "finish__design__die__area"

# ----------------------------------------------------------------------------
# Device footprints
# ----------------------------------------------------------------------------
# Drawn outline of one device, in um2, before any spacing to its neighbours:
# a transistor's gate and its nf + 1 diffusion strips, a poly resistor's body
# and two contact heads, a MIM capacitor's top plate and its M3 enclosure.
DIFFUSION_STRIP = 0.5      # um, contacted source or drain
RESISTOR_HEAD = 1.0        # um, each end
MIM_ENCLOSURE = 0.14       # um, each side

TRANSISTORS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
RESISTORS = re.compile(r"sky130_fd_pr__res_(high|generic)_po(_\w+)?$")
CAPACITORS = re.compile(r"sky130_fd_pr__cap_mim_m3_1$")


class AreaError(ValueError):
    """A netlist or report that the area cannot be read from."""


def footprint(model, values):
    if not any(kind.match(model) for kind in (TRANSISTORS, RESISTORS, CAPACITORS)):
        raise AreaError(f"no footprint for {model}")
    if "w" not in values or "l" not in values:
        raise AreaError(f"{model} without w and l")
    width, length = values["w"], values["l"]
    if TRANSISTORS.match(model):
        fingers = values.get("nf", 1)
        return "transistors", width * length + (fingers + 1) * (width / fingers) * DIFFUSION_STRIP
    if RESISTORS.match(model):
        return "resistors", width * (length + 2 * RESISTOR_HEAD)
    if CAPACITORS.match(model):
        return "capacitors", (width + 2 * MIM_ENCLOSURE) * (length + 2 * MIM_ENCLOSURE)
    raise AreaError(f"no footprint for {model}")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"continuation with no line before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Each subcircuit's default parameters and element lines, by name."""
    cells = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = cells[words[1]] = {"defaults": defaults, "elements": []}
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] in "xcrm":
                current["elements"].append(words)
    return cells


def evaluate(text, scope):
    expression = text.strip("{}'\"")
    try:
        return float(eval(expression, {"__builtins__": {}}, scope))
    except Exception as error:
        raise AreaError(f"cannot evaluate {text}: {error}") from None


def block_area(cells, name, parameters=None):
    """Summed device footprints of one subcircuit, by device kind, in um2."""
    if name not in cells:
        raise AreaError(f"subcircuit {name} is not in the netlists")
    cell = cells[name]
    scope = {key: evaluate(value, {}) for key, value in cell["defaults"].items()}
    scope.update(parameters or {})
    totals = {"transistors": 0.0, "resistors": 0.0, "capacitors": 0.0}
    for words in cell["elements"]:
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        if words[0][0].lower() != "x":
            # lumped wire loads of the top
            continue
        values = {key.lower(): evaluate(value, scope) for key, value in settings.items()}
        if "m" in values or "mult" in values:
            raise AreaError(f"{name}: {words[0]} has a multiplier")
        if model in cells:
            inner = block_area(cells, model, values)
            for kind in totals:
                totals[kind] += inner[kind]
        else:
            kind, area = footprint(model, values)
            totals[kind] += area
    return totals


def top_blocks(cells):
    """Instance name and subcircuit of each block of the top cell."""
    blocks = []
    for words in cells[TOP]["elements"]:
        model = [word for word in words if "=" not in word][-1]
        if model in cells:
            blocks.append((words[0], model))
    return blocks


# ----------------------------------------------------------------------------
# Drawn and routed sizes
# ----------------------------------------------------------------------------
def layout_size(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None or top.name != CORE:
        raise AreaError(f"{gds} has no single top cell {CORE}")
    box = top.dbbox()
    if box.empty():
        raise AreaError(f"{gds} is empty")
    return box.width(), box.height()


def counter_die(build):
    report = Path(build) / COUNTER_REPORT
    if not report.is_file():
        raise AreaError(f"{report} does not exist")
    figures = json.loads(report.read_text())
    if COUNTER_FIGURE not in figures:
        raise AreaError(f"{report} holds no {COUNTER_FIGURE}")
    return float(figures[COUNTER_FIGURE])


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="signoff build folder of the run, e.g. build/signoff")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "minroc_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "data" / "area.csv"))
    parser.add_argument("--run", required=True, help="name of the run that built the counter")
    args = parser.parse_args(argv)

    try:
        cells = read_subcircuits(sorted((ROOT / "cells").glob("*.spice")))
        width, height = layout_size(args.gds)
        rows = []
        for instance, model in top_blocks(cells):
            devices = block_area(cells, model)
            total = sum(devices.values())
            if model == CORE:
                rows.append((instance, model, "drawn", devices, total, width * height,
                             f"outline {width:.1f} x {height:.1f} um"))
            else:
                rows.append((instance, model, "estimated", devices, total, total,
                             "device footprints, no spacing or routing"))
        die = counter_die(args.build)
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as table:
        table.write(f"# written by scripts/area.py from cells/*.spice, the core's GDS and the "
                    f"counter's flow report of the {args.run}\n")
        writer = csv.writer(table)
        writer.writerow(["instance", "block", "source", "transistors_um2", "resistors_um2",
                         "capacitors_um2", "devices_um2", "area_um2", "basis"])
        for instance, model, source, devices, total, area, basis in rows:
            writer.writerow([instance, model, source, f"{devices['transistors']:.0f}",
                             f"{devices['resistors']:.0f}", f"{devices['capacitors']:.0f}",
                             f"{total:.0f}", f"{area:.0f}", basis])
        writer.writerow(["counter", "minroc_counter", "routed", "", "", "", "", f"{die:.0f}",
                         "die of the OpenROAD flow, placed in the digital top"])
    if not math.isfinite(sum(row[5] for row in rows)):
        print("area: a block area is not finite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
