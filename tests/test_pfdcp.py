"""Detector and pump bench measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import pfdcp  # noqa: E402
from model.sim import BenchError  # noqa: E402

PS = 1e-12
NS = 1e-9
T = pfdcp.T_REF


def uneven_grid(stop, low, high, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(2 * stop / low))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def ripple_trace(amplitude, drift_per_cycle, seed=1):
    """A fundamental of `amplitude`, a second harmonic, an offset and a linear drift."""
    t = uneven_grid(12 * T, 2 * PS, 30 * PS, seed)
    v = (0.6 + amplitude * np.sin(2 * np.pi * t / T + 0.7)
         + 0.4 * amplitude * np.sin(4 * np.pi * t / T) + drift_per_cycle * t / T)
    return t, v


def clock(time, delay, edge=50 * PS):
    """0 to 1 V clock at 200 MHz crossing 0.5 V at delay + k * T."""
    corners, levels = [], []
    for start in delay + T * np.arange(-1, int(time[-1] / T) + 2):
        corners += [start - edge / 2, start + edge / 2, start + T / 2 - edge / 2, start + T / 2 + edge / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    return np.interp(time, corners, levels)


# ripple and spur

def test_fourier_component_of_a_known_ripple():
    t, v = ripple_trace(1e-3, 0.0)
    v1 = pfdcp.fourier_component(t, v, pfdcp.F_REF, 2 * T, 8)
    print(f"fundamental {v1 * 1e6:.2f} uV of 1000 uV")
    assert v1 == pytest.approx(1e-3, rel=0.005)


def test_drift_is_removed_before_the_fourier_component():
    t, v = ripple_trace(1e-3, 50e-6)
    times, ripple, drift = pfdcp.remove_drift(t, v, 2 * T, 8)
    v1 = pfdcp.fourier_component(times, ripple, pfdcp.F_REF, 2 * T, 8)
    print(f"drift {drift * 1e6:.2f} uV a cycle, fundamental {v1 * 1e6:.2f} uV")
    assert drift == pytest.approx(50e-6, rel=0.01)
    assert v1 == pytest.approx(1e-3, rel=0.005)
    assert abs(pfdcp.integral(times, ripple)) < 1e-9 * T


def test_drift_falling_is_negative():
    t, v = ripple_trace(1e-3, -20e-6)
    _, _, drift = pfdcp.remove_drift(t, v, 2 * T, 8)
    assert drift == pytest.approx(-20e-6, rel=0.01)


def test_spur_of_a_known_ripple():
    # 300 MHz/V and 1 mV at 200 MHz: 20 log10(0.3 / 400) - 6.02 dB
    spur = pfdcp.spur_dbc(-300e6, 1e-3)
    print(f"spur {spur:.3f} dBc")
    assert spur == pytest.approx(-68.52, abs=0.01)
    assert pfdcp.spur_dbc(300e6, 1e-3) == pytest.approx(spur)
    assert pfdcp.spur_dbc(-300e6, 2e-3) == pytest.approx(spur + 6.02, abs=0.01)


def test_spur_of_no_ripple_fails():
    with pytest.raises(ValueError):
        pfdcp.spur_dbc(-300e6, 0.0)


def test_window_outside_the_trace_fails():
    t, v = ripple_trace(1e-3, 0.0)
    with pytest.raises(ValueError):
        pfdcp.fourier_component(t, v, pfdcp.F_REF, 6 * T, 8)


# pump charge and offset

def test_charge_per_cycle_of_known_pulses():
    t = uneven_grid(6 * T, 1 * PS, 20 * PS, 3)
    current = np.zeros_like(t)
    for k in range(6):
        start = 1 * NS + k * T
        current += np.interp(t, [start, start + 1 * PS, start + 201 * PS, start + 202 * PS],
                             [0, 300e-6, 300e-6, 0], left=0, right=0)
    charges = pfdcp.charge_per_cycle(t, current, 0.5 * NS, 4)
    print("charges " + " ".join(f"{q * 1e15:.3f}" for q in charges) + " fC")
    assert charges == pytest.approx([60.3e-15] * 4, rel=0.002)


def test_offset_sign_from_the_edges():
    t = uneven_grid(8 * T, 1 * PS, 5 * PS, 5)
    ref = clock(t, 1 * NS)
    late = clock(t, 1 * NS + 12 * PS)
    early = clock(t, 1 * NS - 12 * PS)
    assert pfdcp.measured_offset(t, ref, late, 0.5) == pytest.approx(12 * PS, abs=0.1 * PS)
    assert pfdcp.measured_offset(t, ref, early, 0.5) == pytest.approx(-12 * PS, abs=0.1 * PS)


def pump_charge(offset):
    """Charge a cycle with its zero at fb 3.2 ps late and a little curvature."""
    error = offset - 3.2 * PS
    return -300e-6 * error * (1 + 2e9 * error)


def test_zero_charge_offset_found():
    offset, tried = pfdcp.zero_charge_offset(pump_charge, -30 * PS, 30 * PS)
    print(f"zero at {offset / PS:.4f} ps after {len(tried)} runs")
    assert offset == pytest.approx(3.2 * PS, abs=0.05 * PS)
    assert len(tried) <= pfdcp.SEARCH_RUNS


def test_zero_charge_offset_with_the_sign_swapped_fails():
    with pytest.raises(ValueError, match="swapped"):
        pfdcp.zero_charge_offset(lambda offset: -pump_charge(offset), -30 * PS, 30 * PS)


def test_zero_charge_offset_outside_the_range_fails():
    with pytest.raises(ValueError, match="no zero"):
        pfdcp.zero_charge_offset(lambda offset: pump_charge(offset - 40 * PS), -30 * PS, 30 * PS)


def test_largest_keeps_the_sign_in_both_orders():
    assert pfdcp.largest([0.2e-3, -0.5e-3]) == -0.5e-3
    assert pfdcp.largest([-0.5e-3, 0.2e-3]) == -0.5e-3
    assert pfdcp.largest([0.7e-3, -0.5e-3]) == 0.7e-3
    assert pfdcp.largest([-0.5e-3, 0.7e-3]) == 0.7e-3
    with pytest.raises(ValueError):
        pfdcp.largest([])


# pulse widths

def test_pulse_widths_of_known_pulses():
    t = uneven_grid(4 * T, 1 * PS, 5 * PS, 7)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k in range(4):
        edge = pfdcp.edge(k)
        up += np.interp(t, [edge + 240 * PS, edge + 260 * PS, edge + 460 * PS, edge + 480 * PS],
                        [0, 1, 1, 0], left=0, right=0)
        dn += np.interp(t, [edge + 210 * PS, edge + 230 * PS, edge + 460 * PS, edge + 480 * PS],
                        [0, 1, 1, 0], left=0, right=0)
    widths = pfdcp.pulse_widths(t, {"up": up, "dn": dn}, 0.5)
    assert widths["up"] == pytest.approx(220 * PS, abs=0.1 * PS)
    assert widths["dn"] == pytest.approx(250 * PS, abs=0.1 * PS)
    assert widths["up_middle"] == pytest.approx(360 * PS, abs=0.1 * PS)


# run files and netlists

def test_missing_run_file_fails():
    with pytest.raises(OSError):
        pfdcp.read_run(CASES / "no_such_run.dat", pfdcp.RECORD)


def test_garbled_run_file_fails():
    with pytest.raises(ValueError):
        pfdcp.read_run(CASES / "wrdata_garbled.txt", ["v(a)", "v(b)"])


def test_short_run_file_fails():
    with pytest.raises(ValueError, match="samples"):
        pfdcp.read_run(CASES / "wrdata_paired.txt", ["v(a)", "v(b)"])


OSCILLATOR = """* oscillator
.subckt vco outp outn vctrl b0 vdd vss
xl outp outn coil
xm1 outp outn s vdd sg13_lv_pmos w=2u l=0.13u
xcva outp va cap_cmim w=27u l=27u $ coupling
xrva va vctrl vss rppd w=0.5u l=8u b=0
xva0 va vvar vss vco_var
xrm1 vdd vvar vss rppd w=0.5u l=60u b=0
xrm2 vvar vss vss rppd w=0.5u
+ l=11.1u b=0
xcf vvar vss cap_cmim w=15u l=15u
xband outp outn b0 vss vco_cell
.ends vco
"""


def test_varactor_path_follows_vctrl_to_the_tank_and_rails():
    path = pfdcp.varactor_path(OSCILLATOR)
    names = [line.split()[0] for line in path.splitlines()[1:-1]]
    print(f"varactor path: {names}")
    assert sorted(names) == ["xcf", "xcva", "xrm1", "xrm2", "xrva", "xva0"]
    assert path.startswith(".subckt pfdcp_varactor outp outn vctrl vdd vss")
    assert "l=11.1u" in path


def test_varactor_path_without_the_oscillator_fails():
    with pytest.raises(BenchError):
        pfdcp.varactor_path(OSCILLATOR.replace("subckt vco ", "subckt oscillator "))
