"""Measurement code of the block fit and the model deck"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = Path(__file__).resolve().parent / "cases"

from model import deck, fit  # noqa: E402
from model.sim import BenchError  # noqa: E402


# tuning curve

def test_tuning_fit_recovers_a_known_quadratic():
    poly = [5.2e9, -280e6, -80e6]
    points = [[v, fit.tuning(poly, 0.6, v)] for v in (0.5, 0.6, 0.7)]
    assert fit.fit_tuning(points, 0.6) == pytest.approx(poly, rel=1e-9)


@pytest.mark.parametrize("points", [[[0.5, 5.2e9], [0.7, 5.1e9]],
                                    [[0.5, 5.2e9], [0.5, 5.21e9], [0.7, 5.1e9]],
                                    [[0.5, 5.2e9], [0.6, float("nan")], [0.7, 5.1e9]],
                                    [[0.5, 5.2e9, 1.0], [0.6, 5.1e9, 1.0], [0.7, 5.0e9, 1.0]]])
def test_tuning_fit_refuses_short_or_garbled_points(points):
    with pytest.raises(BenchError):
        fit.fit_tuning(points, 0.6)


def test_lock_voltage_and_slope():
    poly = [5.19e9, -280e6, -80e6]
    vlock, slope = fit.lock_voltage(poly, 0.6, 5.2e9)
    assert fit.tuning(poly, 0.6, vlock) == pytest.approx(5.2e9, rel=1e-12)
    assert vlock < 0.6
    assert slope == pytest.approx(-280e6 + 2 * -80e6 * (vlock - 0.6), rel=1e-9)
    vlock, slope = fit.lock_voltage([5.19e9, -250e6, 0.0], 0.6, 5.2e9)
    assert vlock == pytest.approx(0.56, abs=1e-12) and slope == -250e6


def test_lock_voltage_fails_when_the_curve_never_reaches_the_target():
    with pytest.raises(BenchError):
        fit.lock_voltage([5.0e9, -10e6, -100e6], 0.6, 5.2e9)


# pump trim

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_icp_code_nearest_the_product(order):
    currents = [150e-6, 200e-6, 250e-6, 300e-6][::order]
    expected = {165e6: 300e-6, 250e6: 200e-6, 200e6: 250e-6, 400e6: 150e-6, 320e6: 150e-6}
    for kvco, current in expected.items():
        code = fit.choose_icp_code(currents, -kvco, target=50e3)
        assert currents[code] == current, kvco
    for kvco, current in {300e6: 250e-6, 240e6: 300e-6, 430e6: 200e-6, 600e6: 150e-6}.items():
        code = fit.choose_icp_code(currents, -kvco, target=80e3)
        assert currents[code] == current, kvco


def test_icp_code_refuses_no_gain():
    with pytest.raises(BenchError):
        fit.choose_icp_code([150e-6, 200e-6], 0.0)
    with pytest.raises(BenchError):
        fit.choose_icp_code([], -250e6)


PUMP_LOG = "\n".join(f"pump code {code} up {(150 + 50 * code) * 1.01e-6:.6e}\n"
                     f"pump code {code} dn {-(150 + 50 * code) * 0.99e-6:.6e}" for code in range(4))


def test_pump_log_is_read_with_the_sink_positive():
    currents = fit.read_pump("noise\n" + PUMP_LOG + "\nmore", 0.6)
    assert currents[1] == pytest.approx((202e-6, 198e-6))
    assert currents[3] == pytest.approx((303e-6, 297e-6))


@pytest.mark.parametrize("text", [PUMP_LOG.replace("pump code 2 dn", "pump code 2 xx"),
                                  PUMP_LOG.replace("pump code 0 up 1.515", "pump code 0 up 1,515"),
                                  PUMP_LOG.replace("pump code 3 up 3.03", "pump code 3 up -3.03"),
                                  ""])
def test_pump_log_missing_garbled_or_dead_fails(text):
    with pytest.raises(BenchError):
        fit.read_pump(text, 0.6)


# small-signal fits

def test_filter_fit_recovers_r1_c1_c2():
    frequency = np.logspace(4, 8.5, 40)
    s = 2j * np.pi * frequency
    measured = fit.filter_admittance(s, 9.1e3, 27.3e-12, 1.79e-12)
    (r1, c1, c2), rms = fit.fit_admittance(frequency, measured, fit.filter_admittance, (9e3, 25e-12, 3e-12))
    assert (r1, c1, c2) == pytest.approx((9.1e3, 27.3e-12, 1.79e-12), rel=1e-4)
    assert rms < 1e-6


def test_series_fit_recovers_r_and_c():
    frequency = np.logspace(5, 8.5, 30)
    measured = fit.series_admittance(2j * np.pi * frequency, 2.2e3, 2.6e-12)
    (r, cap), _ = fit.fit_admittance(frequency, measured, fit.series_admittance, (1e3, 1e-12))
    assert (r, cap) == pytest.approx((2.2e3, 2.6e-12), rel=1e-4)


def test_admittance_fit_refuses_short_data():
    with pytest.raises(BenchError):
        fit.fit_admittance([1e6, 1e7], [1j, 2j], fit.series_admittance, (1e3, 1e-12))


# detector timing from waveforms

def ramp(t, rises, falls, vdd=1.2, edge=40e-12):
    """A logic waveform whose crossings of vdd/2 lie at the given times."""
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v = np.maximum(v, np.clip((t - rise) / edge + 0.5, 0, 1) * np.clip((fall - t) / edge + 0.5, 0, 1))
    return vdd * v


def detector_waves(up_delay, dn_delay, reset, buffer_delay, skew=120e-12, first=1e-9, cycles=8):
    period = 5e-9
    t = np.arange(0, first + (cycles + 0.5) * period, 1e-12)
    source = [first + k * period for k in range(cycles + 1)]
    refclk = [edge + buffer_delay for edge in source]
    fb = [edge - (cycles // 2 - 0.5) * skew + k * skew for k, edge in enumerate(refclk)]
    up_rise = [edge + up_delay for edge in fb]
    dn_rise = [edge + dn_delay for edge in refclk]
    ends = [max(u, d) + reset for u, d in zip(up_rise, dn_rise)]
    return t, {"src": ramp(t, source, [e + 2.5e-9 for e in source]),
               "refclk": ramp(t, refclk, [e + 2.5e-9 for e in refclk]),
               "fb": ramp(t, fb, [e + 2.5e-9 for e in fb]),
               "up": ramp(t, up_rise, ends), "dn": ramp(t, dn_rise, ends)}


def test_detector_timing_known_delays():
    t, v = detector_waves(up_delay=242e-12, dn_delay=236e-12, reset=190e-12, buffer_delay=81e-12)
    timing = fit.detector_timing(t, v, 1.2, 1e-9, cycles=8)
    assert timing["pfd_delay_up"] == pytest.approx(242e-12, abs=0.1e-12)
    assert timing["pfd_delay_dn"] == pytest.approx(236e-12, abs=0.1e-12)
    assert timing["pfd_reset"] == pytest.approx(190e-12, abs=0.1e-12)
    assert timing["refbuf_delay"] == pytest.approx(81e-12, abs=0.1e-12)


def test_detector_timing_swapped_outputs_read_swapped():
    t, v = detector_waves(up_delay=260e-12, dn_delay=220e-12, reset=190e-12, buffer_delay=81e-12)
    v["up"], v["dn"] = v["dn"], v["up"]
    with pytest.raises(BenchError):
        fit.detector_timing(t, v, 1.2, 1e-9, cycles=8)


def test_detector_timing_without_pulses_fails():
    t, v = detector_waves(up_delay=242e-12, dn_delay=236e-12, reset=190e-12, buffer_delay=81e-12)
    v["dn"] = np.zeros_like(t)
    with pytest.raises(BenchError):
        fit.detector_timing(t, v, 1.2, 1e-9, cycles=8)


# divider delay chain

def divider_waves(stage_delays, ndiv=26, period=1 / 5.2e9, count_slip=False):
    """Stage outputs of an ideal divider chain with the given delays: the tank
    and the prescaler clock run at the oscillator's rate, and every later
    stage rises once for each fb edge."""
    t = np.arange(0, 30e-9, 0.5e-12)
    fb_edges = [k * period * ndiv + 3 * period for k in range(6)]
    if count_slip:
        fb_edges[4] += period
    v = {"tank": np.sin(2 * np.pi * t / period)}
    for index, (name, _, level) in enumerate(fit.DIVIDER_CHAIN[1:], start=1):
        lag = sum(stage_delays[:index])
        if index == 1:
            v[name] = np.sin(2 * np.pi * (t - lag) / period)
            continue
        rises = [edge + lag for edge in fb_edges]
        v[name] = ramp(t, rises, [rise + 2e-9 for rise in rises]) - (0.6 if level == "zero" else 0)
    return t, v


def test_divider_chain_sums_its_stages():
    delays = [19e-12, 55e-12, 193e-12, 109e-12, 125e-12, 125e-12]
    t, v = divider_waves(delays)
    total, counts = fit.chain_delay(t, v, 1.2, 26, start=2e-9)
    assert total == pytest.approx(sum(delays), abs=0.2e-12)
    assert counts == [26] * len(counts)


def test_divider_that_miscounts_fails():
    delays = [19e-12, 55e-12, 193e-12, 109e-12, 125e-12, 125e-12]
    t, v = divider_waves(delays, count_slip=True)
    with pytest.raises(BenchError):
        fit.chain_delay(t, v, 1.2, 26, start=2e-9)


def test_divider_that_stops_fails():
    delays = [19e-12, 55e-12, 193e-12, 109e-12, 125e-12, 125e-12]
    t, v = divider_waves(delays)
    v["fb"] = np.zeros_like(t)
    with pytest.raises(BenchError):
        fit.chain_delay(t, v, 1.2, 26, start=2e-9)


# model deck helpers

def test_vcd_rising_edges():
    edges = deck.read_vcd(CASES / "model_events.vcd", ["refd", "fbd"])
    assert edges["refd"] == pytest.approx([1e-9, 6e-9], abs=1e-18)
    assert edges["fbd"] == pytest.approx([3.1e-9], abs=1e-18)


def test_vcd_garbled_or_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        deck.read_vcd(CASES / "model_events_garbled.vcd", ["refd"])
    with pytest.raises(ValueError):
        deck.read_vcd(CASES / "model_events.vcd", ["upd"])
    with pytest.raises(OSError):
        deck.read_vcd(tmp_path / "absent.vcd", ["refd"])


def test_lock_flags_follow_the_window():
    reference = np.arange(5) * 5e-9
    up = reference + np.array([0, 60e-12, -60e-12, 50e-12, 0])
    dn = reference.copy()
    assert deck.lock_flags(up, dn, reference) == [0, 1, 1, 0, 0]
    with pytest.raises(BenchError):
        deck.lock_flags(up[:-1], dn, reference)


# pump charge with a steady error

def steady_waves(gain, offset, error, settle=4.0, deficit=0.04, first=1e-9, period=5e-9,
                 cycles=fit.STEADY_CYCLES):
    """refclk and fb edges with fb late by `error` in every cycle, and a pump
    current that delivers -gain * (error - offset) a cycle in a 200 ps pulse
    after each reference edge, short by `deficit` at first and settling over
    `settle` cycles."""
    t = np.arange(0, first + (cycles + 0.5) * period, 1e-12)
    refclk = [first + k * period + 80e-12 for k in range(cycles)]
    fb = [edge + error for edge in refclk]
    current = np.zeros_like(t)
    for k, edge in enumerate(refclk):
        scale = 1 - deficit * np.exp(-k / settle)
        pulse = (t >= edge + 300e-12) & (t < edge + 500e-12)
        current[pulse] = -scale * gain * (error - offset) / 200e-12
    return t, {"refclk": ramp(t, refclk, [e + 2.5e-9 for e in refclk]),
               "fb": ramp(t, fb, [e + 2.5e-9 for e in fb]), "pump": current}


@pytest.mark.parametrize("errors", [(-20e-12, 20e-12), (20e-12, -20e-12)], ids=["early first", "late first"])
def test_steady_runs_give_gain_and_offset(errors):
    points = [fit.steady_charge(*steady_waves(197e-6, -6e-12, error), 1.2, 1e-9) for error in errors]
    for (error, charge), expected in zip(points, errors):
        assert error == pytest.approx(expected, abs=0.1e-12)
        assert charge == pytest.approx(-197e-6 * (expected + 6e-12), rel=2e-3)
    result = fit.pump_gain(points)
    assert result["pump_gain"] == pytest.approx(197e-6, rel=3e-3)
    assert result["pump_offset"] == pytest.approx(-6e-12, abs=0.1e-12)


def test_a_charge_that_has_not_settled_fails():
    t, v = steady_waves(197e-6, -6e-12, 20e-12, settle=20.0, deficit=0.2)
    with pytest.raises(BenchError, match="still moves"):
        fit.steady_charge(t, v, 1.2, 1e-9)


def test_a_short_steady_run_fails():
    t, v = steady_waves(197e-6, -6e-12, 20e-12, cycles=6)
    with pytest.raises(BenchError, match="whole cycles"):
        fit.steady_charge(t, v, 1.2, 1e-9)


def test_a_steady_run_without_reference_edges_fails():
    t, v = steady_waves(197e-6, -6e-12, 20e-12)
    v["refclk"] = np.zeros_like(t)
    with pytest.raises(BenchError):
        fit.steady_charge(t, v, 1.2, 1e-9)


def test_pump_gain_with_the_wrong_sign_fails():
    with pytest.raises(BenchError, match="swapped"):
        fit.pump_gain([(-20e-12, -2.8e-15), (20e-12, 5e-15)])


def test_pump_gain_needs_two_distinct_errors():
    with pytest.raises(BenchError):
        fit.pump_gain([(20e-12, -2.8e-15)])
    with pytest.raises(BenchError):
        fit.pump_gain([(20e-12, -2.8e-15), (21e-12, -3e-15)])


def test_tuning_points_start_both_sides_from_vmid(monkeypatch):
    started = []

    def settled(c, folder, band, vctrl, preset):
        started.append((round(vctrl, 6), preset))
        return 5.2e9 - 300e6 * (vctrl - 0.6), {"vctrl": vctrl}

    monkeypatch.setattr(fit, "settled_frequency", settled)
    points, preset = fit.tuning_points({}, None, 9, 0.6, 5.2e9, "state at vmid")
    assert sorted(started) == [(0.5, "state at vmid"), (0.7, "state at vmid")]
    assert points == [[pytest.approx(0.5), pytest.approx(5.23e9)], [0.6, 5.2e9],
                      [pytest.approx(0.7), pytest.approx(5.17e9)]]
    assert preset == {"vctrl": pytest.approx(0.7)}


def test_a_failed_tuning_point_fails_the_curve(monkeypatch):
    def settled(c, folder, band, vctrl, preset):
        if vctrl > 0.6:
            raise BenchError("still drifts")
        return 5.2e9, {}

    monkeypatch.setattr(fit, "settled_frequency", settled)
    with pytest.raises(BenchError, match="still drifts"):
        fit.tuning_points({}, None, 9, 0.6, 5.2e9, None)


# oscillator nodes kept for a preset

NETLIST = """* two blocks
.subckt vco outp outn vctrl b0 vdd vss
xm1 outp Gate tail vss sg13_lv_nmos w=1u l=0.13u
xl outp outn Tap coil
c1 tail vss 1p
r1 vctrl vb 10k
.ends
.subckt vcobuf inp inn
+ outp vdd vss
xm2 outp inp mid vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_internal_nets_leave_out_ports_ground_and_nested_nodes(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    c = {"netlist": tmp_path / "cells.spice"}
    assert fit.internal_nets(c, "vco") == ["xvco.gate", "xvco.tail", "xvco.tap", "xvco.vb"]
    assert fit.internal_nets(c, "vcobuf") == ["xvcobuf.mid"]


def test_internal_nets_of_a_missing_block_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(BenchError, match="not in"):
        fit.internal_nets({"netlist": tmp_path / "cells.spice"}, "presc")
