#!/usr/bin/env python3
# ============================================================================
# sim.py   Whole oscillator at tt from EN rising
# ============================================================================
"""Run the whole oscillator at tt from EN rising and plot CLK and the ramps."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minroc import kit, meas, rawfile  # noqa: E402

CELLS = ["minroc_runit", "minroc_opamp", "minroc_comp", "minroc_bias", "minroc_trim",
         "minroc_ramp", "minroc_logic", "minroc_core", "minroc_iref", "minroc"]
LIB = Path("libs.tech") / "combined" / "sky130.lib.spice"

# code found by the trim bench at tt (see the README's results)
TRIMMED_CODE = 64
ENABLE = 0.5e-6            # s
# ready rises about 4.7 us after EN at tt, so the run holds some 28 periods,
# of which the last 16 are measured
STOP = 8e-6                # s
PERIODS = 16


def kit_library():
    return kit.kit_file(LIB)


def deck(code, stop, raw, library, core):
    harness = (ROOT / "benches" / "harness.spice").read_text().replace("$ROOT", str(ROOT))
    harness = "\n".join(line for line in harness.splitlines() if not line.startswith(".include"))
    files = {name: ROOT / "cells" / (name + ".spice") for name in CELLS}
    if core is not None:
        files["minroc_core"] = core
    includes = "\n".join(f".include {path}" for path in files.values())
    return f"""MINROC whole oscillator at tt
.lib {library} tt
.temp 27
.param vdd=1.8
.option reltol=3e-4 chgtol=1e-16
{includes}
.param code={code} t_enable={ENABLE:g}
{harness}
.control
set num_threads=1
option klu
save v(clk) v(en) v(vdd) v(xdut.r1) v(xdut.r2) v(xdut.xcore.vth)
tran 0.2n {stop:g} 0 0.5n
write {raw} v(clk) v(en) v(vdd) v(xdut.r1) v(xdut.r2) v(xdut.xcore.vth)
.endc
.end
"""


def plot(vectors, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = vectors["time"] * 1e6
    window = time >= time[-1] - 0.4
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    axes[0].plot(time[window], vectors["v(clk)"][window], color="black")
    axes[0].set_ylabel("CLK (V)")
    axes[1].plot(time[window], vectors["v(xdut.r1)"][window], label="ramp 1")
    axes[1].plot(time[window], vectors["v(xdut.r2)"][window], label="ramp 2")
    axes[1].plot(time[window], vectors["v(xdut.xcore.vth)"][window], label="V_TH", linestyle="--")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=TRIMMED_CODE)
    parser.add_argument("--stop", type=float, default=STOP, help="run length in seconds")
    parser.add_argument("--out", default=str(ROOT / "build" / "sim"))
    parser.add_argument("--core", type=Path, help="extracted minroc_core netlist (default: its schematic)")
    args = parser.parse_args()
    if args.core is not None and not args.core.is_file():
        sys.exit(f"{args.core} does not exist")
    core = None if args.core is None else args.core.resolve()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    raw = out / "minroc_sim.raw"
    (out / "minroc_sim.sp").write_text(deck(args.code, args.stop, raw, kit_library(), core))
    with open(out / "minroc_sim.log", "w") as log:
        subprocess.run(["ngspice", "-b", str(out / "minroc_sim.sp")], check=True,
                       stdout=log, stderr=subprocess.STDOUT, cwd=out)

    vectors = rawfile.read(raw)
    frequency = meas.frequency(vectors["time"], vectors["v(clk)"], 0.9, count=PERIODS)
    netlist = "schematic core" if core is None else f"extracted core {args.core}"
    print(f"code {args.code}: {frequency / 1e6:.4f} MHz over the last {PERIODS} periods ({netlist})")
    plot(vectors, out / "minroc_sim.png")
    print(f"plot written to {out / 'minroc_sim.png'}")


if __name__ == "__main__":
    main()
