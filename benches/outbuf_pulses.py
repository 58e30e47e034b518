#!/usr/bin/env python3
"""Output buffer pulse widths"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import waves  # noqa: E402

F_OUT = 2.6e9
PERIOD = 1 / F_OUT
HALF_PERIOD = PERIOD / 2
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
VECTORS = [f"v({name})" for name in OUTPUTS] + ["v(out_en)", "v(hold)"]
RUNS = ("outbuf_coarse.txt", "outbuf_fine.txt")
SETTLE_PERIODS = 6


class PulseError(ValueError):
    pass


def log(message):
    print(f"outbuf: {message}", flush=True)


# edges of one output

def edges(t, v, vdd):
    """Full edges and runts of one output, in time order.

    Each item is (kind, first, last).  A "rise" or "fall" goes from below
    10% of vdd to above 90% or back, and first and last are its first and
    last crossings of vdd/2.  A "runt high" leaves the low rail and returns
    without reaching 90%, a "runt low" leaves the high rail and returns
    without reaching 10%; first and last are then the samples where it
    left and regained its rail.  The trace must begin and end low.
    """
    try:
        t, v = waves.check_trace(t, v)
    except ValueError as error:
        raise PulseError(str(error)) from None
    if not vdd > 0:
        raise PulseError(f"vdd {vdd} is not positive")
    zone = np.where(v < 0.1 * vdd, 0, np.where(v > 0.9 * vdd, 2, 1))
    if zone[0] != 0 or zone[-1] != 0:
        raise PulseError(f"the trace runs from {v[0]:.3f} V to {v[-1]:.3f} V, not from and to the low rail")

    # pair each sample on a rail with the next one on a rail
    rail = np.nonzero(zone != 1)[0]
    before, after = rail[:-1], rail[1:]
    moved = (after != before + 1) | (zone[after] != zone[before])

    items = []
    for start, stop in zip(before[moved], after[moved]):
        if zone[start] == zone[stop]:
            kind = "runt high" if zone[start] == 0 else "runt low"
            items.append((kind, t[start], t[stop]))
            continue
        kind = "rise" if zone[stop] == 2 else "fall"
        times = waves.crossings(t[start:stop + 1], v[start:stop + 1], 0.5 * vdd, kind)
        items.append((kind, times[0], times[-1]))
    return items


def pulses(items):
    """High pulses and the low gaps between them, as (level, start, width).

    A high pulse runs from the last mid-rail crossing of its rise to the
    first of its fall, and a low gap from the last crossing of a fall to
    the first of the next rise, so either is read at its narrowest.  A
    runt is a pulse of width 0: high when it left the low rail, low when
    it left the high rail.
    """
    found = []
    rise = fall = None
    for kind, first, last in items:
        if kind == "runt high":
            found.append(("high", first, 0.0))
        elif kind == "runt low":
            found.append(("low", first, 0.0))
        elif kind == "rise":
            if fall is not None:
                found.append(("low", fall, first - fall))
            rise = last
        else:
            if rise is None:
                raise PulseError(f"a fall at {first * 1e9:.4f} ns with no rise before it")
            found.append(("high", rise, first - rise))
            fall = last
    return found


# narrowest of all outputs

def narrowest(found):
    """The narrowest pulse of {output: pulses} as (pct, output, level, start)."""
    worst = None
    for name, items in found.items():
        for level, start, width in items:
            pct = width / HALF_PERIOD * 100
            if worst is None or pct < worst[0]:
                worst = (pct, name, level, start)
    if worst is None:
        raise PulseError("no output gave a pulse")
    return worst


# starts and stops against out_en

def enable_edges(t, out_en, vdd):
    rises = waves.crossings(t, out_en, 0.5 * vdd, "rise")
    falls = waves.crossings(t, out_en, 0.5 * vdd, "fall")
    if len(rises) != len(falls) or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise PulseError(f"out_en gives {len(rises)} rises and {len(falls)} falls, "
                         "not alternating from low to low")
    return rises, falls


def check_bursts(name, items, rises, falls, stop_time):
    """Every out_en pulse must start the output, and each fall must stop it.

    The output must rise at least once between a rise of out_en and the
    settling time after its fall, and never later than that until out_en
    rises again or the run ends.
    """
    settle = SETTLE_PERIODS * PERIOD
    starts = np.array([first for kind, first, last in items if kind == "rise"])
    for index, (on, off) in enumerate(zip(rises, falls)):
        if not np.any((starts > on) & (starts < off + settle)):
            raise PulseError(f"{name} gives no pulse after out_en rose at {on * 1e9:.4f} ns")
        quiet_to = rises[index + 1] if index + 1 < len(rises) else stop_time
        late = starts[(starts > off + settle) & (starts < quiet_to)]
        if len(late):
            raise PulseError(f"{name} still rises at {late[0] * 1e9:.4f} ns, more than "
                             f"{SETTLE_PERIODS} periods after out_en fell at {off * 1e9:.4f} ns")


def cause(start, rises, falls, hold_rises, hold_falls):
    """The last out_en or hold edge before `start`, in words."""
    events = [(time, f"out_en rose at {time * 1e9:.4f} ns") for time in rises]
    events += [(time, f"out_en fell at {time * 1e9:.4f} ns") for time in falls]
    events += [(time, f"hold rose at {time * 1e9:.4f} ns") for time in hold_rises]
    events += [(time, f"hold fell at {time * 1e9:.4f} ns") for time in hold_falls]
    earlier = [event for event in events if event[0] <= start]
    if not earlier:
        return "before any control edge"
    time, words = max(earlier)
    return f"{(start - time) / PERIOD:.1f} periods after {words}"


# one run's file

def measure_run(path, vdd):
    """Pulses of the four outputs of one run, and its control edges."""
    time, values = waves.read_wrdata(path, VECTORS)
    log(f"{path.name}: {len(time)} samples to {time[-1] * 1e9:.2f} ns")
    rises, falls = enable_edges(time, values["v(out_en)"], vdd)
    hold_rises = waves.crossings(time, values["v(hold)"], 0.5 * vdd, "rise")
    hold_falls = waves.crossings(time, values["v(hold)"], 0.5 * vdd, "fall")

    found = {}
    for name in OUTPUTS:
        try:
            items = edges(time, values[f"v({name})"], vdd)
            check_bursts(name, items, rises, falls, time[-1])
            found[name] = pulses(items)
        except PulseError as error:
            raise PulseError(f"{path.name}: {error}") from None
        runts = sum(1 for item in items if item[0].startswith("runt"))
        log(f"{path.name}: {name} gives {len(found[name])} pulses and gaps, {runts} runts")

    pct, name, level, start = narrowest(found)
    log(f"{path.name}: narrowest is a {level} pulse of {pct:.2f}% on {name} at {start * 1e9:.4f} ns, "
        f"{cause(start, rises, falls, hold_rises, hold_falls)}")
    return {"found": found, "toggles": len(rises) + len(falls), "holds": len(hold_rises),
            "narrowest": (pct, name, level, start)}


def main(folder, vdd):
    folder = Path(folder)
    runs = {}
    for run in RUNS:
        runs[run] = measure_run(folder / run, vdd)

    high = sum(1 for run in runs.values() for items in run["found"].values()
               for level, start, width in items if level == "high")
    low = sum(1 for run in runs.values() for items in run["found"].values()
              for level, start, width in items if level == "low")
    worst_run = min(runs, key=lambda run: runs[run]["narrowest"][0])
    pct, name, level, start = runs[worst_run]["narrowest"]
    log(f"narrowest of all: {level} pulse on {name} at {start * 1e9:.4f} ns in {worst_run}")
    print(f"toggles = {sum(run['toggles'] for run in runs.values())}")
    print(f"hold_sequences = {sum(run['holds'] for run in runs.values())}")
    print(f"pulses_measured = {high}")
    print(f"gaps_measured = {low}")
    print(f"min_pulse_pct = {pct:.3f}")
    return pct


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3:
            main(sys.argv[1], float(sys.argv[2]))
        else:
            main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (OSError, KeyError, ValueError) as error:
        print(f"outbuf_pulses: {error}", file=sys.stderr)
        sys.exit(1)
