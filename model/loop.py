#!/usr/bin/env python3
"""Behavioural loop run"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import waves  # noqa: E402

sys.path.insert(0, str(ROOT))
from model.linear import crossover  # noqa: E402

DECK = ROOT / "model" / "loop.sp"
VECTORS = ["v(ref)", "v(fb)", "v(osc)", "v(vctrl)"]
CYCLES = 40
WINDOW = 8
TOLERANCE = 5e-12


def deck_params(deck):
    """Numeric .param values of the deck, by name."""
    params = {}
    pattern = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
    for line in deck.read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            params[match.group(1).lower()] = float(match.group(2))
    return params


def simulate(folder):
    """Run the deck in folder and return ngspice's CPU time."""
    folder.mkdir(parents=True, exist_ok=True)
    result_file = folder / "loop.txt"
    if result_file.exists():
        result_file.unlink()

    # skip .spiceinit, the deck needs no kit device
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "loop.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "-n", str(DECK)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise RuntimeError(f"ngspice exited with {status}, see {folder / 'loop.log'}")
    if re.search(r"^\s*error", (folder / "loop.log").read_text(), re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice reported an error, see {folder / 'loop.log'}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")),
                        help="run folder (default: $SIGNOFF_DIR, else build/model)")
    args = parser.parse_args()
    params = deck_params(DECK)
    vdd = params["vdd"]

    # solve the linear loop
    print(f"linear model: Icp {params['icp'] * 1e6:g} uA, R1 {params['r1'] / 1e3:g} kohm, "
          f"C1 {params['c1'] * 1e12:g} pF, C2 {params['c2'] * 1e12:g} pF, "
          f"Kvco {params['kvco'] / 1e6:g} MHz/V, N {params['ndiv']:g}")
    bandwidth, margin = crossover(params)

    # run the transient
    print(f"running {DECK.name} in {args.dir}", flush=True)
    cpu = simulate(args.dir)
    print(f"ngspice CPU time {cpu:.2f} s")
    time, values = waves.read_wrdata(args.dir / "loop.txt", VECTORS)

    # find edges at the detector inputs
    ref_rises = waves.crossings(time, values["v(ref)"], vdd / 2, "rise")
    fb_rises = waves.crossings(time, values["v(fb)"], vdd / 2, "rise")
    osc_rises = waves.crossings(time, values["v(osc)"], vdd / 2, "rise")
    errors = waves.phase_errors(ref_rises, fb_rises)
    if len(errors) != CYCLES:
        raise RuntimeError(f"{len(errors)} paired reference edges, expected {CYCLES}")

    # print the phase error trajectory
    vctrl_at_edges = np.interp(ref_rises[:CYCLES], time, values["v(vctrl)"])
    print("cycle  error_ps  vctrl_v")
    for cycle, (error, vctrl) in enumerate(zip(errors, vctrl_at_edges), start=1):
        print(f"{cycle:5d}  {error * 1e12:8.3f}  {vctrl:7.5f}")

    # check the division ratio
    counts = waves.count_cycles(osc_rises, fb_rises)
    ratio_right = all(count == params["ndiv"] for count in counts)
    print(f"oscillator cycles per fb period: {min(counts)} to {max(counts)} over {len(counts)} periods")

    locked = waves.is_locked(errors, WINDOW, TOLERANCE) if ratio_right else 0
    print(f"locked = {locked}")
    print(f"final_phase_error_ps = {errors[-1] * 1e12:.3f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
