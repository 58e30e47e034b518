#!/usr/bin/env python3
"""Phase noise by source from a noise estimate's table."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SHOWN = 6
TOTALS = ("oscillator free-running", "I output locked")


def read_table(path):
    """Offsets and the dBc/Hz columns of phase_noise.csv, by column name."""
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no phase noise rows")
    names = lines[0].split(",")
    if names[0] != "offset_hz" or not set(TOTALS) <= set(names):
        raise ValueError(f"{path}: columns {names[:2]} lack the offset or a total")
    try:
        rows = [[float(x) for x in line.split(",")] for line in lines[1:]]
    except ValueError:
        raise ValueError(f"{path} has a non-numeric entry") from None
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has a ragged row")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise ValueError(f"{path}: offsets must be positive and rise, and every level finite")
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k}


def level_at(offsets, values, offset):
    """L(f) at one offset, interpolated on a log scale."""
    if not offsets[0] <= offset <= offsets[-1]:
        raise ValueError(f"{offset:g} Hz lies outside {offsets[0]:g} to {offsets[-1]:g} Hz")
    return float(np.interp(np.log10(offset), np.log10(offsets), values))


def panel(axis, offsets, columns, prefix, total, title):
    parts = {name[len(prefix):]: values for name, values in columns.items()
             if name.startswith(prefix) and name != total}
    largest = sorted(parts, key=lambda name: -np.max(parts[name]))[:SHOWN]
    axis.semilogx(offsets, columns[total], color="black", linewidth=1.6, label="total")
    for name in largest:
        axis.semilogx(offsets, parts[name], linewidth=0.9, label=name)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(np.min(columns[total]) - 10, np.max(columns[total]) + 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left")


def draw(offsets, columns, source, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw both panels
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    panel(left, offsets, columns, "oscillator ", TOTALS[0], "Free-running oscillator")
    panel(right, offsets, columns, "I output ", TOTALS[1], "I output, loop locked")
    figure.suptitle("Phase noise by source, an estimate from simulated sensitivities and device noise "
                    "(model bench, schematic)", fontsize=8)
    figure.text(0.01, 0.01, source, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=100)
    print(f"noise_plot: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model run folder holding phase_noise.csv")
    parser.add_argument("--source", help="the run named in the footnote, the folder by default")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "phase_noise.png")
    arguments = parser.parse_args()
    table = arguments.run / "phase_noise.csv"
    source = f"{arguments.source}, {arguments.run.parent.name}/{arguments.run.name}/phase_noise.csv" \
        if arguments.source else f"run folder {arguments.run}"
    print(f"noise_plot: reading {table} ({source})")
    try:
        offsets, columns = read_table(table)
        for total in TOTALS:
            print(f"noise_plot: {total} at 1 MHz {level_at(offsets, columns[total], 1e6):.1f} dBc/Hz (estimate)")
        draw(offsets, columns, source, arguments.output)
    except (OSError, ValueError) as failure:
        print(f"noise_plot: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
