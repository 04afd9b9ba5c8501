#!/usr/bin/env python3
# ============================================================================
# counter.py   Counter bench and reset test in Icarus
# ============================================================================
"""Run the counter bench on the oscillator model and the reset test, print figures."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL = ROOT / "rtl" / "minroc_counter.sv"
MODEL = ROOT / "model" / "minroc_model.sv"
BENCH = ROOT / "tests" / "counter" / "tb_counter.sv"
RESET_BENCH = ROOT / "tests" / "counter" / "tb_counter_reset.sv"

# the bench makes 103 checks, so fewer means that part of it did not run
MIN_CHECKS = 103

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


class BenchError(Exception):
    pass


def simulate(name, sources, folder):
    """Compile and run one bench, return its log and its 'name = value' lines."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source.relative_to(ROOT)}")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"

    # The bench comes first so that its timescale covers files without one
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compile_run.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(compile_run.stderr + run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit {run.returncode}), see {log}")

    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{name} printed {match.group(1)} twice")
            figures[match.group(1)] = float(match.group(2))
    return run.stdout, figures


def require(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{bench} did not print {', '.join(missing)}")


def main():
    """Exit 1 when a bench cannot run or finish; failed checks are figures."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="minroc_counter_"))
    folder.mkdir(parents=True, exist_ok=True)

    # Counter bench on the model
    log, figures = simulate("tb_counter", [BENCH, RTL, MODEL], folder)
    if "counter bench finished" not in log:
        raise BenchError("counter bench did not finish")
    require(figures, ("checks", "failures", "count_error"), "counter bench")
    for line in log.splitlines():
        if line.startswith(("trim ", "FAIL")):
            print(line)
    if figures["checks"] < MIN_CHECKS:
        raise BenchError(f"counter bench made {figures['checks']:.0f} checks, expected {MIN_CHECKS}")

    # Reset test
    reset_log, reset = simulate("tb_counter_reset", [RESET_BENCH, RTL], folder)
    if "reset bench finished" not in reset_log:
        raise BenchError("reset bench did not finish")
    require(reset, ("reset_unknowns", "reset_failures"), "reset bench")
    for line in reset_log.splitlines():
        if line.startswith(("unknown", "FAIL")):
            print(line)

    failures = int(figures["failures"] + reset["reset_failures"])
    print(f"checks = {int(figures['checks'])}")
    print(f"failures = {failures}")
    print(f"count_error = {figures['count_error']:.4f}")
    print(f"reset_unknowns = {int(reset['reset_unknowns'])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
