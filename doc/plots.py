#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's closed-loop folder."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waves  # noqa: E402


def lock_transient(run, output):
    """Phase error per reference cycle and vctrl of one loop run."""
    log = (run / "command.log").read_text()
    errors = [float(x) for x in re.findall(r"cycle +\d+: phase error +([-+0-9.]+) ps", log)]
    if not errors:
        raise ValueError(f"no phase errors in {run / 'command.log'}")
    t, v = waves.read_wrdata(run / "closed.dat", ["refclk", "fb", "tank", "isupply", "vctrl"])

    # draw both panels
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=False)
    top.plot(range(len(errors)), errors, marker="o", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_xlabel("reference cycle")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Closed loop on transistors, {run.name} (schematic)")
    bottom.plot(t * 1e9, v["vctrl"], linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a loop run folder, e.g. build/signoff/pll/spec/loop/tt_nsel_0")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "lock_tt.png")
    arguments = parser.parse_args()
    lock_transient(arguments.run, arguments.output)


if __name__ == "__main__":
    main()
