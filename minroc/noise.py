# ============================================================================
# noise.py   Period jitter from the jitter bench's spectrum
# ============================================================================
"""Print period_ppm from the charging-current noise that benches/jitter.sp wrote."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from minroc import jitter, rawfile

RAW_NAME = "jitter.raw"
F_OSC = 10e6


class SpectrumError(ValueError):
    """The raw file lacks a vector the figure needs, or holds nonsense."""


def figures(folder):
    vectors = rawfile.read(Path(folder) / RAW_NAME)
    missing = [name for name in ("frequency", "onoise_spectrum", "charge_current") if name not in vectors]
    if missing:
        raise SpectrumError(f"{RAW_NAME} lacks {', '.join(missing)}")

    frequency = np.real(vectors["frequency"])
    density = np.real(vectors["onoise_spectrum"])
    current = np.real(vectors["charge_current"])
    if np.any(np.diff(frequency) <= 0):
        raise SpectrumError("frequency does not rise")
    if not np.all(np.isfinite(current)) or np.ptp(current) > 1e-9 * abs(current[0]):
        raise SpectrumError("charge_current is not one finite value")

    charge_current = float(current[0])
    ppm = jitter.period_ppm(frequency, density, charge_current, F_OSC)
    mean_density = np.sqrt(jitter.effective_density(frequency, density, F_OSC / 2))
    return {
        "period_ppm": ppm,
        "density_pa_rthz": 1e12 * mean_density,
        "charge_current_ua": 1e6 * charge_current,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    # The reader's, the jitter module's and this file's errors are all ValueError.
    try:
        found = figures(args.folder)
    except ValueError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
