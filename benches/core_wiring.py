#!/usr/bin/env python3
# ============================================================================
# core_wiring.py   Wiring capacitance on the extracted core's ramp nodes
# ============================================================================
"""Sum the extracted capacitors on r1 and r2 and print them in fF."""

import os
import re
import sys
from pathlib import Path

RAMPS = ("r1", "r2")

# SPICE scale suffixes; meg is matched before m
SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


class WiringError(Exception):
    pass


def spice_value(text):
    """A SPICE number such as 5.8e-17, 58a or 0.058fF, in SI units."""
    found = NUMBER.match(text.lower())
    if not found:
        raise WiringError(f"not a number: {text}")
    value = float(found.group(1))
    for suffix, scale in SCALES:
        if found.group(2).startswith(suffix):
            return value * scale
    return value


def logical_lines(path):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_capacitors(path):
    """(node, node, farads) of every capacitor element in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist at {path}")
    capacitors = []
    for line in logical_lines(path):
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise WiringError(f"capacitor without a value: {line}")
        capacitors.append((fields[1].lower(), fields[2].lower(), spice_value(fields[3])))
    return capacitors


def on_net(node, net):
    # an RC extraction names a net's other pieces NET__n
    return node == net or node.startswith(net + "__")


def wiring_ff(capacitors, net):
    """Every capacitor that touches net, to ground and to other nets, in fF."""
    total = 0.0
    count = 0
    for node_a, node_b, farads in capacitors:
        if on_net(node_a, net) or on_net(node_b, net):
            total += farads
            count += 1
    if count == 0:
        raise WiringError(f"no capacitor on {net}")
    return total * 1e15


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise WiringError("SIGNOFF_NETLIST is not set")
    capacitors = read_capacitors(netlist)
    first, second = (wiring_ff(capacitors, net) for net in RAMPS)
    print(f"r1_wiring_ff = {first:.3f}")
    print(f"r2_wiring_ff = {second:.3f}")
    print(f"ramp_wiring_ff = {max(first, second):.3f}")
    print(f"ramp_wiring_skew_ff = {abs(first - second):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WiringError, OSError, UnicodeDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
