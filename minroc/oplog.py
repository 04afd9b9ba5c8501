# ============================================================================
# oplog.py   How ngspice reached its DC operating points
# ============================================================================
"""Count how ngspice reached each DC operating point in a log, and refuse a
log whose operating point came from the transient fallback."""

import argparse
import os
import re
import sys
from pathlib import Path

LOG_NAME = "run.log"

# ----------------------------------------------------------------------------
# Lines of ngspice 45
# ----------------------------------------------------------------------------
# Newton prints nothing when it converges alone. Each rung of the ladder
# after it prints a start line and a verdict, in this order. ngspice prints
# no verdict for spice3 source stepping (srcsteps above 1) that succeeds, so
# such a log reads as cut short and is refused.
RUNGS = {
    "dynamic_gmin": ("Starting dynamic gmin stepping", "Dynamic gmin stepping completed",
                     "Dynamic gmin stepping failed"),
    "true_gmin":    ("Starting true gmin stepping", "True gmin stepping completed",
                     "True gmin stepping failed"),
    "spice3_gmin":  ("Starting spice3 gmin stepping", "spice3 gmin stepping completed",
                     "spice3 gmin stepping failed"),
    "source":       ("Starting source stepping", "Source stepping completed",
                     "source stepping failed"),
    "transient":    ("Transient op started", "Transient op finished successfully",
                     "Transient op failed"),
}
CIRCUIT = re.compile(r"^Circuit: ", re.M)
ANALYSIS = "Doing analysis at TEMP"
NO_SOLUTION = "The operating point could not be simulated successfully"
LOST_NODESET = re.compile(r"Nodeset on non-existent node - (\S+?),? ignored")


class OperatingPointError(ValueError):
    """A log that shows no trustworthy operating point, or cannot be read."""


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------
def ladder(text):
    """Operating points of a log by the way they were reached.

    Every analysis takes one operating point. One that enters the ladder
    starts with gmin stepping, which tries the dynamic and then the true
    method, and goes on to source stepping and then to the transient
    fallback only when the rung before it failed.
    """
    lines = {rung: tuple(text.count(words) for words in phrases)
             for rung, phrases in RUNGS.items()}
    for rung, (started, completed, failed) in lines.items():
        if started != completed + failed:
            raise OperatingPointError(f"{rung.replace('_', ' ')} started {started} times with "
                                      f"{completed + failed} verdicts, so the log is cut short")
    dynamic, true, spice3 = lines["dynamic_gmin"], lines["true_gmin"], lines["spice3_gmin"]
    if true[0] > dynamic[2]:
        raise OperatingPointError("true gmin stepping started without dynamic gmin stepping failing")
    gmin_entered = dynamic[0] + spice3[0]
    gmin_done = dynamic[1] + true[1] + spice3[1]
    gmin_failed = gmin_entered - gmin_done
    source_entered, source_done, source_failed = lines["source"]
    transient_entered = lines["transient"][0]
    entered = gmin_entered + max(source_entered - gmin_failed, 0) \
        + max(transient_entered - source_failed, 0)
    analyses = text.count(ANALYSIS)
    if entered > analyses:
        raise OperatingPointError(f"{entered} operating points entered the ladder in "
                                  f"{analyses} analyses")
    return {"analyses": analyses, "newton": analyses - entered, "gmin": gmin_done,
            "source": source_done, "source_failed": source_failed,
            "transient": transient_entered}


def check(text):
    """Counts of a readable log whose every operating point is a converged DC one."""
    if not CIRCUIT.search(text) or ANALYSIS not in text:
        raise OperatingPointError("the log shows no circuit or no analysis")
    lost = LOST_NODESET.findall(text)
    if lost:
        raise OperatingPointError(f"nodesets on nodes that do not exist: {', '.join(sorted(set(lost)))}")
    counts = ladder(text)
    if counts["transient"]:
        raise OperatingPointError(f"{counts['transient']} operating points came from ngspice's "
                                  f"transient fallback")
    if counts["source_failed"] or NO_SOLUTION in text:
        raise OperatingPointError("an operating point failed Newton, gmin and source stepping")
    return counts


def check_file(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise OperatingPointError(f"cannot read {path}: {error}") from None
    try:
        return check(text)
    except OperatingPointError as error:
        raise OperatingPointError(f"{path}: {error}") from None


def summary(counts):
    return (f"{counts['analyses']} operating points, {counts['newton']} by Newton, "
            f"{counts['gmin']} by gmin stepping, {counts['source']} by source stepping")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="*", type=Path,
                        help=f"ngspice logs (default: {LOG_NAME} in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    logs = args.logs or [Path(os.environ.get("SIGNOFF_DIR", ".")) / LOG_NAME]
    refused = 0
    for log in logs:
        try:
            print(f"{log}: {summary(check_file(log))}", file=sys.stderr)
        except OperatingPointError as error:
            print(f"operating point refused: {error}", file=sys.stderr)
            refused += 1
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
