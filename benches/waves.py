"""Waveform measurements"""

from pathlib import Path

import numpy as np


def _numbers(tokens, path, line_number):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        raise ValueError(f"{path}:{line_number}: non-numeric token in {tokens}") from None


def read_wrdata(path, names):
    """Read an ngspice wrdata file and return (time, {name: values}).

    Two layouts are accepted and told apart by the number of columns:
    paired, as ngspice writes by default (t v1 t v2 ...), and single scale,
    written under `set wr_singlescale` (t v1 v2 ...).  In the paired layout
    every time column must agree.  A header line written under
    `set wr_vecnames` is accepted only as the first line and only when it
    names exactly `names` in order.  A missing or empty file, a row of the
    wrong width, a non-numeric token or time running backwards raises
    ValueError (or OSError).
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    single = 1 + len(names)
    paired = 2 * len(names)
    single_header = ["time"] + names
    paired_header = [item for name in names for item in ("time", name)]

    rows = []
    width = None
    with path.open() as handle:
        for line_number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens:
                continue

            # accept the vector-name header once
            if line_number == 1 and tokens in (single_header, paired_header):
                continue

            if width is None:
                if len(tokens) not in (single, paired):
                    raise ValueError(
                        f"{path}:{line_number}: {len(tokens)} columns, "
                        f"expected {single} or {paired} for {len(names)} vectors")
                width = len(tokens)
            elif len(tokens) != width:
                raise ValueError(
                    f"{path}:{line_number}: {len(tokens)} columns, expected {width}")
            rows.append(_numbers(tokens, path, line_number))

    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    # split the columns by layout
    if width == single:
        time = data[:, 0]
        values = {name: data[:, 1 + index] for index, name in enumerate(names)}
    else:
        time = data[:, 0]
        for index in range(1, len(names)):
            if not np.array_equal(data[:, 2 * index], time):
                raise ValueError(f"{path}: time column of {names[index]} differs")
        values = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}

    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, values


def check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and values must be 1-D arrays of one length")
    if len(t) < 2:
        raise ValueError("need at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level on the given edge ("rise" or "fall").

    A rise is counted from below the level to at or above it, a fall from
    above to at or below, so a sample lying on the level is counted once.
    The time is linearly interpolated between the two samples.
    """
    t, v = check_trace(t, v)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_from=None):
    """Mean frequency in Hz from the rising crossings at or after t_from."""
    rises = crossings(t, v, level, "rise")
    if t_from is not None:
        rises = rises[rises >= t_from]
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising crossings, need 2")
    return (len(rises) - 1) / (rises[-1] - rises[0])



def rise_time(t, v, low, high, t_from=None):
    """Mean 10-to-90% rise time of v between the levels low and high.

    Each rising crossing of 90% after t_from is paired with the last rising
    crossing of 10% before it.  A trace with no whole rising edge, or with
    high not above low, is an error.
    """
    if not high > low:
        raise ValueError(f"high level {high} must lie above low level {low}")
    bottom = low + 0.1 * (high - low)
    top = low + 0.9 * (high - low)
    starts = crossings(t, v, bottom, "rise")
    ends = crossings(t, v, top, "rise")
    if t_from is not None:
        ends = ends[ends >= t_from]
    times = []
    for end in ends:
        before = starts[starts < end]
        if len(before):
            times.append(end - before[-1])
    if not times:
        raise ValueError("no whole rising edge to time")
    return float(np.mean(times))

def _edge_times(times, label):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise ValueError(f"{label} edge times must be a finite 1-D list")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{label} edge times must increase")
    return times


def phase_errors(t_ref, t_fb):
    """Feedback minus reference edge time for each paired reference edge.

    Each reference rising edge is paired with the nearest feedback rising
    edge, provided it lies less than half a reference period away (median
    period of t_ref).  A reference edge with no such partner is left out.
    The result is positive when fb lags the reference.
    """
    t_ref = _edge_times(t_ref, "reference")
    t_fb = _edge_times(t_fb, "feedback")
    if len(t_ref) < 2 or len(t_fb) < 1:
        raise ValueError("need 2 reference edges and a feedback edge")
    half = 0.5 * float(np.median(np.diff(t_ref)))

    # find the nearest feedback edge either side
    after = np.clip(np.searchsorted(t_fb, t_ref), 0, len(t_fb) - 1)
    before = np.clip(after - 1, 0, len(t_fb) - 1)
    late = t_fb[after] - t_ref
    early = t_fb[before] - t_ref
    nearest = np.where(np.abs(early) < np.abs(late), early, late)

    errors = nearest[np.abs(nearest) < half]
    if len(errors) < 2:
        raise ValueError(f"{len(errors)} paired edges, need 2")
    return errors


