"""Waveform measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import waves  # noqa: E402

PS = 1e-12
NS = 1e-9


def uneven_grid(stop, low, high, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(2 * stop / low))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def square(time, period, width, delay, edge):
    """Trapezoid clock from 0 to 1 that crosses 0.5 at mid-edge."""
    corners, levels = [], []
    for start in delay + period * np.arange(int(time[-1] / period) + 1):
        corners += [start - edge / 2, start + edge / 2,
                    start + width - edge / 2, start + width + edge / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    return np.interp(time, corners, levels)


# wrdata reader

def test_read_paired_layout():
    time, values = waves.read_wrdata(CASES / "wrdata_paired.txt", ["v(a)", "v(b)"])
    print(f"paired: {len(time)} rows")
    assert len(time) == 17
    assert time[-1] == pytest.approx(4 * NS)
    assert np.allclose(values["v(a)"], time / NS)
    assert np.allclose(values["v(b)"], -2 * values["v(a)"])


def test_read_single_scale_with_header():
    time, values = waves.read_wrdata(CASES / "wrdata_single.txt", ["v(a)", "v(b)"])
    paired_time, paired = waves.read_wrdata(CASES / "wrdata_paired.txt", ["v(a)", "v(b)"])
    print(f"single scale: {len(time)} rows")
    assert np.array_equal(time, paired_time)
    assert np.array_equal(values["v(a)"], paired["v(a)"])
    assert np.array_equal(values["v(b)"], paired["v(b)"])


def test_read_missing_file_fails():
    with pytest.raises(OSError):
        waves.read_wrdata(CASES / "no_such_file.txt", ["v(a)", "v(b)"])


@pytest.mark.parametrize("name", [
    "wrdata_empty.txt",
    "wrdata_garbled.txt",
    "wrdata_short_row.txt",
    "wrdata_time_mismatch.txt",
])
def test_read_bad_file_fails(name):
    print(f"reading {name}")
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / name, ["v(a)", "v(b)"])


def test_read_wrong_names_fail():
    # header names a vector that was not asked for
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "wrdata_single.txt", ["v(a)", "v(c)"])

    # one vector asked of a two-vector file
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "wrdata_paired.txt", ["v(a)"])


# crossings

def test_crossings_quarter_duty_square():
    time = uneven_grid(10 * NS, 1 * PS, 7 * PS, seed=1)
    clock = square(time, 1 * NS, 250 * PS, 100 * PS, 40 * PS)
    rises = waves.crossings(time, clock, 0.5, "rise")
    falls = waves.crossings(time, clock, 0.5, "fall")
    print(f"{len(rises)} rises, {len(falls)} falls, high {(falls[0] - rises[0]) / PS:.3f} ps")
    assert len(rises) == 10 and len(falls) == 10
    assert rises == pytest.approx(100 * PS + np.arange(10) * NS, abs=0.01 * PS)
    assert falls - rises == pytest.approx(np.full(10, 250 * PS), abs=0.01 * PS)
    assert rises[1:] - falls[:-1] == pytest.approx(np.full(9, 750 * PS), abs=0.01 * PS)


def test_crossings_sample_on_level_counted_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    level = np.array([0.0, 0.5, 0.5, 1.0, 0.0])
    assert list(waves.crossings(time, level, 0.5, "rise")) == [1.0]
    assert list(waves.crossings(time, level, 0.5, "fall")) == [3.5]


def test_crossings_bad_edge_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        waves.crossings(time, time, 0.5, "rising")


# frequency

def test_frequency_uneven_sine():
    time = uneven_grid(4 * NS, 2 * PS, 12 * PS, seed=2)
    sine = 0.6 + 0.6 * np.sin(2 * np.pi * 5e9 * time + 0.3)
    measured = waves.frequency(time, sine, 0.6)
    print(f"5 GHz sine gives {measured / 1e9:.5f} GHz")
    assert measured == pytest.approx(5e9, rel=1e-3)


def test_frequency_from_start_time():
    # 2 GHz up to 2 ns, then 5 GHz, phase continuous
    time = uneven_grid(6 * NS, 1 * PS, 5 * PS, seed=3)
    phase = np.where(time < 2 * NS, 2e9 * time, 4 + 5e9 * (time - 2 * NS))
    sine = np.sin(2 * np.pi * phase + 0.1)
    early = waves.frequency(time, sine, 0.0, t_from=None)
    late = waves.frequency(time, sine, 0.0, t_from=2.1 * NS)
    print(f"whole trace {early / 1e9:.4f} GHz, after 2.1 ns {late / 1e9:.4f} GHz")
    assert late == pytest.approx(5e9, rel=1e-3)
    assert early < 4.5e9


def test_frequency_needs_two_rises():
    time = np.linspace(0, 1 * NS, 101)
    with pytest.raises(ValueError):
        waves.frequency(time, np.zeros_like(time), 0.5)
    with pytest.raises(ValueError):
        waves.frequency(time, time / NS, 0.5)


# phase errors

REF = 1 * NS + 5 * NS * np.arange(10)


def test_phase_errors_fb_lagging_is_positive():
    errors = waves.phase_errors(REF, REF + 30 * PS)
    print(f"fb late 30 ps gives {errors[0] / PS:+.3f} ps")
    assert errors == pytest.approx(np.full(10, 30 * PS), abs=1e-3 * PS)


def test_phase_errors_fb_leading_is_negative():
    errors = waves.phase_errors(REF, REF - 30 * PS)
    assert errors == pytest.approx(np.full(10, -30 * PS), abs=1e-3 * PS)


def test_phase_errors_pick_nearest_either_side():
    fb = np.sort(np.concatenate((REF - 10 * PS, REF + 20 * PS)))
    assert waves.phase_errors(REF, fb) == pytest.approx(np.full(10, -10 * PS), abs=1e-3 * PS)

    fb = np.sort(np.concatenate((REF - 20 * PS, REF + 10 * PS)))
    assert waves.phase_errors(REF, fb) == pytest.approx(np.full(10, 10 * PS), abs=1e-3 * PS)


def test_phase_errors_skip_edges_beyond_half_period():
    # three missing fb edges leave their reference edges over half a period from any
    fb = np.delete(REF + 30 * PS, [3, 4, 5])
    errors = waves.phase_errors(REF, fb)
    print(f"{len(errors)} of {len(REF)} reference edges paired")
    assert len(errors) == 7
    assert errors == pytest.approx(np.full(7, 30 * PS), abs=1e-3 * PS)


def test_phase_errors_need_two_pairs():
    with pytest.raises(ValueError):
        waves.phase_errors(REF, REF[:1] + 30 * PS)
    with pytest.raises(ValueError):
        waves.phase_errors(REF, REF[-1:] + 10 * NS)


# lock test

def test_is_locked_settled():
    errors = np.concatenate((np.linspace(30, 5, 32), 2 + 4.9 * (-1.0) ** np.arange(8))) * PS
    assert waves.is_locked(errors) == 1


def test_is_locked_outlier_either_end_of_window():
    base = np.concatenate((np.full(32, 30.0), np.full(8, 2.0)))
    for position in (-8, -1):
        errors = base.copy()
        errors[position] = 14.0
        print(f"outlier at {position}: locked = {waves.is_locked(errors * PS)}")
        assert waves.is_locked(errors * PS) == 0

    # an outlier just before the window is ignored
    errors = base.copy()
    errors[-9] = 14.0
    assert waves.is_locked(errors * PS) == 1


def test_is_locked_tolerance_edge():
    assert waves.is_locked(np.tile([-4.9, 4.9], 4) * PS) == 1
    assert waves.is_locked(np.tile([-5.1, 5.1], 4) * PS) == 0


def test_is_locked_needs_window():
    with pytest.raises(ValueError):
        waves.is_locked(np.zeros(7))


# cycle count

def test_count_cycles():
    oscillator = 30 * PS + 200 * PS * np.arange(130)
    fb = oscillator[[0, 25, 51, 75, 100, 125]] + 3 * PS
    counts = waves.count_cycles(oscillator, fb)
    print(f"counts {counts}")
    assert counts == [25, 26, 24, 25, 25]


def test_count_cycles_need_two_fb_edges():
    with pytest.raises(ValueError):
        waves.count_cycles(np.arange(10.0), [3.5])



# output toggle

def output_clock(frequency, stop=60 * NS, vdd=1.2):
    time = uneven_grid(stop, 1 * PS, 8 * PS, seed=6)
    period = 1 / frequency
    return time, vdd * square(time, period, period / 2, 0.3 * period, 20 * PS)


def test_check_toggle_counts_rising_edges():
    time, clock = output_clock(2.6e9)
    result = waves.check_toggle(time, {"i_p": clock}, "i_p", 1.2, 5 * NS, 55 * NS, 2.6e9)
    print(f"toggle: {result}")
    assert result["rises"] == 130
    assert result["expected"] == pytest.approx(130)
    assert result["low"] == pytest.approx(0.0, abs=1e-9)
    assert result["high"] == pytest.approx(1.2)


@pytest.mark.parametrize("frequency, expected", [(1.3e9, 2.6e9), (5.2e9, 2.6e9), (2.5e9, 2.6e9)])
def test_check_toggle_wrong_frequency_fails(frequency, expected):
    time, clock = output_clock(frequency)
    with pytest.raises(ValueError, match="rising edges"):
        waves.check_toggle(time, {"q_p": clock}, "q_p", 1.2, 5 * NS, 55 * NS, expected)


def test_check_toggle_mid_rail_fails():
    # a small swing about mid-rail crosses vdd/2 at the right rate but never reaches a rail
    time = uneven_grid(60 * NS, 1 * PS, 8 * PS, seed=7)
    ripple = 0.6 + 0.2 * np.sin(2 * np.pi * 2.6e9 * time)
    with pytest.raises(ValueError, match="does not toggle"):
        waves.check_toggle(time, {"i_p": ripple}, "i_p", 1.2, 5 * NS, 55 * NS, 2.6e9)


def test_check_toggle_stuck_low_fails():
    time = uneven_grid(60 * NS, 1 * PS, 8 * PS, seed=8)
    with pytest.raises(ValueError, match="q_p does not toggle"):
        waves.check_toggle(time, {"q_p": np.full_like(time, 0.01)}, "q_p", 1.2, 5 * NS, 55 * NS,
                           2.6e9)


def test_check_toggle_missing_vector_fails():
    time, clock = output_clock(2.6e9)
    with pytest.raises(ValueError, match="q_p was not saved"):
        waves.check_toggle(time, {"i_p": clock}, "q_p", 1.2, 5 * NS, 55 * NS, 2.6e9)


def test_check_toggle_window_outside_trace_fails():
    time, clock = output_clock(2.6e9)
    with pytest.raises(ValueError):
        waves.check_toggle(time, {"i_p": clock}, "i_p", 1.2, 5 * NS, 65 * NS, 2.6e9)
    with pytest.raises(ValueError):
        waves.check_toggle(time, {"i_p": clock}, "i_p", 1.2, 55 * NS, 5 * NS, 2.6e9)


# supply power

def test_average_power_sign_and_size():
    time = uneven_grid(10 * NS, 1 * PS, 20 * PS, seed=4)
    drawn = np.full_like(time, -1e-3)
    power = waves.average_power(time, drawn, 1.2, 1 * NS, 9 * NS)
    print(f"1 mA from 1.2 V gives {power * 1e3:.6f} mW")
    assert power == pytest.approx(1.2e-3, rel=1e-9)
    assert waves.average_power(time, -drawn, 1.2, 1 * NS, 9 * NS) == pytest.approx(-1.2e-3)


def test_average_power_ramp_window():
    time = uneven_grid(10 * NS, 1 * PS, 20 * PS, seed=5)
    drawn = -2e-3 * time / (10 * NS)
    assert waves.average_power(time, drawn, 1.2, 0.0, 5 * NS) == pytest.approx(0.6e-3, rel=1e-6)
    assert waves.average_power(time, drawn, 1.2, 2.5 * NS, 7.5 * NS) == pytest.approx(1.2e-3, rel=1e-6)


def test_average_power_weights_uneven_steps():
    # 1 mA on 10 samples, then 3 mA on 1000 samples of the same span
    first = np.linspace(0, 5 * NS, 10)
    second = np.linspace(5 * NS + 1 * PS, 10 * NS, 1000)
    time = np.concatenate((first, second))
    drawn = np.where(time < 5 * NS + 0.5 * PS, -1e-3, -3e-3)
    power = waves.average_power(time, drawn, 1.0, 0.0, 10 * NS)
    print(f"uneven step gives {power * 1e3:.4f} mW")
    assert power == pytest.approx(2e-3, rel=1e-3)


def test_average_power_bad_window_fails():
    time = np.linspace(0, 10 * NS, 101)
    drawn = np.full_like(time, -1e-3)
    with pytest.raises(ValueError):
        waves.average_power(time, drawn, 1.2, 5 * NS, 5 * NS)
    with pytest.raises(ValueError):
        waves.average_power(time, drawn, 1.2, 1 * NS, 11 * NS)


# interval means

def test_interval_means_drop_whole_cycles_of_ripple():
    # 0.2 V with 10 mV of 1 GHz ripple on a 100 mV/us ramp, read over 1 ns steps
    time = uneven_grid(10 * NS, 1 * PS, 4 * PS, seed=6)
    level = 0.2 + 0.01 * np.sin(2 * np.pi * 1e9 * time) + 1e5 * time
    means = waves.interval_means(time, level, np.arange(1, 10) * NS)
    print(means)
    assert means == pytest.approx(0.2 + 1e5 * (np.arange(1, 9) + 0.5) * NS, abs=2e-6)


def test_interval_means_bad_bounds_fail():
    time = np.linspace(0, 10 * NS, 101)
    level = np.ones_like(time)
    with pytest.raises(ValueError):
        waves.interval_means(time, level, [1 * NS])
    with pytest.raises(ValueError):
        waves.interval_means(time, level, [2 * NS, 1 * NS, 3 * NS])
    with pytest.raises(ValueError):
        waves.interval_means(time, level, [5 * NS, 11 * NS])
    with pytest.raises(ValueError):
        waves.interval_means(time, np.where(time > 5 * NS, np.nan, level), [1 * NS, 2 * NS])


# lock criterion

SETTLED = np.concatenate((30 * np.exp(-np.arange(32) / 6), 2 + 3 * (-1.0) ** np.arange(8))) * PS
RIGHT = [25] * 10
CLEAR = [0] * 10


def test_trend_known_slope_both_signs():
    ramp = (3 + 0.7 * np.arange(8)) * PS
    rising, falling = waves.trend(ramp), waves.trend(ramp[::-1])
    print(f"trend {rising / PS:+.4f} and {falling / PS:+.4f} ps a cycle")
    assert rising == pytest.approx(0.7 * PS, rel=1e-9)
    assert falling == pytest.approx(-0.7 * PS, rel=1e-9)


def test_locked_settled_trajectory():
    conditions = waves.lock_conditions(SETTLED, RIGHT, 25, CLEAR)
    print(f"settled: offset {conditions['offset'] / PS:.3f} ps, "
          f"deviation {conditions['deviation'] / PS:.3f} ps, trend {conditions['trend'] / PS:+.3f} ps")
    assert conditions["locked"] == 1
    assert conditions["offset"] == pytest.approx(2 * PS, abs=1e-3 * PS)
    assert waves.locked(SETTLED, RIGHT, 25, CLEAR) == 1


@pytest.mark.parametrize("slope", [0.7, -0.7])
def test_locked_ramp_fails_either_sign(slope):
    errors = np.concatenate((np.full(32, 30.0), 10 + slope * np.arange(8))) * PS
    conditions = waves.lock_conditions(errors, RIGHT, 25, CLEAR)
    print(f"ramp {slope:+.1f} ps a cycle: deviation {conditions['deviation'] / PS:.2f} ps, "
          f"locked {conditions['locked']}")
    assert conditions["spread_ok"] and not conditions["trend_ok"]
    assert conditions["locked"] == 0


@pytest.mark.parametrize("slope", [0.4, -0.4])
def test_locked_slow_ramp_passes_either_sign(slope):
    errors = np.concatenate((np.full(32, 30.0), 10 + slope * np.arange(8))) * PS
    assert waves.locked(errors, RIGHT, 25, CLEAR) == 1


def test_locked_wide_spread_fails():
    errors = np.concatenate((np.full(32, 30.0), 2 + 6 * (-1.0) ** np.arange(8))) * PS
    conditions = waves.lock_conditions(errors, RIGHT, 25, CLEAR)
    print(f"+-6 ps: deviation {conditions['deviation'] / PS:.2f} ps, trend {conditions['trend'] / PS:+.3f}")
    assert not conditions["spread_ok"]
    assert conditions["locked"] == 0


def test_locked_wrong_count_fails_anywhere_in_window():
    for position, expected in ((-8, 0), (-1, 0), (-9, 1)):
        counts = list(RIGHT)
        counts[position] = 24
        print(f"count 24 at {position}: locked = {waves.locked(SETTLED, counts, 25, CLEAR)}")
        assert waves.locked(SETTLED, counts, 25, CLEAR) == expected
    assert waves.locked(SETTLED, [26] * 8, 25, CLEAR) == 0
    assert waves.locked(SETTLED, [26] * 8, 26, CLEAR) == 1


def test_locked_flag_pulse_fails_anywhere_in_window():
    for position, expected in ((-8, 0), (-1, 0), (-9, 1)):
        flags = list(CLEAR)
        flags[position] = 1
        print(f"pe_flag at {position}: locked = {waves.locked(SETTLED, RIGHT, 25, flags)}")
        assert waves.locked(SETTLED, RIGHT, 25, flags) == expected


@pytest.mark.parametrize("errors, counts, ndiv, flags", [
    (SETTLED[-7:], RIGHT, 25, CLEAR),
    (np.where(np.arange(40) == 37, np.nan, SETTLED), RIGHT, 25, CLEAR),
    (SETTLED, RIGHT[:7], 25, CLEAR),
    (SETTLED, RIGHT, 25, CLEAR[:7]),
    (SETTLED, [25.5] * 8, 25, CLEAR),
    (SETTLED, ["25"] * 7 + ["x"], 25, CLEAR),
    (SETTLED, RIGHT, 25, [2] * 8),
    (SETTLED, RIGHT, 25.5, CLEAR),
    (["garbled"] * 8, RIGHT, 25, CLEAR),
])
def test_locked_bad_input_fails(errors, counts, ndiv, flags):
    with pytest.raises(ValueError):
        waves.locked(errors, counts, ndiv, flags)


# flag per window

def test_high_in_windows():
    time = np.linspace(0, 10 * NS, 1001)
    flag = np.where((time > 4.3 * NS) & (time < 4.4 * NS), 1.2, 0.0)
    edges = np.arange(1, 10) * NS
    found = waves.high_in_windows(time, flag, 0.6, edges)
    print(f"pulse at 4.3 ns found in windows {found}")
    assert found == [0, 0, 0, 1, 0, 0, 0, 0]
    assert waves.high_in_windows(time, 1.2 - flag, 0.6, edges) == [1] * 8


def test_high_in_windows_outside_trace_fails():
    time = np.linspace(0, 10 * NS, 1001)
    with pytest.raises(ValueError):
        waves.high_in_windows(time, np.zeros_like(time), 0.6, [5 * NS, 11 * NS])
    with pytest.raises(ValueError):
        waves.high_in_windows(time, np.zeros_like(time), 0.6, [5 * NS])


# rise time

def test_rise_time_of_trapezoid_clock():
    time = uneven_grid(10 * NS, 0.5 * PS, 1.5 * PS, 7)
    clock = square(time, 1 * NS, 0.5 * NS, 0.2 * NS, 40 * PS)
    # a linear 0-to-1 edge of 40 ps spends 32 ps from 10 to 90%
    assert waves.rise_time(time, clock, 0.0, 1.0) == pytest.approx(32 * PS, abs=0.3 * PS)
    doubled = square(time, 1 * NS, 0.5 * NS, 0.2 * NS, 80 * PS)
    assert waves.rise_time(time, doubled, 0.0, 1.0) == pytest.approx(64 * PS, abs=0.3 * PS)


def test_rise_time_ignores_falling_edges():
    time = np.linspace(0, 4 * NS, 40001)
    # slow rises, fast falls
    phase = (time % NS) / NS
    ramp = np.clip(np.where(phase < 0.5, (phase - 0.1) / 0.05, (0.95 - phase) / 0.005), 0, 1)
    assert waves.rise_time(time, ramp, 0.0, 1.0) == pytest.approx(40 * PS, rel=0.01)
    assert waves.rise_time(time, 1 - ramp, 0.0, 1.0) == pytest.approx(4 * PS, rel=0.05)


def test_rise_time_from_start_time():
    time = np.linspace(0, 3 * NS, 30001)
    first = np.clip((time - 0.5 * NS) / (100 * PS), 0, 1) * (time < 1.5 * NS)
    second = np.clip((time - 2 * NS) / (50 * PS), 0, 1)
    trace = first + second
    assert waves.rise_time(time, trace, 0.0, 1.0, t_from=1.8 * NS) == pytest.approx(40 * PS, rel=0.01)


@pytest.mark.parametrize("low, high", [(1.0, 0.0), (0.5, 0.5)])
def test_rise_time_bad_levels_fail(low, high):
    time = np.linspace(0, 1 * NS, 101)
    with pytest.raises(ValueError):
        waves.rise_time(time, time / NS, low, high)


def test_rise_time_needs_an_edge():
    time = np.linspace(0, 1 * NS, 101)
    with pytest.raises(ValueError):
        waves.rise_time(time, np.zeros_like(time), 0.0, 1.0)
    with pytest.raises(ValueError):
        waves.rise_time(time, np.full_like(time, np.nan), 0.0, 1.0)
