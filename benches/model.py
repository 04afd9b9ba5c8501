#!/usr/bin/env python3
# ============================================================================
# model.py   Model parameters from block runs, checked against transistors
# ============================================================================
"""Measure the model's parameters on the blocks, run the model and one transistor transient."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from minroc import meas  # noqa: E402
from scripts.gen_trim import NOMINAL_CODE, RATIO as STRING_RATIO  # noqa: E402
from trim import Bench, BenchError, ShortRun, progress, read_raw  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "minroc_model.sv"

# ----------------------------------------------------------------------------
# Block-run settings
# ----------------------------------------------------------------------------
CODE = NOMINAL_CODE
SETTLE_TIME = 4e-6         # s, bias and reference loop from enable
CORE_SETTLE = 1e-6         # s, bias and core alone
SETTLE_DRIFT = 1e-4        # first level's current, second half of its hold against the first
HOLD_TIME = 1e-6           # s, each held ramp level
# Held ramp levels at the middles of five equal parts of the charging swing
# (about 0.12 to 0.60 V), so their mean is the current averaged over a ramp.
HOLD_LEVELS = (0.168, 0.264, 0.360, 0.456, 0.552)
DRIVE_PEAK = 0.68          # V, driven ramp top, over V_TH so the comparator trips
DRIVE_RESISTANCE = 1e3     # ohm
DRIVE_HOLD = 40e-9         # s, after the driven ramp
RAMP_CAP_GUESS = 1.25e-12  # F, sets the driven slope near the real one
LOGIC_EDGE = 0.2e-9        # s, comparator output edge into the logic
TRANSFER_CYCLES = 7        # ramp 2 charges in the cycled runs
TRANSFER_SKIP = 2          # first of them left out, while V_TH settles
# The join dummies start each ramp lower, which puts the resting time 4 to 6 %
# past the first guess.
TRANSFER_SCALES = (1.02, 1.06)  # ramp 2 times of the two cycled runs, against a first guess
RAMP1_SHARE = 0.8          # ramp 1 time against ramp 2's, so that ramp 1 without Cs1 ends near 0.6 V

# ----------------------------------------------------------------------------
# Model and transient settings
# ----------------------------------------------------------------------------
MODEL_PERIODS = 200        # the model settles in about 20 half periods
READY_GUESS = 0.1e-6       # s, ready time after the .ic start-up shortcut
MODEL_TIMEOUT = 120        # s

PARAMETER_ORDER = ("current", "current_code", "trim_ratio", "ramp_cap", "sample_cap",
                   "integrator_cap", "reference", "offset", "hold_offset", "injected_charge",
                   "comparator_delay", "steering_delay")


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def supplies():
    return [
        f'.include "{ROOT / "cells" / "minroc_iref.spice"}"',
        "vdd     vdd   0     {vdd}",
        "vlow    lows  0     0",
        "vhigh   highs 0     {vdd}",
        "vrefs   vrefs 0     0.6",
        "rref    vrefs vref  10k",
        "ren     highs en    1k",
    ]


def reference_branch(code):
    pins = [f"rt{bit}     {'highs' if code >> bit & 1 else 'lows '} t{bit}    1k" for bit in range(7)]
    return pins + [
        "xbias   en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas bot vdd 0 minroc_bias",
        "xiref   vref sense force bot iout ib_ref ib_cas en rdy vdd 0 minroc_iref",
        "xtrim   force sense bot t0 t1 t2 t3 t4 t5 t6 vdd 0 minroc_trim",
        "xrunning_bias   xbias.ngate xbias.pgate xbias.cascode xbias.nbias xbias.start xbias.p1d xbias.pcas running_bias",
        "xrunning_branch xiref.vg xiref.cf xiref.g1 xiref.d0 sense force bot running_branch",
        "xrunning_detail xbias.drain1 xbias.drain2 xbias.drain_ip xbias.rtop xbias.ramp xbias.late_b "
        "xbias.ready xbias.ready_b ib_cas xiref.pre xiref.s0 xiref.s1 xiref.d1 xiref.casg xiref.rail "
        "xiref.xamp.tail xiref.xamp.n1 xiref.xamp.nd xiref.xamp.nz running_detail",
    ]


def bias_alone():
    """Bias cell with its reference-branch outputs into diodes and node bot held."""
    return [
        "xbias   en rdy ib_ref ib_int ib_c1 ib_c2 ib_cas bot vdd 0 minroc_bias",
        "vbot    bot   0     0.38",
        "xrunning_bias   xbias.ngate xbias.pgate xbias.cascode xbias.nbias xbias.start xbias.p1d xbias.pcas running_bias",
        "xlref   ib_ref ib_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlcas   ib_cas ib_cas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]


def switch_pins(levels):
    return [f"r{name:<7}{'highs' if high else 'lows '} {name:<6} 1k" for name, high in levels.items()]


def core_in_reset(cs1_on_ramp):
    """Core with its integrator reset, so V_TH sits at V_REF plus the op-amp offset.

    Cs2 is held off both its ramp and the summing node, and each comparator
    output carries the latch input that it drives.
    """
    pins = switch_pins({"s1sum": False, "s2sum": False, "s1ramp": cs1_on_ramp, "s2ramp": False,
                        "s1bot": True, "s2bot": True, "rst": True})
    return pins + [
        "xcore   r1 r2 vref s1sum s2sum s1ramp s2ramp s1bot s2bot rst ib_int ib_c1 ib_c2",
        "+       c1 c2 vdd 0 minroc_core",
        "xl1n    l1 c1 0 0     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        "xl1p    l1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94",
        "xl2n    l2 c2 0 0     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        "xl2p    l2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62",
        *wire_loads("c1", "c2"),
    ]


def top_wire_loads():
    """Estimated wire capacitance of the top cell's nets, as cells/minroc.spice gives it."""
    text = (ROOT / "cells" / "minroc.spice").read_text()
    loads = dict(re.findall(r"(?im)^cw_\w+\s+(\S+)\s+vss\s+(\S+)\s*$", text))
    if not loads:
        raise BenchError("the top cell gives no wire loads")
    return loads