def is_locked(errors, window=8, tolerance=5e-12):
    """1 when the last `window` errors all lie within tolerance of their mean, else 0."""
    errors = np.asarray(errors, dtype=float)
    if window < 1:
        raise ValueError("window must be at least 1")
    if len(errors) < window:
        raise ValueError(f"{len(errors)} errors, need {window}")
    last = errors[-window:]
    if not np.all(np.isfinite(last)):
        raise ValueError("non-finite phase error")
    return int(np.all(np.abs(last - last.mean()) <= tolerance))


def trend(errors):
    """Least-squares slope of the errors against their cycle number, per cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2:
        raise ValueError("need at least two phase errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("non-finite phase error")
    cycles = np.arange(len(errors), dtype=float)
    cycles -= cycles.mean()
    return float(np.sum(cycles * (errors - errors.mean())) / np.sum(cycles * cycles))


def high_in_windows(t, v, level, edges):
    """1 for each window [edges_k, edges_k+1) in which v reaches level, else 0.

    Both window ends are interpolated, so a flag that is high at an edge
    counts in the windows on both sides of it.
    """
    t, v = check_trace(t, v)
    edges = _edge_times(edges, "window")
    if len(edges) < 2:
        raise ValueError("need 2 window edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("windows reach outside the trace")
    flags = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = v[(t > start) & (t < stop)]
        ends = np.interp([start, stop], t, v)
        flags.append(int(max(np.max(ends), np.max(inside, initial=-np.inf)) >= level))
    return flags


def _whole_numbers(values, label):
    try:
        numbers = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{label} must be numbers") from None
    if numbers.ndim != 1 or not np.all(np.isfinite(numbers)) or np.any(numbers != np.round(numbers)):
        raise ValueError(f"{label} must be whole numbers")
    return [int(number) for number in numbers]


def lock_conditions(errors, counts, ndiv, flags, window=8, spread=5e-12, slope=0.5e-12):
    """The four lock conditions over the last `window` reference cycles.

    errors are the phase errors by cycle, counts the oscillator cycles in
    each fb period and flags 1 for each cycle in which pe_flag was high.
    Only the last `window` of each are judged.  Returns the figures and a
    flag for each condition, and `locked` = 1 when all four hold.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < window:
        raise ValueError(f"{errors.size} phase errors, need {window}")
    if len(counts) < window or len(flags) < window:
        raise ValueError(f"{len(counts)} counts and {len(flags)} flags, need {window} of each")
    if int(ndiv) != ndiv or ndiv < 1:
        raise ValueError(f"division ratio {ndiv} is not a positive whole number")
    last_counts = _whole_numbers(counts[-window:], "cycle counts")
    last_flags = _whole_numbers(flags[-window:], "pe_flag levels")
    if any(flag not in (0, 1) for flag in last_flags):
        raise ValueError("pe_flag levels must be 0 or 1")

    last = errors[-window:]
    slope_found = trend(last)
    offset = float(last.mean())
    deviation = float(np.max(np.abs(last - offset)))
    result = {
        "offset": offset,
        "deviation": deviation,
        "trend": slope_found,
        "spread_ok": deviation <= spread,
        "trend_ok": abs(slope_found) < slope,
        "counts_ok": all(count == ndiv for count in last_counts),
        "flag_ok": not any(last_flags),
    }
    result["locked"] = int(all(result[key] for key in ("spread_ok", "trend_ok", "counts_ok", "flag_ok")))
    return result


def locked(errors, counts, ndiv, flags, window=8):
    """1 when the loop meets all four lock conditions, else 0."""
    return lock_conditions(errors, counts, ndiv, flags, window)["locked"]


