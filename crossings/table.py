#!/usr/bin/env python3
# ============================================================================
# table.py   Figures and row verdicts of the crossing runs
# ============================================================================
"""Print every crossing run's figures and signoff's row lines, and fail if any run failed."""

import argparse
import re
import sys
import textwrap
from pathlib import Path

FIGURE = re.compile(r"^[A-Za-z_]\w*=\S+$")
WIDTH = 110
INDENT = 36


def finished(folder, name):
    """Exit status and output of a logged command, or None for one that did not finish."""
    try:
        status = int((folder / "logs" / f"{name}.rc").read_text())
        return status, (folder / "logs" / f"{name}.log").read_text(errors="replace")
    except (OSError, ValueError):
        return None, ""


def read_run(folder, corner, bench):
    """Figures, row lines and failures of one signoff sim run."""
    status, text = finished(folder, f"{corner}.{bench}")
    if status is None:
        return [], [], ["the run did not finish"]

    failures = [] if status == 0 else [f"signoff sim exited with {status}"]
    figures, rows = [], []
    # a row with temperatures or supplies of its own prints one line for each
    lead = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: \w+=\S+)*): (.*)$")
    for line in text.splitlines():
        found = lead.match(line)
        if line.startswith("row "):
            rows.append(line[4:])
        elif found:
            condition, printed = found.groups()
            items = printed.split(", ")
            if all(FIGURE.match(item) for item in items):
                prefix = condition.strip().replace(" ", ",") + ":" if condition else ""
                figures += [prefix + item for item in items]
            else:
                failures.append(printed)
    if not figures:
        failures.append("no figure printed")
    failures += [f"{item} did not measure" for item in figures if item.endswith("=none")]
    return figures, rows, failures


def lines_for(corner, bench, figures, rows, failures):
    head = f"{corner:<18}{bench:<12}{'FAIL' if failures else 'ok':<6}"
    body = textwrap.wrap("  ".join(figures), WIDTH - INDENT) if figures else []
    body += [f"row {row}" for row in rows] + [f"failed: {failure}" for failure in failures]
    out = []
    for index, text in enumerate(body or [""]):
        out.append((head if index == 0 else " " * INDENT) + text)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("runs", nargs="+", help="CORNER/BENCH")
    parser.add_argument("--core", choices=["drawn", "schematic"], default="drawn")
    args = parser.parse_args()

    print(f"{'Corner':<18}{'Bench':<12}{'State':<6}Figures and rows")
    print("-" * WIDTH)
    failed = 0
    lvs_failed = False
    for run in args.runs:
        corner, bench = run.split("/")
        figures, rows, failures = read_run(args.folder, corner, bench)
        failed += bool(failures)
        print("\n".join(lines_for(corner, bench, figures, rows, failures)))

    # netlist of the core
    print("-" * WIDTH)
    if args.core == "schematic":
        print("core_loop ran on the core's schematic, as CORE=schematic asks")
    else:
        status, text = finished(args.folder, "core.lvs")
        if status == 0:
            print("core_loop ran on the extracted core, which matches its schematic")
        else:
            lvs_failed = True
            print("FAIL  core_loop ran on the core's schematic, because the drawn core does not match it")
            print(textwrap.fill(text.strip() or "signoff extract did not finish", WIDTH,
                                initial_indent=" " * 6, subsequent_indent=" " * 6))
    print("-" * WIDTH)
    print(f"{len(args.runs)} runs, {failed} failed" + (", and the drawn core failed LVS" if lvs_failed else ""))
    return 1 if failed or lvs_failed else 0


if __name__ == "__main__":
    sys.exit(main())
