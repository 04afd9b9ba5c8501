#!/usr/bin/env python3
# ============================================================================
# supply.py   Supply current by block, running and with EN low
# ============================================================================
"""Mean supply current of the running oscillator by block, and with EN held low."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from minroc import meas  # noqa: E402
from trim import (FIRST_GUESS, SENSE_CURRENT, SENSE_OHMS, SENSE_TC, TEMP_TOLERANCE,  # noqa: E402
                  VDD_TOLERANCE, Bench, BenchError, progress, read_raw, sensed_temperature)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CODE = 64
TOP_CELL = "minroc"
SPLIT_CELL = "minroc_split"
SUPPLY_PORT = "vdd"
# each block instance x<block> gets its own supply port vdd_<block>
BLOCKS = ("bias", "iref", "trim", "core", "logic")
# devices of the top cell itself stay on the original vdd port
TOP = "top"
INSTANCE = "xdut"

# the ammeters must add up to the vdd source within this
SUM_TOLERANCE = 1e-3       # relative
SUM_FLOOR = 1e-12          # A

# EN-low run
OFF_LENGTH = 2e-6          # s
OFF_WINDOW = 1e-6          # s, measured at the end of the run
OFF_STEP = 10e-9           # s, print and largest step
# The last two windows must agree within this, or the current is still
# moving and the last window does not hold the sleep current.
FLAT_TOLERANCE = 0.01      # relative
FLAT_FLOOR = 1e-12         # A
# held low with the bias off: rdy and ngate at ground, pgate at vdd
OFF_LEVEL = 0.05           # V


def branches():
    return (TOP,) + BLOCKS


def ammeter(branch):
    return f"vsupply_{branch}"


def current_probe(branch):
    return f"i({ammeter(branch)})"


SOURCE_PROBE = "i(vdd)"
CURRENT_PROBES = (SOURCE_PROBE,) + tuple(current_probe(branch) for branch in branches())


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with no line before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def find_subckt(text, name):
    """Ports and body lines of subcircuit `name` in a netlist's text."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\.subckt\s+{name}(\s|$)", line)]
    if not starts:
        raise BenchError(f"no subcircuit {name}")
    if len(starts) > 1:
        raise BenchError(f"{len(starts)} subcircuits named {name}")
    start = starts[0]
    for stop in range(start + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[stop]):
            break
        if re.match(r"(?i)\.subckt\b", lines[stop]):
            raise BenchError(f"subcircuit {name} has no .ends before the next .subckt")
    else:
        raise BenchError(f"subcircuit {name} has no .ends")
    ports = []
    for token in lines[start].split()[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token.lower())
    return ports, lines[start + 1:stop]


def instance_nodes(fields):
    """Node fields of an instance line: those before its subcircuit name and parameters."""
    named = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    return list(range(1, named - 1))


def split_top(text):
    """minroc_split, with each block's supply on a port of its own.

    Returns the subcircuit's lines and its ports in order.
    """
    ports, body = find_subckt(text, TOP_CELL)
    if SUPPLY_PORT not in ports:
        raise BenchError(f"{TOP_CELL} has no port {SUPPLY_PORT}")
    block_ports = [f"{SUPPLY_PORT}_{block}" for block in BLOCKS]
    taken = [port for port in block_ports
             if any(port in line.lower().split() for line in body)]
    if taken:
        raise BenchError(f"{TOP_CELL} already has nets {', '.join(taken)}")

    found = {}
    lines = []
    for line in body:
        fields = line.split()
        block = fields[0].lower()[1:] if fields[0].lower().startswith("x") else None
        if block not in BLOCKS:
            lines.append(line)
            continue
        if block in found:
            raise BenchError(f"{TOP_CELL} has two instances x{block}")
        nodes = [index for index in instance_nodes(fields) if fields[index].lower() == SUPPLY_PORT]
        if not nodes:
            raise BenchError(f"x{block} in {TOP_CELL} has no {SUPPLY_PORT} connection")
        for index in nodes:
            fields[index] = f"{SUPPLY_PORT}_{block}"
        found[block] = " ".join(fields)
        lines.append(found[block])
    missing = [f"x{block}" for block in BLOCKS if block not in found]
    if missing:
        raise BenchError(f"{TOP_CELL} lacks {', '.join(missing)}")

    split_ports = ports + block_ports
    return [f".subckt {SPLIT_CELL} {' '.join(split_ports)}"] + lines + [f".ends {SPLIT_CELL}"], \
        split_ports