def count_cycles(t_osc_rises, t_fb_rises):
    """Oscillator rising edges in [fb_k, fb_k+1) for each successive fb pair."""
    t_osc = _edge_times(t_osc_rises, "oscillator")
    t_fb = _edge_times(t_fb_rises, "feedback")
    if len(t_fb) < 2:
        raise ValueError("need 2 feedback edges")
    counts = np.diff(np.searchsorted(t_osc, t_fb, side="left"))
    return [int(count) for count in counts]


def average_power(t, i_supply, vdd, t_from, t_to):
    """Mean power in W drawn from a supply of vdd over [t_from, t_to].

    ngspice gives i(vsource) negative while the source delivers current, so
    the power is -vdd * mean(i).  The mean is trapezoidal on the simulator's
    own time grid, with both window ends interpolated.
    """
    t, i_supply = check_trace(t, i_supply)
    if not t_to > t_from:
        raise ValueError("window must have t_to > t_from")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError("window reaches outside the trace")

    # clip the trace to the window
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    currents = np.concatenate(([np.interp(t_from, t, i_supply)], i_supply[inside],
                               [np.interp(t_to, t, i_supply)]))

    charge = float(np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times)))
    return -vdd * charge / (t_to - t_from)


def interval_means(t, v, bounds):
    """Mean of v over each interval between consecutive bounds.

    The means are trapezoidal on the simulator's own time grid, with both
    ends of each interval interpolated.  The bounds must increase and lie
    inside the trace.
    """
    t, v = check_trace(t, v)
    bounds = _edge_times(bounds, "interval")
    if len(bounds) < 2:
        raise ValueError("need at least two interval bounds")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError("intervals reach outside the trace")

    # integrate on a grid that holds every bound
    grid = np.union1d(t[(t > bounds[0]) & (t < bounds[-1])], bounds)
    values = np.interp(grid, t, v)
    steps = 0.5 * (values[1:] + values[:-1]) * np.diff(grid)
    integral = np.concatenate(([0.0], np.cumsum(steps)))
    at_bounds = np.interp(bounds, grid, integral)
    return np.diff(at_bounds) / np.diff(bounds)


def check_toggle(t, values, name, vdd, t_from, t_to, frequency, tolerance=0.01):
    """Swing and rising-edge count of output `name` over [t_from, t_to].

    values maps vector names to samples on the time grid t.  The output
    must fall below 10% and rise above 90% of vdd inside the window, and
    its rising crossings of vdd/2 there must number frequency * (t_to -
    t_from) within one edge plus `tolerance` of that number.  A missing
    vector or an output that fails either test raises ValueError naming
    the output; otherwise the lowest and highest level, the count and the
    expected count are returned.
    """
    if name not in values:
        raise ValueError(f"{name} was not saved")
    t, v = check_trace(t, values[name])
    if not t_to > t_from:
        raise ValueError("window must have t_to > t_from")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError("window reaches outside the trace")
    if not (vdd > 0 and frequency > 0):
        raise ValueError("vdd and frequency must be positive")

    # swing inside the window
    inside = v[(t >= t_from) & (t <= t_to)]
    ends = np.interp([t_from, t_to], t, v)
    low = float(min(np.min(ends), np.min(inside, initial=np.inf)))
    high = float(max(np.max(ends), np.max(inside, initial=-np.inf)))
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise ValueError(f"{name} does not toggle: it stays between {low:.3f} and {high:.3f} V "
                         f"from {t_from * 1e9:.3f} to {t_to * 1e9:.3f} ns")

    # rising edges against the expected frequency
    rises = crossings(t, v, vdd / 2, "rise")
    count = int(np.count_nonzero((rises >= t_from) & (rises < t_to)))
    expected = frequency * (t_to - t_from)
    if abs(count - expected) > 1 + tolerance * expected:
        raise ValueError(f"{name} gives {count} rising edges from {t_from * 1e9:.3f} to "
                         f"{t_to * 1e9:.3f} ns, expected {expected:.1f} at "
                         f"{frequency / 1e9:.4g} GHz")
    return {"low": low, "high": high, "rises": count, "expected": expected}
