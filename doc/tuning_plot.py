#!/usr/bin/env python3
"""Oscillator tuning curves from the tuning sweep"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff"}
BANDS = 16
WINDOW_GHZ = (4.98, 5.22)
MARGIN_V = 0.30

FIGURE = re.compile(r"^(f_b(\d\d)_v(\d+)|vctrl_v(\d+))\s*=\s*(\S+)\s*$")
CIRCUIT = re.compile(r"^Circuit:\s*\*\s*run at (\S+),\s*([\d.]+)\s*v,\s*(-?[\d.]+)\s*c", re.IGNORECASE)


def run_log(folder, corner):
    """The run log of one corner of the sweep."""
    return folder / corner / "spec" / "vco_tuning" / corner / "run.log"


def read_sweep(path):
    """Process, vdd, temperature, the vctrl points and each band's GHz from one run log."""
    text = path.read_text()
    if "vco tuning error" in text:
        raise ValueError(f"{path}: the run stopped on an error")
    heading = None
    vctrl = {}
    frequency = {}
    for line in text.splitlines():
        line = line.strip()
        match = CIRCUIT.match(line)
        if match and heading is None:
            heading = (match.group(1), float(match.group(2)), float(match.group(3)))
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(5))
        except ValueError:
            raise ValueError(f"{path}: unreadable figure in {line!r}") from None
        if match.group(4) is not None:
            vctrl[int(match.group(4))] = value
        else:
            frequency[(int(match.group(2)), int(match.group(3)))] = value
    if heading is None:
        raise ValueError(f"{path}: no corner heading")
    if len(vctrl) < 2 or sorted(vctrl) != list(range(len(vctrl))):
        raise ValueError(f"{path}: vctrl points {sorted(vctrl)}")
    points = len(vctrl)
    missing = [(band, point) for band in range(BANDS) for point in range(points)
               if (band, point) not in frequency]
    if missing:
        raise ValueError(f"{path}: {len(missing)} points missing, the first band {missing[0][0]} "
                         f"point {missing[0][1]}")
    if len(frequency) != BANDS * points:
        raise ValueError(f"{path}: points beyond {BANDS} bands of {points}")
    voltages = [vctrl[point] for point in range(points)]
    if any(high <= low for low, high in zip(voltages, voltages[1:])):
        raise ValueError(f"{path}: vctrl points do not rise")
    curves = [[frequency[(band, point)] for point in range(points)] for band in range(BANDS)]
    if any(value <= 0 for curve in curves for value in curve):
        raise ValueError(f"{path}: a frequency is not positive")
    return heading, voltages, curves


def read_corners(folder):
    """Every corner's sweep, checked against the corner it was filed under."""
    sweeps = {}
    for corner, process in CORNERS.items():
        path = run_log(folder, corner)
        print(f"tuning_plot: reading {path}")
        heading, voltages, curves = read_sweep(path)
        if heading[0] != process:
            raise ValueError(f"{path}: run at process {heading[0]}, filed under {corner}")
        if abs(voltages[0] - MARGIN_V) > 1e-6 or abs(voltages[-1] - (heading[1] - MARGIN_V)) > 1e-6:
            raise ValueError(f"{path}: vctrl {voltages[0]} to {voltages[-1]} V is not the window "
                             f"at {heading[1]} V")
        sweeps[corner] = (heading, voltages, curves)
    return sweeps


def coverage(curves):
    """Bands whose range meets the frequency window."""
    return [band for band, curve in enumerate(curves)
            if min(curve) <= WINDOW_GHZ[1] and max(curve) >= WINDOW_GHZ[0]]


def draw(sweeps, source, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw one panel a corner
    figure, axes = plt.subplots(1, len(sweeps), figsize=(9, 3.6), sharey=True)
    colours = plt.get_cmap("viridis")
    for axis, (corner, (heading, voltages, curves)) in zip(axes, sweeps.items()):
        axis.axhspan(*WINDOW_GHZ, color="#f0c0c0", alpha=0.6, linewidth=0)
        for band, curve in enumerate(curves):
            axis.plot(voltages, curve, marker=".", markersize=3, linewidth=0.8,
                      color=colours(band / (BANDS - 1)))
            axis.annotate(str(band), (voltages[-1], curve[-1]), fontsize=5,
                          xytext=(2, 0), textcoords="offset points", va="center")
        reaching = coverage(curves)
        summary = f"bands {reaching[0]} to {reaching[-1]} meet the window" if reaching else "no band meets the window"
        axis.set_title(f"{corner}, {heading[1]:g} V, {heading[2]:g} C\n{summary}", fontsize=8)
        axis.set_xlabel("vctrl (V)")
        axis.set_xlim(voltages[0] - 0.02, voltages[-1] + 0.07)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("oscillator frequency (GHz)")
    figure.suptitle("Oscillator tuning, all 16 band codes over vctrl 0.30 V to vdd - 0.30 V, "
                    "window 4.98 to 5.22 GHz shaded (schematic)", fontsize=9)
    figure.text(0.01, 0.01, f"{source}, vco_tuning bench", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=100)
    print(f"tuning_plot: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the sweep's folder, build/tuning, one subfolder a corner")
    parser.add_argument("--source", help="the run named in the footnote, the folder by default")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "tuning.png")
    arguments = parser.parse_args()
    source = arguments.source or f"run folder {arguments.folder}"
    try:
        sweeps = read_corners(arguments.folder)
        for corner, (heading, voltages, curves) in sweeps.items():
            print(f"tuning_plot: {corner}: {len(curves)} bands at {len(voltages)} points, "
                  f"{min(map(min, curves)):.3f} to {max(map(max, curves)):.3f} GHz, "
                  f"bands meeting the window {coverage(curves)}")
        print(f"tuning_plot: source {source}")
        draw(sweeps, source, arguments.output)
    except (OSError, ValueError) as failure:
        print(f"tuning_plot: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