def split_harness(harness, ports):
    """The harness with its xdut fed through one ammeter for each block."""
    raw = harness.splitlines()
    starts = [index for index, line in enumerate(raw) if line.lower().split()[:1] == [INSTANCE]]
    if len(starts) != 1:
        raise BenchError(f"the harness has {len(starts)} {INSTANCE} lines, not one")
    start = stop = starts[0]
    while stop + 1 < len(raw) and raw[stop + 1].lstrip().startswith("+"):
        stop += 1
    fields = " ".join([raw[start]] + [line.lstrip()[1:] for line in raw[start + 1:stop + 1]]).split()
    if fields[-1].lower() != TOP_CELL:
        raise BenchError(f"{INSTANCE} is a {fields[-1]}, not a {TOP_CELL}")
    nodes = fields[1:-1]
    own = len(ports) - len(BLOCKS)
    if len(nodes) != own:
        raise BenchError(f"{INSTANCE} has {len(nodes)} nodes and {TOP_CELL} {own} ports")
    supply = nodes[ports.index(SUPPLY_PORT)]

    feeds = {branch: f"supply_{branch}" for branch in branches()}
    nodes[ports.index(SUPPLY_PORT)] = feeds[TOP]
    lines = [f"{ammeter(branch):<14} {supply} {feeds[branch]} 0" for branch in branches()]
    lines.append(" ".join([INSTANCE] + nodes + [feeds[block] for block in BLOCKS] + [SPLIT_CELL]))
    return "\n".join(raw[:start] + lines + raw[stop + 1:])


