# ============================================================================
# noise.py   Period jitter from the jitter bench's spectrum
# ============================================================================
"""Print period_ppm from the charging-current noise that benches/jitter.sp wrote,
and the share of each device group in the density below f_osc / 2."""

import argparse
import fnmatch
import os
import re
import sys
from pathlib import Path

import numpy as np

from minroc import jitter, oplog, rawfile

RAW_NAME = "jitter.raw"
F_OSC = 10e6


# Device groups of the reference branch, by instance path. The first match
# wins, and a device that matches none is counted under "other".
GROUPS = (
    ("opamp",       ("xiref.xamp.*",)),
    ("mirror",      ("xiref.xm0", "xiref.xm1", "xiref.xmc0", "xiref.xmc1", "xiref.xrs0", "xiref.xrs1",
                     "xiref.xcb", "xiref.xrcb", "xiref.xrail", "xiref.xen*")),
    ("gate_filter", ("xiref.xrf", "xiref.xcf*", "xiref.xrpre", "xiref.xspre*", "xiref.xsdir*", "xiref.xsflt*",
                     "xiref.xrdy*")),
    ("string",      ("xtrim.*", "xiref.xrp*")),
    ("sink",        ("xbias.xipa", "xbias.xipb", "xbias.xipka", "xbias.xipkb")),
    ("bias",        ("xbias.*",)),
    ("vref_source", ("rref",)),
)
TOTAL = "onoise_spectrum"
# sum of the groups' power against the total, both from ngspice
BALANCE = 1e-3


class SpectrumError(ValueError):
    """The raw file lacks a vector the figure needs, or holds nonsense."""


def device_path(name):
    """Instance path of a device's noise vector: onoise.m.xa.xb.mmodel -> xa.xb."""
    body = re.sub(r"^onoise[._]", "", name)
    kind, _, rest = body.partition(".")
    if not rest:
        return body
    if len(kind) != 1:
        raise SpectrumError(f"unexpected noise vector {name}")
    parts = rest.split(".")
    # a device inside a subcircuit ends in its model-card element, which is
    # dropped; a resistor subcircuit ends in its body or head element
    return ".".join(parts[:-1]) if len(parts) > 1 else parts[0]


def device_totals(vectors):
    """Names of the per-device noise vectors, each a sum of its own generators."""
    names = [name for name in vectors if name.startswith("onoise") and name != TOTAL]
    children = {name for name in names for parent in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0])
                if parent != name and parent in vectors}
    return [name for name in names if name not in children]


def group_of(path):
    for group, patterns in GROUPS:
        if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
            return group
    return "other"


def group_densities(frequency, vectors, high):
    """Mean density of each group below `high`, in A/sqrt(Hz), whose powers add to the total."""
    totals = device_totals(vectors)
    if not totals:
        raise SpectrumError(f"{RAW_NAME} holds no device noise vectors")
    power = {group: 0.0 for group, _ in GROUPS}
    power["other"] = 0.0
    for name in totals:
        density = np.real(vectors[name])
        power[group_of(device_path(name))] += jitter.effective_density(frequency, density, high)
    whole = jitter.effective_density(frequency, np.real(vectors[TOTAL]), high)
    if abs(sum(power.values()) / whole - 1) > BALANCE:
        raise SpectrumError(f"device noise adds to {sum(power.values()) / whole:.4f} of the total")
    return {group: np.sqrt(value) for group, value in power.items()}


def figures(folder):
    vectors = rawfile.read(Path(folder) / RAW_NAME)
    missing = [name for name in ("frequency", TOTAL, "charge_current") if name not in vectors]
    if missing:
        raise SpectrumError(f"{RAW_NAME} lacks {', '.join(missing)}")

    frequency = np.real(vectors["frequency"])
    density = np.real(vectors[TOTAL])
    current = np.real(vectors["charge_current"])
    if np.any(np.diff(frequency) <= 0):
        raise SpectrumError("frequency does not rise")
    if not np.all(np.isfinite(current)) or np.ptp(current) > 1e-9 * abs(current[0]):
        raise SpectrumError("charge_current is not one finite value")

    charge_current = float(current[0])
    ppm = jitter.period_ppm(frequency, density, charge_current, F_OSC)
    mean_density = np.sqrt(jitter.effective_density(frequency, density, F_OSC / 2))
    found = {
        "period_ppm": ppm,
        "density_pa_rthz": 1e12 * mean_density,
        "charge_current_ua": 1e6 * charge_current,
    }
    for group, value in group_densities(frequency, vectors, F_OSC / 2).items():
        found[f"noise_{group}_pa_rthz"] = 1e12 * value
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    # The reader's, the log check's, the jitter module's and this file's errors
    # are all ValueError.
    try:
        oplog.check_file(Path(args.folder) / oplog.LOG_NAME)
        found = figures(args.folder)
    except ValueError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
