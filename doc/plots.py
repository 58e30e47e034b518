#!/usr/bin/env python3
"""Datasheet plots from a loop run folder"""

import argparse
import csv
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waves  # noqa: E402

TITLES = {
    "settling": "transistor reference buffer, detector, pump and filter, fitted oscillator and divider",
    "in_lock": "every block on transistors, divider extracted",
    "whole": "every block on transistors, divider extracted",
}

# wrdata vectors of each part, as benches/loop.py writes them
VECTORS = {
    "settling": ["refclk", "fb", "osc", "vctrl", "pe_flag", "isupply", "theta"],
    "in_lock": ["refclk", "fb", "tank", "isupply", "vctrl", "pe_flag", "plate", "i_p", "q_p", "bias"],
    "whole": ["refclk", "fb", "tank", "isupply", "vctrl", "pe_flag", "plate", "i_p", "q_p", "bias"],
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


def read_conditions(path):
    """Corner, vdd, temperature, division ratio and band of a loop run's fit.json."""
    try:
        fit = json.loads(path.read_text())
        conditions = {"corner": str(fit["corner"]), "vdd": float(fit["vdd"]), "temp": float(fit["temp"]),
                      "ndiv": int(fit["ndiv"]), "band": int(fit["band"])}
    except (KeyError, TypeError, ValueError) as garbled:
        raise ValueError(f"{path}: unreadable fit ({garbled})") from None
    if conditions["ndiv"] not in (25, 26) or not 0 <= conditions["band"] < 16:
        raise ValueError(f"{path}: N = {conditions['ndiv']}, band {conditions['band']}")
    return conditions


def aligned(errors, model, window=8):
    """The model trajectory moved onto the measured offset and scaled to its step,
    as the step error compares them."""
    measured_offset = sum(errors[-window:]) / window
    model_offset = sum(model[-window:]) / window
    scale = (errors[0] - measured_offset) / (model[0] - model_offset)
    return [measured_offset + (value - model_offset) * scale for value in model]


def lock_transient(run, part, source, output):
    """Phase error per reference cycle and vctrl of one part of a loop run."""
    folder = run / part
    print(f"plots: reading {folder} ({source})")
    conditions = read_conditions(run / "fit.json")
    cycles, errors, model = read_trajectory(folder / "trajectory.csv")
    t, v = waves.read_wrdata(folder / f"{part}.dat", VECTORS[part])
    print(f"plots: {conditions['corner']}, N = {conditions['ndiv']}, band {conditions['band']}, "
          f"{len(cycles)} cycles from {errors[0]:+.2f} to {errors[-1]:+.2f} ps, "
          f"vctrl {v['vctrl'][-1]:.4f} V at {t[-1] * 1e9:.1f} ns")

    # Import matplotlib only here, so that the readers above run without it.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw both panels
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5))
    top.plot(cycles, errors, marker="o", markersize=2, linewidth=0.9, label="simulated loop")
    if model is not None and part == "settling":
        top.plot(cycles, aligned(errors, model), linestyle="--", linewidth=0.9,
                 label="model, on this offset and step")
        top.legend(fontsize=7)
    elif model is not None:
        top.plot(cycles, model, linestyle="--", linewidth=0.9, label="model, from this offset")
        top.legend(fontsize=7)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_xlabel("reference cycle")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Lock transient at {conditions['corner']} ({conditions['vdd']:g} V, {conditions['temp']:g} C), "
                  f"N = {conditions['ndiv']}, band {conditions['band']}, {part.replace('_', '-')} run\n"
                  f"{TITLES[part]} (schematic)", fontsize=8)
    bottom.plot(t * 1e9, v["vctrl"], linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (V)")
    figure.text(0.01, 0.01, f"{source}, {run.parent.name}/{run.name}/{part}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=100)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a loop run folder, e.g. build/signoff/pll/spec/loop/tt_nsel_1")
    parser.add_argument("--part", choices=sorted(TITLES), default="settling")
    parser.add_argument("--source", help="the run named in the footnote, the folder by default")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "lock_tt.png")
    arguments = parser.parse_args()
    source = arguments.source or f"run folder {arguments.run}"
    try:
        lock_transient(arguments.run, arguments.part, source, arguments.output)
    except (OSError, ValueError) as failure:
        print(f"plots: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