def top_source(netlist, harness):
    """Text of the first file that defines minroc, in the order the deck includes them.

    signoff's netlist holds only the cells that it lists, so the top cell
    normally comes from the harness's own include.
    """
    includes = re.findall(r"(?im)^\s*\.include\s+\"?([^\s\"]+)", harness)
    for path in [Path(netlist)] + [Path(each) for each in includes]:
        text = path.read_text()
        if re.search(rf"(?im)^\s*\.subckt\s+{TOP_CELL}(\s|$)", text):
            return text
    raise BenchError(f"neither {netlist} nor the harness's includes define {TOP_CELL}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def split_currents(means):
    """Current of the vdd source and of each branch, checked to add up, in A."""
    missing = [probe for probe in CURRENT_PROBES if probe not in means]
    if missing:
        raise BenchError(f"no mean of {', '.join(missing)}")
    total = -float(means[SOURCE_PROBE])
    parts = {branch: float(means[current_probe(branch)]) for branch in branches()}
    if not all(np.isfinite(value) for value in [total] + list(parts.values())):
        raise BenchError("a supply current is not finite")
    error = abs(sum(parts.values()) - total)
    if error > max(SUM_TOLERANCE * abs(total), SUM_FLOOR):
        raise BenchError(f"blocks add up to {sum(parts.values()):.6g} A and the vdd source "
                         f"gives {total:.6g} A")
    return total, parts


def flat_means(time, vectors, stop):
    """Means over the last OFF_WINDOW and the one before, which must agree."""
    means, earlier = {}, {}
    for probe in CURRENT_PROBES:
        if probe not in vectors:
            raise BenchError(f"raw file lacks {probe}")
        means[probe] = meas.mean_between(time, vectors[probe], stop - OFF_WINDOW, stop)
        earlier[probe] = meas.mean_between(time, vectors[probe], stop - 2 * OFF_WINDOW,
                                           stop - OFF_WINDOW)
    late, early = -means[SOURCE_PROBE], -earlier[SOURCE_PROBE]
    if abs(late - early) > max(FLAT_TOLERANCE * abs(late), FLAT_FLOOR):
        raise BenchError(f"EN-low current moved from {early * 1e9:.4g} nA to {late * 1e9:.4g} nA "
                         f"between the last two microseconds")
    return means


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
class SupplyBench(Bench):
    title = "MINROC supply"

    def __init__(self, folder, header, netlist):
        super().__init__(folder, header, netlist)
        split, ports = split_top(top_source(self.netlist, self.harness))
        self.harness = split_harness(self.harness, ports) + "\n\n" + "\n".join(split) + "\n"

    def running(self, temp, vdd):
        result = self.frequency(CODE, temp, vdd, FIRST_GUESS, averaged=CURRENT_PROBES)
        total, parts = split_currents(result["means"])
        progress(f"code {CODE} at {temp:g} C, {vdd:.2f} V: {result['frequency'] / 1e6:.5f} MHz, "
                 f"{total * 1e6:.2f} uA")
        return result, total, parts

    def off(self, temp, vdd):
        """EN low from the start, with no running-state guesses, since the bias is off."""
        name = f"off_t{temp:+04.0f}_v{vdd:.2f}"
        raw = self.folder / f"{name}.raw"
        probes = " ".join(("v(clk)", "v(vdd)", "v(sense)", "v(xdut.rdy)", "v(xdut.xbias.pgate)",
                           "v(xdut.xbias.ngate)") + CURRENT_PROBES)
        lines = self.top(f"{self.title}: EN low at {temp:g} C, {vdd:g} V", temp, vdd) + [
            f".param code={CODE} t_enable=1n",
            self.harness,
            f"isense  0     sense {SENSE_CURRENT:g}",
            f"rsense  sense 0     {SENSE_OHMS:g} tc1={SENSE_TC:g}",
            ".control",
            "set num_threads=1",
            "option klu",
            "alter @ven[pwl] = [ 0 0 1 0 ]",
            f"save {probes}",
            f"tran {OFF_STEP:g} {OFF_LENGTH:g} 0 {OFF_STEP:g}",
            f"write {raw.name} {probes}",
            ".endc",
        ] + self.tail()
        self.simulate(name, lines)
        vectors = read_raw(raw)
        return measure_off(name, vectors, temp, vdd)


def measure_off(name, vectors, temp, vdd):
    time = vectors["time"]
    if time[-1] < OFF_LENGTH * 0.999:
        raise BenchError(f"{name}: run stopped at {time[-1] * 1e6:.3f} us")
    supply = float(np.median(vectors["v(vdd)"]))
    sensed = sensed_temperature(float(np.median(vectors["v(sense)"])))
    if abs(supply - vdd) > VDD_TOLERANCE:
        raise BenchError(f"{name}: supply is {supply:.4f} V, not {vdd:g} V")
    if abs(sensed - temp) > TEMP_TOLERANCE:
        raise BenchError(f"{name}: sensor reads {sensed:.2f} C, not {temp:g} C")

    # off state throughout
    highest = {node: float(np.max(vectors[f"v({node})"]))
               for node in ("clk", "xdut.rdy", "xdut.xbias.ngate")}
    raised = [f"{node} {level:.3f} V" for node, level in highest.items() if level > OFF_LEVEL]
    if raised:
        raise BenchError(f"{name}: with EN low, {', '.join(raised)} rose off ground")
    pgate = float(np.min(vectors["v(xdut.xbias.pgate)"]))
    if pgate < supply - OFF_LEVEL:
        raise BenchError(f"{name}: with EN low, pgate fell to {pgate:.3f} V, so the bias is on")

    try:
        means = flat_means(time, vectors, float(time[-1]))
    except meas.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None
    total, parts = split_currents(means)
    return {"total": total, "parts": parts}


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def main():
    if sys.argv[1:]:
        raise BenchError(f"unknown arguments {sys.argv[1:]}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = SupplyBench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    progress(f"supply bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}")

    result, total, parts = bench.running(temp, vdd)
    off = bench.off(temp, vdd)
    progress(f"EN low at {temp:g} C, {vdd:.2f} V: {off['total'] * 1e9:.3f} nA")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"idd_ua = {total * 1e6:.3f}")
    for branch, current in parts.items():
        print(f"idd_{branch}_ua = {current * 1e6:.3f}")
    print(f"freq_mhz = {result['frequency'] / 1e6:.5f}")
    print(f"idd_off_na = {off['total'] * 1e9:.4f}")
    for branch, current in off["parts"].items():
        print(f"idd_off_{branch}_na = {current * 1e9:.4f}")
    print(f"vdd_v = {result['vdd']:.4f}")
    print(f"temp_c = {result['temp']:.3f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, meas.MeasureError, OSError, KeyError, ValueError) as error:
        progress(f"supply bench failed: {error}")
        sys.exit(1)