def wire_loads(*nodes, **renamed):
    """The top cell's estimated loads on `nodes`, and on bench nodes standing in for top nets.

    Nets that enter the core have none, because the core's extraction holds
    their wiring.
    """
    loads = top_wire_loads()
    pairs = [(node, node) for node in nodes] + list(renamed.items())
    return [f"cw{node:<6}{node:<6}0     {loads[net]}" for node, net in pairs if net in loads]


def integrator_cap_geometry(netlist):
    """W and L of Cint, read from minroc_core in the netlist under test."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+minroc_core\b(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{netlist} holds no minroc_core")
    # found by its plates, since the extracted core renames every device
    lines = re.findall(r"(?im)^x\S*\s+sum\s+vth\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", body.group(1))
    if len(lines) != 1:
        raise BenchError(f"minroc_core has {len(lines)} MIM capacitors from sum to vth, not one")
    sizes = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", lines[0]))
    if "w" not in sizes or "l" not in sizes:
        raise BenchError(f"Cint lacks w or l: {lines[0]}")
    return float(sizes["w"]), float(sizes["l"])


def figure(vectors, name):
    if name not in vectors:
        raise BenchError(f"raw file lacks {name}")
    return vectors[name]


def value_at(vectors, name, when):
    time = vectors["time"]
    if when > time[-1] + 1e-12:
        raise BenchError(f"run ended at {time[-1] * 1e6:.3f} us, before {when * 1e6:.3f} us")
    return float(np.interp(when, time, figure(vectors, name)))


def mean_value(vectors, name, start, stop):
    time = vectors["time"]
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, figure(vectors, name))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def moved_charge(vectors, source, start, stop):
    """Charge that the source pushed into its node between start and stop."""
    time = vectors["time"]
    current = -figure(vectors, source)
    inside = (time >= start) & (time <= stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
class ModelBench(Bench):
    def __init__(self, folder, header, netlist, temp, vdd):
        super().__init__(folder, header, netlist)
        self.temp = temp
        self.vdd = vdd

    def deck(self, title, body, control):
        return (self.top(title, self.temp, self.vdd) + supplies() + [self.nodesets] + body
                + [".control", "set num_threads=1", "option klu", *control, ".endc"] + self.tail())

    def charging_current(self):
        """Current into ramp 1 held at each level, with Cs1 riding on it."""
        steps = [f"0 {HOLD_LEVELS[0]}"]
        ends = []
        for index, level in enumerate(HOLD_LEVELS):
            end = SETTLE_TIME + index * HOLD_TIME
            if index:
                begin = end - HOLD_TIME
                steps.append(f"{begin + 1e-9:.6g} {level}")
            steps.append(f"{end:.6g} {level}")
            ends.append(end)
        body = reference_branch(CODE) + [
            "xramp   iout r1 r2 st1 st2 dis1 dis2 j1 j2 vdd 0 minroc_ramp",
            *switch_pins({"st1": True, "st2": False, "dis1": False, "dis2": True,
                          "j1": True, "j2": True}),
            f"vhold   r1    0     pwl({' '.join(steps)})",
            *core_in_reset(cs1_on_ramp=True),
        ]
        name = "block_current"
        probes = "i(vhold) v(vref) v(xcore.vth) v(vdd)"
        self.simulate(name, self.deck(
            f"MINROC model: charging current at code {CODE}", body,
            [f"save {probes}", f"tran 10n {ends[-1]:.6g}", f"write {name}.raw {probes}"]))
        vectors = read_raw(self.folder / f"{name}.raw")

        # Each level's current is a mean over the second half of its hold,
        # because the held node's current rings from step to step.
        currents = np.array([mean_value(vectors, "i(vhold)", end - HOLD_TIME / 2, end - 20e-9)
                             for end in ends])
        before = mean_value(vectors, "i(vhold)", ends[0] - HOLD_TIME, ends[0] - HOLD_TIME / 2)
        if abs(currents[0] / before - 1) > SETTLE_DRIFT:
            raise BenchError(f"{name}: current still moving {currents[0] / before - 1:.2e} "
                             f"at {ends[0] * 1e6:g} us")
        if np.any(currents <= 0):
            raise BenchError(f"{name}: no charging current ({currents})")
        end = ends[-1]
        reference = value_at(vectors, "v(vref)", end)
        return {"current": float(currents.mean()),
                "current_spread": float(currents.max() / currents.min() - 1),
                "reference": reference,
                "offset": value_at(vectors, "v(xcore.vth)", end) - reference}

    def ramp_capacitance(self, current):
        """Charge that drives both ramps from 0 to DRIVE_PEAK, ramp 1 with Cs1 and ramp 2 without.

        The steering switches are off, because the source node swings by the
        same amount every half period and its charge comes back. The
        comparator delay and Cint are read from the same run.
        """
        rise = RAMP_CAP_GUESS * DRIVE_PEAK / current
        start = CORE_SETTLE
        top = start + rise
        stop = float(f"{top + DRIVE_HOLD:.6g}")
        drive = f"pwl(0 0 {start:.6g} 0 {top:.6g} {DRIVE_PEAK} {stop:.6g} {DRIVE_PEAK})"
        width, length = integrator_cap_geometry(self.netlist)
        body = bias_alone() + [
            "xramp   iout r1 r2 st1 st2 dis1 dis2 j1 j2 vdd 0 minroc_ramp",
            *wire_loads("r1", "r2"),
            *switch_pins({"st1": False, "st2": False, "dis1": False, "dis2": False,
                          "j1": True, "j2": True}),
            f"vd1     d1    0     {drive}",
            f"rd1     d1    r1    {DRIVE_RESISTANCE:g}",
            f"vd2     d2    0     {drive}",
            f"rd2     d2    r2    {DRIVE_RESISTANCE:g}",
            *core_in_reset(cs1_on_ramp=True),
            "* Cint of the core, alone",
            f"vd3     d3    0     {drive}",
            f"rd3     d3    k3    {DRIVE_RESISTANCE:g}",
            f"xcint   k3    0     sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}",
        ]
        name = "block_ramp"
        probes = "i(vd1) i(vd2) i(vd3) v(r1) v(r2) v(k3) v(c1) v(xcore.vth) v(vdd)"
        self.simulate(name, self.deck(
            "MINROC model: ramp capacitance and comparator delay", body,
            [f"save {probes}", f"tran 0.05n {stop:.6g} {start - 20e-9:.6g} 0.5n",
             f"write {name}.raw {probes}"]))
        vectors = read_raw(self.folder / f"{name}.raw")
        first = vectors["time"][0]

        def capacitance(source, node):
            swing = value_at(vectors, node, stop) - value_at(vectors, node, first)
            if swing < 0.9 * DRIVE_PEAK:
                raise BenchError(f"{name}: {node} moved only {swing:.3f} V")
            return moved_charge(vectors, source, first, stop) / swing

        with_sample = capacitance("i(vd1)", "v(r1)")
        without_sample = capacitance("i(vd2)", "v(r2)")
        integrator = capacitance("i(vd3)", "v(k3)")

        time = vectors["time"]
        try:
            crossing = meas.crossings(time, vectors["v(r1)"] - vectors["v(xcore.vth)"], 0.0, +1)
            output = meas.crossings(time, vectors["v(c1)"], self.vdd / 2, +1)
        except meas.MeasureError as error:
            raise BenchError(f"{name}: {error}") from None
        if crossing.size != 1 or output.size != 1 or output[0] < crossing[0]:
            raise BenchError(f"{name}: comparator 1 gave {crossing.size} crossings and "
                             f"{output.size} output edges")
        return {"ramp_cap": with_sample,
                "sample_cap": with_sample - without_sample,
                "integrator_cap": integrator,
                "comparator_delay": float(output[0] - crossing[0])}

    def logic_delays(self):
        """Comparator output rising to steering, bottom-plate opening and discharge, both sides."""
        edge = LOGIC_EDGE
        c2_rise, c1_rise, c2_again = 30e-9, 130e-9, 230e-9
        length = 60e-9

        def pulse(at):
            return f"{at:.6g} 0 {at + edge:.6g} {{vdd}} {at + length:.6g} {{vdd}} {at + length + edge:.6g} 0"

        body = [
            "rrdy    highs rdy   1k",
            f"vc1s    c1s   0     pwl(0 0 {pulse(c1_rise)})",
            f"vc2s    c2s   0     pwl(0 0 {pulse(c2_rise)} {pulse(c2_again)})",
            "rc1     c1s   c1    100",
            "rc2     c2s   c2    100",
            "xlogic  en rdy c1 c2 clk bias_en st1 st2 dis1 dis2 s1sum s2sum s1ramp s2ramp",
            "+       s1bot s2bot rst vdd 0 minroc_logic",
            "* ramps as the steering and discharge switches' load",
            "vsrc    src   0     0.9",
            "rsrc    src   iin   100k",
            "xramp   iin r1 r2 st1 st2 dis1 dis2 s1ramp s2ramp vdd 0 minroc_ramp",
            "cclk    clk   0     100f",
            *(f"c{node:<7}{node:<6} 0     10f" for node in
              ("s1sum", "s2sum", "s1ramp", "s2ramp", "s1bot", "s2bot", "rst")),
        ]
        name = "block_logic"
        probes = "v(c1) v(c2) v(st1) v(st2) v(s1bot) v(s2bot) v(dis1) v(dis2) v(vdd)"
        self.simulate(name, self.deck(
            "MINROC model: comparator output to switch phases", body,
            [f"save {probes}", f"tran 0.02n {c2_again + 2 * length:.6g}",
             f"write {name}.raw {probes}"]))
        vectors = read_raw(self.folder / f"{name}.raw")
        time = vectors["time"]
        half = self.vdd / 2

        def delay(start, end, direction, after):
            try:
                rise = meas.crossings(time, vectors[start], half, +1)
                edge = meas.crossings(time, vectors[end], half, direction)
            except meas.MeasureError as error:
                raise BenchError(f"{name}: {error}") from None
            rise = rise[rise >= after]
            edge = edge[edge >= after]
            if rise.size == 0 or edge.size == 0:
                raise BenchError(f"{name}: {end} did not switch after {start} rose")
            return float(edge[0] - rise[0])

        delays = {}
        for what, side_1, side_2, direction in (("steer", "v(st1)", "v(st2)", -1),
                                                 ("bottom", "v(s1bot)", "v(s2bot)", -1),
                                                 ("discharge", "v(dis1)", "v(dis2)", +1)):
            delays[what] = (delay("v(c1)", side_1, direction, c1_rise),
                            delay("v(c2)", side_2, direction, c2_again))
        return delays

    def transfer(self, parameters, delays, half):
        """Ramp 2 and Cs2 cycled by the logic on the reference branch's current.

        The latch inputs get pulses instead of the comparator outputs, so the
        loop is open there and ramp 2 charges for a set time. Cs2 alone feeds
        the integrator, and its step per cycle shows how far that time lies
        from the one at which the integrator rests. Ramp 1 charges and
        discharges as usual, with Cs1 held off it. The first ramp 2 runs
        long, so that V_TH starts near its working level, where the
        comparator's input capacitance changes on the ramp as in the
        oscillator.
        """
        steer = float(np.mean(delays["steer"]))
        bottom = max(delays["bottom"])
        discharge = min(delays["discharge"])
        if not steer < bottom < discharge:
            raise BenchError(f"logic phases out of order: steering {steer * 1e9:.2f} ns, "
                             f"bottom plate {bottom * 1e9:.2f} ns, discharge {discharge * 1e9:.2f} ns")
        slope = parameters["current"] / parameters["ramp_cap"]
        sum_level = parameters["reference"] + parameters["offset"]
        threshold = sum_level - slope * (parameters["comparator_delay"] + steer)
        gain = parameters["sample_cap"] / parameters["integrator_cap"]
        longer = (sum_level - threshold) / (gain * slope)

        # ready starts ramp 1, c1 ends it and c2 ends ramp 2
        ready = CORE_SETTLE
        ramp1 = RAMP1_SHARE * half
        c1_edges, c2_edges = [], []
        at = ready
        for cycle in range(TRANSFER_CYCLES):
            at += ramp1
            c1_edges.append(at)
            at += half + (longer if cycle == 0 else 0.0)
            c2_edges.append(at)
        edge = LOGIC_EDGE
        width = discharge + 3e-9

        def pulses(times):
            return " ".join(f"{when:.6g} 0 {when + edge:.6g} {{vdd}} {when + width:.6g} {{vdd}} "
                            f"{when + width + edge:.6g} 0" for when in times)

        body = reference_branch(CODE) + [
            f"vrdy    rdys  0     pwl(0 0 {ready:.6g} 0 {ready + edge:.6g} {{vdd}})",
            "rrdy    rdys  rdy   1k",
            f"vc1s    c1s   0     pwl(0 0 {pulses(c1_edges)})",
            f"vc2s    c2s   0     pwl(0 0 {pulses(c2_edges)})",
            "rc1     c1s   c1    100",
            "rc2     c2s   c2    100",
            "xlogic  en rdy c1 c2 clk bias_en st1 st2 dis1 dis2 l1sum s2sum l1ramp s2ramp",
            "+       l1bot s2bot rst vdd 0 minroc_logic",
            "cclk    clk   0     100f",
            "* side 1 phases into loads like the core's switches, Cs1 held off",
            "cl1sum  l1sum 0     2f",
            "cl1ramp l1ramp 0    10f",
            "cl1bot  l1bot 0     3f",
            *switch_pins({"s1sum": False, "s1ramp": False, "s1bot": True}),
            "xramp   iramp r1 r2 st1 st2 dis1 dis2 s1ramp s2ramp vdd 0 minroc_ramp",
            "vmeter  iout  iramp 0",
            *wire_loads("iramp", "r1", "r2"),
            "* comparator outputs into latch-input loads, not into the logic",
            "xcore   r1 r2 vref s1sum s2sum s1ramp s2ramp s1bot s2bot rst ib_int ib_c1 ib_c2",
            "+       k1 k2 vdd 0 minroc_core",
            "xl1n    l1 k1 0 0     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
            "xl1p    l1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94",
            "xl2n    l2 k2 0 0     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
            "xl2p    l2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62",
            *wire_loads(k1="c1", k2="c2"),
        ]
        name = f"block_transfer_{half * 1e12:.0f}ps"
        probes = "v(r2) v(st1) v(st2) v(xcore.vth) v(xcore.sum) i(vmeter) v(vdd)"
        stop = c1_edges[-1] + 2e-9
        self.simulate(name, self.deck(
            f"MINROC model: ramp 2 cycled by the logic for {half * 1e9:.3f} ns", body,
            [f"save {probes}", f"tran 0.1n {stop:.6g} 0 0.5n", f"write {name}.raw {probes}"]))
        vectors = read_raw(self.folder / f"{name}.raw")
        time = vectors["time"]
        half_vdd = self.vdd / 2
        try:
            st1_off = meas.crossings(time, vectors["v(st1)"], half_vdd, -1)
            st2_off = meas.crossings(time, vectors["v(st2)"], half_vdd, -1)
        except meas.MeasureError as error:
            raise BenchError(f"{name}: {error}") from None

        windows, peaks, steps, currents = [], [], [], []
        for cycle in range(TRANSFER_SKIP, TRANSFER_CYCLES - 1):
            begin, end = c1_edges[cycle], c2_edges[cycle]
            after_begin = st1_off[(st1_off > begin) & (st1_off < end)]
            after_end = st2_off[(st2_off > end) & (st2_off < c1_edges[cycle + 1])]
            if after_begin.size != 1 or after_end.size != 1:
                raise BenchError(f"{name}: steering did not switch once in cycle {cycle}")
            # the charge of ramp 2 flows from ramp 1's steering off to its own
            windows.append(float(after_end[0] - after_begin[0]))
            currents.append(mean_value(vectors, "i(vmeter)", after_begin[0], after_end[0]))
            peaks.append(value_at(vectors, "v(r2)", end + bottom - 0.2e-9))
            steps.append(value_at(vectors, "v(xcore.vth)", c1_edges[cycle + 1] - 1e-9)
                         - value_at(vectors, "v(xcore.vth)", begin - 1e-9))
        return {"window": float(np.mean(windows)), "peak": float(np.mean(peaks)),
                "step": float(np.mean(steps)), "current": float(np.mean(currents)),
                "threshold": value_at(vectors, "v(xcore.vth)", c1_edges[-1] - 1e-9)}


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def write_parameters(path, parameters, note):
    lines = [f"# {note}"]
    for name in PARAMETER_ORDER:
        value = parameters[name]
        text = f"{value:d}" if isinstance(value, int) else f"{value:.6e}"
        lines.append(f"{name:<17}= {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def model_frequency(folder, parameters_path, code=CODE, periods=MODEL_PERIODS):
    """Compile the model with a small testbench and return its settled frequency in Hz."""
    folder = Path(folder)
    testbench = folder / "model_bench.sv"
    testbench.write_text("\n".join([
        "`timescale 1ns/1fs",
        "module model_bench;",
        "    reg        en = 1'b0;",
        f"    reg  [6:0] trim = 7'd{code};",
        "    wire       clk;",
        "    integer    edges = 0;",
        "",
        "    minroc_model dut (.en(en), .trim(trim), .clk(clk));",
        "",
        "    initial #10 en = 1'b1;",
        "",
        "    always @(posedge clk) begin",
        "        edges = edges + 1;",
        f"        if (edges == {periods}) begin",
        '            $display("freq_hz = %.9e", dut.freq_hz);',
        '            $display("threshold_v = %.6f", dut.threshold);',
        "            $finish;",
        "        end",
        "    end",
        "",
        f"    initial #{periods * 1000 * 10} begin",
        '        $display("error: the model gave no clock");',
        "        $fatal(1);",
        "    end",
        "endmodule",
        ""]))
    program = folder / "model_bench.vvp"
    steps = [["iverilog", "-g2012", "-o", str(program), str(MODEL_SOURCE), str(testbench)],
             ["vvp", "-n", str(program), f"+minroc_params={parameters_path}"]]
    output = ""
    for command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                  timeout=MODEL_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran over {MODEL_TIMEOUT} s") from None
        output = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"(?im)^(.*error|fatal)", output):
            raise BenchError(f"{command[0]} failed: {output.strip()}")
    found = re.search(r"(?m)^freq_hz = (\S+)$", output)
    if not found:
        raise BenchError(f"the model printed no frequency: {output.strip()}")
    frequency = float(found.group(1))
    if not frequency > 0:
        raise BenchError(f"the model frequency is {frequency}")
    return frequency


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = ModelBench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temp, vdd)
    progress(f"model bench at corner {corner}")

    parameters = {"current_code": CODE, "trim_ratio": STRING_RATIO}
    parameters.update(bench.charging_current())
    progress(f"charging current {parameters['current'] * 1e6:.4f} uA")
    parameters.update(bench.ramp_capacitance(parameters["current"]))
    progress(f"ramp capacitance {parameters['ramp_cap'] * 1e12:.4f} pF")
    delays = bench.logic_delays()
    parameters["steering_delay"] = float(np.mean(delays["steer"]))

    # charge window and peak at which the integrator rests
    sum_level = parameters["reference"] + parameters["offset"]
    guess = (parameters["ramp_cap"] - parameters["sample_cap"]) * sum_level / parameters["current"]
    short, long = (bench.transfer(parameters, delays, guess * scale) for scale in TRANSFER_SCALES)
    if not long["step"] < short["step"]:
        raise BenchError(f"the integrator step does not fall as the ramp time grows "
                         f"({short['step'] * 1e3:.3f} mV, {long['step'] * 1e3:.3f} mV)")
    share = short["step"] / (short["step"] - long["step"])
    if not -1.0 < share < 2.0:
        raise BenchError(f"the resting ramp time lies far outside the cycled runs (share {share:.2f})")
    window = short["window"] + share * (long["window"] - short["window"])
    peak = short["peak"] + share * (long["peak"] - short["peak"])
    parameters["hold_offset"] = peak - sum_level
    # The current that the cycled runs deliver is a little under the held
    # one, so the charge is taken from their own current.
    parameters["cycled_current"] = 0.5 * (short["current"] + long["current"])
    charge = parameters["cycled_current"] * window
    parameters["injected_charge"] = (parameters["ramp_cap"] * peak
                                     - parameters["sample_cap"] * sum_level - charge)
    parameters["cycled_threshold"] = 0.5 * (short["threshold"] + long["threshold"])
    progress(f"resting peak {peak:.5f} V, {charge * 1e15:.3f} fC a half period")

    path = folder / "minroc_model.params"
    write_parameters(path, parameters, f"minroc_model parameters from block runs at {corner} "
                                       f"({temp:g} C, {vdd:g} V)")
    # the whole file, so that the model can be run at this corner without the bench
    progress(f"{path.name} at {corner}:")
    for line in path.read_text().splitlines():
        progress(f"    {line}")
    model = model_frequency(folder, path)
    progress(f"model at code {CODE}: {model / 1e6:.5f} MHz")

    # the model's frequency sizes the transient
    forecast = {"frequency": model, "ready": READY_GUESS}
    try:
        transistors = bench.frequency(CODE, temp, vdd, forecast)
    except ShortRun as error:
        raise BenchError(str(error)) from None
    error = abs(model / transistors["frequency"] - 1) * 100

    print(f"freq_error_pct = {error:.4f}")
    print(f"f_model_mhz = {model / 1e6:.5f}")
    print(f"f_transistor_mhz = {transistors['frequency'] / 1e6:.5f}")
    print(f"current_ua = {parameters['current'] * 1e6:.5f}")
    print(f"current_spread_pct = {parameters['current_spread'] * 100:.4f}")
    print(f"ramp_cap_pf = {parameters['ramp_cap'] * 1e12:.5f}")
    print(f"sample_cap_pf = {parameters['sample_cap'] * 1e12:.5f}")
    print(f"integrator_cap_pf = {parameters['integrator_cap'] * 1e12:.5f}")
    print(f"reference_v = {parameters['reference']:.5f}")
    print(f"offset_mv = {parameters['offset'] * 1e3:.4f}")
    print(f"hold_offset_mv = {parameters['hold_offset'] * 1e3:.4f}")
    print(f"injected_charge_fc = {parameters['injected_charge'] * 1e15:.4f}")
    print(f"cycled_current_ua = {parameters['cycled_current'] * 1e6:.5f}")
    print(f"half_charge_fc = {charge * 1e15:.4f}")
    print(f"cycled_threshold_v = {parameters['cycled_threshold']:.5f}")
    print(f"comparator_delay_ns = {parameters['comparator_delay'] * 1e9:.4f}")
    print(f"steering_delay_ns = {parameters['steering_delay'] * 1e9:.4f}")
    print(f"vdd_v = {transistors['vdd']:.4f}")
    print(f"temp_c = {transistors['temp']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, KeyError, ValueError) as error:
        progress(f"model bench failed: {error}")
        sys.exit(1)
