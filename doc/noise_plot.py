#!/usr/bin/env python3
"""Phase noise by source from a noise estimate's table."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SHOWN = 6


def read_table(path):
    """Offsets and the dBc/Hz columns of phase_noise.csv, by column name."""
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no phase noise rows")
    names = lines[0].split(",")
    rows = [[float(x) for x in line.split(",")] for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has a ragged row")
    data = np.array(rows)
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k}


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model run folder holding phase_noise.csv")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "phase_noise.png")
    parser.add_argument("--label", help="the run named in the title, the folder by default")
    arguments = parser.parse_args()
    table = arguments.run / "phase_noise.csv"
    print(f"noise_plot: reading {table}")
    offsets, columns = read_table(table)

    # draw both panels
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    panel(left, offsets, columns, "oscillator ", "oscillator free-running",
          "Free-running oscillator (estimate, schematic)")
    panel(right, offsets, columns, "I output ", "I output locked",
          "I output, loop locked (estimate, schematic)")
    figure.suptitle(f"Phase noise by source, {arguments.label or arguments.run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)
    print(f"noise_plot: wrote {arguments.output}")


if __name__ == "__main__":
    main()
