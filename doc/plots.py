#!/usr/bin/env python3
"""Datasheet plots from a loop run folder"""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waves  # noqa: E402

TITLES = {
    "settling": "transistor detector, pump and filter, fitted oscillator",
    "in_lock": "every block on transistors",
    "whole": "every block on transistors",
}


def read_trajectory(path):
    """Cycle, transistor error and model error (ps) from a trajectory.csv."""
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no cycles")
    try:
        cycles = [int(row["cycle"]) for row in rows]
        errors = [float(row["error_ps"]) for row in rows]
        model = [float(row["model_ps"]) for row in rows] if "model_ps" in rows[0] else None
    except (KeyError, TypeError, ValueError) as garbled:
        raise ValueError(f"{path}: unreadable row ({garbled})") from None
    return cycles, errors, model


def aligned(errors, model, window=8):
    """The model trajectory moved onto the measured offset and scaled to its step,
    as the step error compares them."""
    measured_offset = sum(errors[-window:]) / window
    model_offset = sum(model[-window:]) / window
    scale = (errors[0] - measured_offset) / (model[0] - model_offset)
    return [measured_offset + (value - model_offset) * scale for value in model]


def lock_transient(run, part, output):
    """Phase error per reference cycle and vctrl of one part of a loop run."""
    folder = run / part
    cycles, errors, model = read_trajectory(folder / "trajectory.csv")
    names = ["refclk", "fb", "osc", "vctrl", "pe_flag", "isupply", "theta"]
    if part != "settling":
        names = ["refclk", "fb", "tank", "isupply", "vctrl", "pe_flag", "plate"]
    t, v = waves.read_wrdata(folder / f"{part}.dat", names)

    # Import matplotlib only here, so that the readers above run without it.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw both panels
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5))
    top.plot(cycles, errors, marker="o", markersize=3, label="transistors")
    if model is not None and part == "settling":
        top.plot(cycles, aligned(errors, model), linestyle="--", label="model, on this offset and step")
        top.legend(fontsize=8)
    elif model is not None:
        top.plot(cycles, model, linestyle="--", label="model, from this offset")
        top.legend(fontsize=8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_xlabel("reference cycle")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"{part.replace('_', '-')} run, {run.name}\n{TITLES[part]} (schematic)", fontsize=9)
    bottom.plot(t * 1e9, v["vctrl"], linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plots: wrote {output} from {folder}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a loop run folder, e.g. build/signoff/pll/spec/loop/tt_nsel_0")
    parser.add_argument("--part", choices=sorted(TITLES), default="settling")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "lock_tt.png")
    arguments = parser.parse_args()
    try:
        lock_transient(arguments.run, arguments.part, arguments.output)
    except (OSError, ValueError) as failure:
        print(f"plots: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
