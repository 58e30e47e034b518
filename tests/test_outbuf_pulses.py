"""Output buffer pulse measurement tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "outbuf"
sys.path.insert(0, str(ROOT / "benches"))

import outbuf_pulses  # noqa: E402
from outbuf_pulses import PulseError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.2
PERIOD = 1 / 2.6e9
HALF = PERIOD / 2
EDGE = 20 * PS


def grid(stop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * PS, 1.5 * PS, int(2 * stop / PS))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def train(first, count, high, period=PERIOD):
    """(rise, fall) mid-rail times of `count` pulses of width `high`."""
    return [(first + k * period, first + k * period + high) for k in range(count)]


def trace(time, pulses, bumps=(), vdd=VDD):
    """Trapezoid pulses crossing vdd/2 at the given times, plus triangular bumps.

    A bump is (start, width, peak): from the low rail up to `peak` and back,
    or down from the high rail to `peak` when it starts inside a pulse.
    """
    corners, levels = [0.0], [0.0]
    for rise, fall in pulses:
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, vdd, vdd, 0.0]
    v = np.interp(time, corners, levels)
    for start, width, peak in bumps:
        base = np.interp(start, corners, levels)
        v += np.interp(time, [start, start + width / 2, start + width], [0.0, peak - base, 0.0])
    return v


def measure(time, v):
    return outbuf_pulses.pulses(outbuf_pulses.edges(time, v, VDD))


def worst(found):
    return outbuf_pulses.narrowest(found)


# one output

def test_one_narrow_pulse_gives_its_width():
    time = grid(6 * NS)
    pulses = train(1 * NS, 10, 188 * PS)
    pulses[4] = (pulses[4][0], pulses[4][0] + 150 * PS)
    pct, name, level, start = worst({"i_p": measure(time, trace(time, pulses))})
    print(f"narrow pulse: {pct:.4f}% {level} at {start / NS:.4f} ns")
    assert pct == pytest.approx(150 / (HALF / PS) * 100, abs=1e-6)
    assert level == "high"
    assert start == pytest.approx(pulses[4][0], abs=1e-15)


def test_narrow_low_gap_is_found():
    time = grid(6 * NS)
    pulses = train(1 * NS, 10, 188 * PS)
    shifted = [(rise - 76 * PS, fall - 76 * PS) if index >= 6 else (rise, fall)
               for index, (rise, fall) in enumerate(pulses)]
    pct, name, level, start = worst({"i_p": measure(time, trace(time, shifted))})
    gap = shifted[6][0] - shifted[5][1]
    print(f"narrow gap: {gap / PS:.1f} ps gives {pct:.4f}% {level}")
    assert pct == pytest.approx(gap / HALF * 100, abs=1e-6)
    assert level == "low"


@pytest.mark.parametrize("duty, level", [(0.4, "high"), (0.6, "low")])
def test_duty_picks_the_shorter_level(duty, level):
    time = grid(6 * NS)
    found = measure(time, trace(time, train(1 * NS, 10, duty * PERIOD)))
    pct, name, found_level, start = worst({"q_n": found})
    print(f"duty {duty}: {pct:.4f}% {found_level}, {len(found)} pulses and gaps")
    assert pct == pytest.approx(80.0, abs=1e-6)
    assert found_level == level
    assert sum(1 for item in found if item[0] == "high") == 10
    assert sum(1 for item in found if item[0] == "low") == 9


def test_edges_crossing_twice_are_read_at_their_narrowest():
    time = grid(3 * NS)
    rise, fall = 1 * NS, 1.2 * NS
    corners = [0, rise, rise + 10 * PS, rise + 30 * PS, rise + 50 * PS,
               fall, fall + 10 * PS, fall + 30 * PS, fall + 50 * PS]
    levels = [0, 0, 0.55 * VDD, 0.45 * VDD, VDD, VDD, 0.45 * VDD, 0.55 * VDD, 0]
    pct, name, level, start = worst({"i_p": measure(time, np.interp(time, corners, levels))})
    last_rise = rise + 30 * PS + 20 * PS * 0.05 / 0.55
    first_fall = fall + 10 * PS * 0.5 / 0.55
    width = first_fall - last_rise
    print(f"edges crossing twice: {pct:.3f}%, expected {width / HALF * 100:.3f}%")
    assert pct == pytest.approx(width / HALF * 100, abs=0.5)


def test_runt_from_low_rail_counts_zero():
    time = grid(6 * NS)
    pulses = train(1 * NS, 10, 188 * PS)
    v = trace(time, pulses, bumps=[(pulses[-1][1] + 1 * NS, 150 * PS, 0.8 * VDD)])
    pct, name, level, start = worst({"i_n": measure(time, v)})
    print(f"runt to 80%: {pct}% {level} at {start / NS:.4f} ns")
    assert pct == 0
    assert level == "high"
    assert start == pytest.approx(pulses[-1][1] + 1 * NS, abs=15 * PS)


def test_runt_from_high_rail_counts_zero():
    time = grid(6 * NS)
    pulses = train(1 * NS, 10, 188 * PS)
    v = trace(time, pulses, bumps=[(pulses[3][0] + 60 * PS, 60 * PS, 0.3 * VDD)])
    pct, name, level, start = worst({"i_n": measure(time, v)})
    print(f"dip to 30%: {pct}% {level}")
    assert pct == 0
    assert level == "low"


def test_small_bump_on_low_rail_is_not_a_pulse():
    time = grid(6 * NS)
    pulses = train(1 * NS, 10, 188 * PS)
    v = trace(time, pulses, bumps=[(pulses[-1][1] + 1 * NS, 150 * PS, 0.08 * VDD)])
    found = measure(time, v)
    print(f"bump to 8%: {len(found)} pulses and gaps")
    assert len(found) == 19
    assert worst({"i_p": found})[0] == pytest.approx(188 / (HALF / PS) * 100, abs=1e-6)


def test_trace_must_start_and_end_low():
    time = grid(3 * NS)
    v = trace(time, [(1 * NS, 5 * NS)])
    with pytest.raises(PulseError):
        outbuf_pulses.edges(time, v, VDD)
    with pytest.raises(PulseError):
        outbuf_pulses.edges(time, VDD - trace(time, [(1 * NS, 2 * NS)]), VDD)


# worst of several outputs

@pytest.mark.parametrize("names", [("i_p", "q_p"), ("q_p", "i_p")])
def test_worst_output_is_picked_in_either_order(names):
    time = grid(6 * NS)
    wide = train(1 * NS, 10, 0.45 * PERIOD)
    narrow = train(1 * NS, 10, 0.45 * PERIOD)
    narrow[7] = (narrow[7][0], narrow[7][0] + 0.35 * PERIOD)
    found = {names[0]: measure(time, trace(time, wide)),
             names[1]: measure(time, trace(time, narrow))}
    pct, name, level, start = worst(found)
    print(f"{names}: {pct:.4f}% on {name}")
    assert pct == pytest.approx(70.0, abs=1e-6)
    assert name == names[1]


def test_no_pulse_at_all_fails():
    with pytest.raises(PulseError):
        worst({"i_p": [], "i_n": []})


# starts and stops

def test_output_must_start_and_stop_with_out_en():
    time = grid(12 * NS)
    out_en = trace(time, [(1 * NS, 4 * NS), (7 * NS, 10 * NS)])
    rises, falls = outbuf_pulses.enable_edges(time, out_en, VDD)
    assert np.allclose(rises, [1 * NS, 7 * NS], atol=1e-15)

    # run in both enables
    good = train(2 * NS, 7, 188 * PS) + train(8 * NS, 7, 188 * PS)
    items = outbuf_pulses.edges(time, trace(time, good), VDD)
    outbuf_pulses.check_bursts("i_p", items, rises, falls, time[-1])

    # miss the second enable
    items = outbuf_pulses.edges(time, trace(time, good[:7]), VDD)
    with pytest.raises(PulseError, match="no pulse"):
        outbuf_pulses.check_bursts("i_p", items, rises, falls, time[-1])

    # run on after the first disable
    items = outbuf_pulses.edges(time, trace(time, train(2 * NS, 14, 188 * PS)), VDD)
    with pytest.raises(PulseError, match="still rises"):
        outbuf_pulses.check_bursts("i_p", items, rises, falls, time[-1])


def test_out_en_must_alternate():
    time = grid(4 * NS)
    with pytest.raises(PulseError):
        outbuf_pulses.enable_edges(time, VDD - trace(time, [(1 * NS, 2 * NS)]), VDD)


# run files

def write_run(path, time, columns):
    header = "time " + " ".join(outbuf_pulses.VECTORS)
    np.savetxt(path, np.column_stack([time] + columns), fmt="%.10e", header=header, comments="")


def good_run(path, narrow=None):
    """Two enables with clean bursts on all four outputs; `narrow` shortens one q_p pulse."""
    time = grid(12 * NS)
    columns = []
    for index in range(4):
        delay = index * PERIOD / 4
        pulses = train(2 * NS + delay, 7, 188 * PS) + train(8 * NS + delay, 7, 188 * PS)
        if narrow is not None and index == 2:
            pulses[9] = (pulses[9][0], pulses[9][0] + narrow)
        columns.append(trace(time, pulses))
    columns.append(trace(time, [(1 * NS, 4 * NS), (7 * NS, 10 * NS)]))
    columns.append(np.interp(time, [0.5 * NS - EDGE / 2, 0.5 * NS + EDGE / 2], [VDD, 0.0]))
    write_run(path, time, columns)


def test_main_reads_both_runs(tmp_path, capsys):
    good_run(tmp_path / "outbuf_coarse.txt")
    good_run(tmp_path / "outbuf_fine.txt", narrow=170 * PS)
    pct = outbuf_pulses.main(tmp_path, VDD)
    printed = capsys.readouterr().out
    print(printed)
    assert pct == pytest.approx(170 / (HALF / PS) * 100, abs=1e-3)
    assert f"min_pulse_pct = {pct:.3f}" in printed
    assert "toggles = 8" in printed
    assert "pulses_measured = 112" in printed
    assert "narrowest of all: high pulse on q_p" in printed


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "short_row.txt", "header_only.txt",
                                  "other_vectors.txt"])
def test_main_rejects_bad_file(tmp_path, case):
    good_run(tmp_path / "outbuf_coarse.txt")
    (tmp_path / "outbuf_fine.txt").write_bytes((CASES / case).read_bytes())
    print(f"reading {case}")
    with pytest.raises(ValueError):
        outbuf_pulses.main(tmp_path, VDD)


def test_main_needs_both_files(tmp_path):
    good_run(tmp_path / "outbuf_coarse.txt")
    with pytest.raises(OSError):
        outbuf_pulses.main(tmp_path, VDD)


def test_script_exits_non_zero_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "outbuf_pulses.py"), str(tmp_path), "1.2"],
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1
    assert "outbuf_coarse.txt" in done.stderr
