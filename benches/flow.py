#!/usr/bin/env python3
# ============================================================================
# flow.py   Counter through the OpenROAD flow, slack and violations
# ============================================================================
"""Run flow/run.sh and print the routed counter's slack and violations."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURES = ("setup_slack_ns", "hold_slack_ns", "violations", "unclocked_registers",
           "slow_setup_slack_ns", "slow_hold_slack_ns", "fast_setup_slack_ns", "fast_hold_slack_ns")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], capture_output=True, text=True)
    if run.returncode != 0:
        print(run.stdout[-4000:], run.stderr[-4000:], sep="\n", file=sys.stderr)
        print(f"error: flow/run.sh exited with {run.returncode}", file=sys.stderr)
        return 1

    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in figures:
                print(f"error: {match.group(1)} printed twice", file=sys.stderr)
                return 1
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        print(f"error: the flow printed no {', '.join(missing)}", file=sys.stderr)
        return 1

    for name in FIGURES[3:]:
        print(f"{name} = {figures[name]:g}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"violations = {int(figures['violations'])}")

    # Every register must be timed
    if figures["unclocked_registers"] != 0:
        print("error: some registers are not clocked", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
