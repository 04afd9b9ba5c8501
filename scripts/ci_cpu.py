#!/usr/bin/env python3
# ============================================================================
# ci_cpu.py   CPU time of each bench during a run
# ============================================================================
"""Sample /proc while a command runs and add up CPU time by run folder.

Every process whose working folder lies under build/signoff/ is charged to
its configuration, bench and corner, the rest to the command's own line.
A process is read once a second, so one that lives under a second can be
missed. The table is printed when the command ends.
"""

import argparse
import collections
import os
import subprocess
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def cpu_seconds(pid):
    with open(f"/proc/{pid}/stat") as stat:
        fields = stat.read().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / TICKS


def bench_of(folder, root):
    try:
        parts = Path(folder).relative_to(root / "build" / "signoff").parts
    except ValueError:
        return "other"
    # CONFIG/spec/BENCH/CORNER/... or CONFIG/CHECK/...
    if len(parts) >= 4 and parts[1] == "spec":
        return "/".join((parts[0], parts[2], parts[3]))
    return "/".join(parts[:2])


def sample(seen, root, own):
    for entry in os.listdir("/proc"):
        if not entry.isdigit() or int(entry) == own:
            continue
        try:
            folder = os.readlink(f"/proc/{entry}/cwd")
            used = cpu_seconds(entry)
            started = os.stat(f"/proc/{entry}").st_ctime
        except OSError:
            continue
        key = (int(entry), started)
        if key in seen or folder.startswith(str(root)):
            seen[key] = (bench_of(folder, root), max(used, seen.get(key, ("", 0.0))[1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project folder")
    parser.add_argument("--every", type=float, default=1.0, help="seconds between samples")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")

    root = Path(args.root).resolve()
    seen = {}
    begin = time.time()
    child = subprocess.Popen(command, cwd=root)
    while child.poll() is None:
        sample(seen, root, os.getpid())
        time.sleep(args.every)
    wall = time.time() - begin

    totals = collections.defaultdict(float)
    for bench, used in seen.values():
        totals[bench] += used
    print(f"{'folder':48s} {'cpu_min':>8s}", file=sys.stderr)
    for bench, used in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"{bench:48s} {used / 60:8.2f}", file=sys.stderr)
    print(f"{'sampled total':48s} {sum(totals.values()) / 60:8.2f}", file=sys.stderr)
    print(f"{'wall':48s} {wall / 60:8.2f}", file=sys.stderr)
    return child.returncode


if __name__ == "__main__":
    sys.exit(main())
