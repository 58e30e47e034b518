"""Phase noise estimate tests"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.sim import BenchError  # noqa: E402

PERIOD = 1 / 5.2e9
LOOP = {"icp": 250e-6, "kvco": -250e6, "r1": 9.1e3, "c1": 27e-12, "c2": 1.8e-12, "ndiv": 26}
FIT = {"band": 9, "vlock": 0.6, "kvco": -250e6, "icp": 250e-6, "icp_code": 2, "r1": 9.1e3,
       "c1": 27e-12, "c2": 1.8e-12, "ndiv": 26, "fref": 200e6, "pfd_reset": 190e-12,
       "div_delay": 300e-12, "nsel": 1}


def crossings_with_steps(kick_times, steps, cycles=200):
    """Crossing times of a reference and of a copy that leads by the sum of the
    phase steps (rad) of every kick before each crossing."""
    rises = np.arange(cycles) * PERIOD
    falls = rises + PERIOD / 2
    lead = lambda t: sum(step for kick, step in zip(kick_times, steps) if kick < t)  # noqa: E731
    shift = lambda times: np.array([t - lead(t) / (2 * np.pi) * PERIOD for t in times])  # noqa: E731
    return (rises, falls), (shift(rises), shift(falls))


# impulse sensitivity from crossings

def test_phase_steps_recover_known_shifts():
    kicks = np.array([10.3, 16.55, 22.8, 29.1]) * PERIOD
    steps = [4e-3, -7e-3, 0.5e-3, 12e-3]
    reference, kicked = crossings_with_steps(kicks, steps)
    phases, measured, _ = noise.phase_increments(reference, kicked, kicks, PERIOD)
    print(f"steps {np.round(measured * 1e3, 4)} mrad at phases {np.round(phases / (2 * np.pi), 3)}")
    assert measured == pytest.approx(steps, rel=1e-6, abs=1e-9)
    assert phases / (2 * np.pi) == pytest.approx([0.3, 0.55, 0.8, 0.1], abs=1e-9)


def test_phase_step_sign_is_positive_when_the_kicked_copy_leads():
    kicks = np.array([20.25, 27.75]) * PERIOD
    reference, kicked = crossings_with_steps(kicks, [5e-3, 5e-3])
    assert np.all(kicked[0][-5:] < reference[0][-5:])
    _, measured, _ = noise.phase_increments(reference, kicked, kicks, PERIOD)
    assert np.all(measured > 0)


def test_phase_steps_reject_kicks_closer_than_the_window():
    kicks = np.array([10.0, 11.0]) * PERIOD
    reference, kicked = crossings_with_steps(kicks, [1e-3, 1e-3])
    with pytest.raises(ValueError):
        noise.phase_increments(reference, kicked, kicks, PERIOD)


def test_isf_fit_recovers_fourier_and_slow_mode():
    fourier = np.zeros(1 + 2 * noise.HARMONICS)
    fourier[:5] = [-2e11, 3e11, -5e11, 4e10, 2e10]
    slow, tau = 1.2e11, 15e-9
    times, charges = noise.kick_schedule(PERIOD)
    centre = times + noise.KICK_EDGE
    phases = 2 * np.pi * ((centre / PERIOD) % 1.0)
    moments = np.append(centre, centre[-1] + noise.KICK_SPACING * PERIOD) - PERIOD
    fast = charges * noise.isf_value(fourier, phases)
    steps = fast + slow * noise.slow_columns(centre, charges, moments, tau)
    result, fitted_tau = noise.fit_isf({"tank": phases}, {"tank": steps}, {"tank": charges},
                                       centre, {"tank": moments}, taus=[tau])
    print(f"c0 {result['tank']['fourier'][0]:.4e}, slow {result['tank']['slow']:.4e} rad/C")
    assert fitted_tau == tau
    assert result["tank"]["fourier"] == pytest.approx(fourier, rel=1e-6, abs=1e4)
    assert result["tank"]["slow"] == pytest.approx(slow, rel=1e-6)
    assert result["tank"]["linearity"] < 1e-6


def test_opposite_tank_node_is_half_a_cycle_later():
    isf = {"tank": {"fourier": np.array([0.0, 1e11, 2e11] + [0.0] * (2 * noise.HARMONICS - 2)), "slow": 0.0}}
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    here = noise.node_isf(isf, 1e-9, "tank", phases, None)
    there = noise.node_isf(isf, 1e-9, "tank'", phases, None)
    assert there.real == pytest.approx(-here.real)


# integration

def test_flat_phase_noise_gives_known_jitter_at_the_i_output():
    offsets = np.logspace(4, 8, 41)
    level = np.full(offsets.shape, -120.0)
    expected = math.sqrt(2 * 1e-12 * (1e8 - 1e4)) / (2 * math.pi * 5.2e9)
    jitter = noise.output_jitter(offsets, level, 5.2e9)
    print(f"flat -120 dBc/Hz at 5.2 GHz: {jitter * 1e12:.4f} ps at the I output, expected {expected * 1e12:.4f}")
    assert jitter == pytest.approx(expected, rel=2e-3)
    assert jitter == pytest.approx(0.4328e-12, rel=2e-3)


def test_divided_output_keeps_timing_jitter_and_drops_6_db():
    offsets = np.logspace(3, 8, 26)
    level = -90 - 20 * np.log10(offsets / 1e6)
    at_oscillator = noise.rms_jitter(offsets, level, 5.2e9)
    assert noise.output_jitter(offsets, level, 5.2e9) == pytest.approx(at_oscillator, rel=1e-9)
    assert noise.rms_jitter(offsets, level - 6.0206, 2.6e9) == pytest.approx(at_oscillator, rel=1e-4)


def test_integration_of_one_over_f_squared():
    offsets = np.logspace(3, 9, 61)
    level = -100 - 20 * np.log10(offsets / 1e6)
    area = 1e-10 * 1e12 * (1 / 1e4 - 1 / 1e8)
    expected = math.sqrt(2 * area) / (2 * math.pi * 2.6e9)
    assert noise.rms_jitter(offsets, level, 2.6e9) == pytest.approx(expected, rel=1e-3)


def test_integration_needs_the_whole_band():
    offsets = np.logspace(5, 8, 10)
    with pytest.raises(ValueError):
        noise.rms_jitter(offsets, np.full(10, -120.0), 2.6e9)
    with pytest.raises(ValueError):
        noise.rms_jitter(np.logspace(3, 8, 10), np.full(9, -120.0), 2.6e9)


def test_ssb_level_from_single_sided_density():
    assert noise.to_dbc(2e-12) == pytest.approx(-120.0)


# loop shaping

def test_oscillator_noise_is_high_passed_and_input_noise_low_passed():
    offsets = np.array([1e3, 1e4, 1e9, 1e10])
    high, low = noise.loop_shaping(offsets, LOOP)
    print(f"|high| {np.abs(high)}, |low| {np.abs(low)}")
    assert abs(high[0]) < 1e-3 and abs(high[1]) < 1e-2
    assert abs(high[-1]) == pytest.approx(1, abs=1e-3)
    assert abs(low[0]) == pytest.approx(1, abs=1e-3)
    assert abs(low[-1]) < 1e-3
    assert high + low == pytest.approx(np.ones(4))


def test_resistor_noise_below_the_filter_pole():
    offset = 1e4
    density = noise.resistor_noise(np.array([offset]), LOOP, 27)[0]
    share = 27 / 28.8
    expected = 4 * 1.380649e-23 * 300.15 * 9.1e3 * share ** 2 * (250e6 / offset) ** 2
    assert density == pytest.approx(expected, rel=1e-3)


def test_resistor_noise_sees_every_load_on_vctrl():
    loaded = dict(LOOP, c_node=0.2e-12, varactor_r=2.2e3, varactor_c=1.0e-12)
    offset = 1e3
    density = noise.resistor_noise(np.array([offset]), loaded, 27)[0]
    share = 27 / (27 + 1.8 + 0.2 + 1.0)
    expected = 4 * 1.380649e-23 * 300.15 * 9.1e3 * share ** 2 * (250e6 / offset) ** 2
    assert density == pytest.approx(expected, rel=1e-3)


# device noise files

def test_noise_split_into_devices_and_flicker():
    vectors = noise.read_raw(CASES / "noise_spectrum.raw")
    offsets, total, flicker = noise.split_noise(vectors, {"gm": r"\.xgm_", "resistor": r"\.xrs_"})
    assert offsets == pytest.approx([1e3, 1e6])
    assert total["gm"] == pytest.approx([25e-18, 9e-20])
    assert flicker["gm"] == pytest.approx([16e-18, 0.0])
    assert total["resistor"] == pytest.approx([4e-20, 4e-20])
    assert flicker["resistor"] == pytest.approx([1e-20, 0.0])


def test_garbled_or_missing_noise_file_fails():
    with pytest.raises(BenchError):
        noise.read_raw(CASES / "noise_garbled.raw")
    with pytest.raises(BenchError):
        noise.read_raw(CASES / "no_such_file.raw")


def test_flattened_devices_and_nets():
    subcircuits = noise.library(CASES / "noise_netlist.sp")
    devices = noise.flatten(subcircuits, "xdut a b vdd 0 chain".split())
    paths = {path: (model, nodes, params) for path, model, nodes, params in devices}
    assert sorted(paths) == ["xdut.xc", "xdut.xi1.xn", "xdut.xi1.xp", "xdut.xi2.xn", "xdut.xi2.xp", "xdut.xr"]
    assert paths["xdut.xi1.xn"][1] == ["xdut.mid", "a", "0", "0"]
    assert paths["xdut.xi2.xp"][1] == ["b", "xdut.mid", "vdd", "vdd"]
    assert paths["xdut.xr"][2] == ["w=0.5u", "l=2u", "b=0"]
    assert noise.injecting_terminals("sg13_lv_nmos", ["d", "g", "s", "b"]) == ["d", "s"]
    assert noise.injecting_terminals("cap_cmim", ["p", "n"]) == []


def test_edge_path_follows_the_latest_input_in_either_order():
    devices = [("x1", "sg13_lv_nmos", ["out", "early", "0", "0"], []),
               ("x2", "sg13_lv_nmos", ["out", "late", "0", "0"], []),
               ("x3", "sg13_lv_nmos", ["late", "in", "0", "0"], []),
               ("x4", "sg13_lv_nmos", ["early", "in", "0", "0"], [])]
    for early, late in ((1.0e-9, 1.2e-9), (1.2e-9, 1.0e-9)):
        crossings = {"out": [(1.5e-9, 30e-12)], "early": [(early, 30e-12)], "late": [(late, 30e-12)],
                     "in": [(0.8e-9, 30e-12)]}
        path = noise.trace_path(crossings, devices, "out", 1.5e-9, 0.5e-9)
        picked = "late" if late > early else "early"
        assert [entry[0] for entry in path] == ["out", picked]


def test_timing_density_of_a_white_edge():
    edge = {"net": "n", "transition": 40e-12, "current": 200e-6, "white": 4e-23,
            "flicker": np.zeros(len(noise.OFFSETS))}
    variance = 4e-23 * 40e-12 / (4 * 200e-6 ** 2)
    assert noise.timing_density([edge], 200e6) == pytest.approx(np.full(len(noise.OFFSETS), 2 * variance / 200e6))
    edge["current"] = 0.0
    with pytest.raises(BenchError):
        noise.timing_density([edge], 200e6)


def test_flicker_corner_from_known_slopes():
    offsets = noise.OFFSETS
    thermal = 1e-2 / offsets ** 2
    for corner in (150e3, 500.0):
        flicker = thermal * corner / offsets
        assert noise.corner_frequency(offsets, thermal, flicker) == pytest.approx(corner, rel=1e-6)


# missing or garbled fit

@pytest.mark.parametrize("change", [{"kvco": None}, {"icp": "250u"}, {"r1": float("nan")},
                                    {"band": 17}, {"c1": -27e-12}, {"ndiv": True},
                                    {"varactor_c": "1p"}, {"c_node": -1e-15}, {"pump_gain": float("inf")}])
def test_garbled_fit_fails(change):
    fit = dict(FIT)
    for key, value in change.items():
        if value is None:
            del fit[key]
        else:
            fit[key] = value
    with pytest.raises(BenchError):
        noise.check_fit(fit)


def test_whole_fit_passes():
    noise.check_fit(FIT)


def test_command_fails_without_a_fit(tmp_path):
    env = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27",
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py")], env=env,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0
    assert "missing fit file" in result.stdout
    (tmp_path / "fit.json").write_text(json.dumps(FIT)[:-20])
    result = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unreadable fit file" in result.stdout


# solvers and the early settling run

CORNER = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "temp": 27.0}


def test_every_noise_deck_takes_the_sparse_solver():
    assert noise.includes(CORNER).endswith(".option sparse")
    pump = noise.pump_lines(CORNER, FIT)
    assert "\nnoise " in pump and ".option sparse" in pump and "klu" not in pump
    detector, _ = noise.detector_deck(CORNER, FIT, 5e-9)
    assert ".option sparse" in detector and "klu" not in detector
    state = {"frequency": 5.2e9, "swing": 0.9, "nodes": {"tp{copy}": 0.6, "tn{copy}": 0.6}}
    kicked, _ = noise.isf_deck(CORNER, FIT, state, *noise.kick_schedule(1 / 5.2e9))
    assert "\n.ic " in kicked and ".option sparse" in kicked and "klu" not in kicked


@pytest.mark.parametrize("known", [{"band": 9}, {"band": 9, "vlock": float("nan")},
                                   {"band": 9, "vlock": "0.6"}, {"vlock": 0.6}])
def test_settling_needs_a_band_and_vlock(tmp_path, known):
    with pytest.raises(BenchError, match="settling run needs"):
        noise.start_settle(dict(CORNER, dir=tmp_path), known)
    assert not (tmp_path / "noise" / "settle.sp").exists()


class SettlingJob:
    cpu = 0.0

    def __init__(self, band, vlock):
        self.operating_point = (band, vlock)
        self.waited = False

    def wait(self):
        self.waited = True


def test_a_settling_run_at_another_operating_point_is_refused(tmp_path):
    job = SettlingJob(FIT["band"], FIT["vlock"] + 0.01)
    with pytest.raises(BenchError, match="not at the fit's operating point"):
        noise.estimate(dict(CORNER, dir=tmp_path), FIT, job)
    assert job.waited
    job = SettlingJob(FIT["band"] + 1, FIT["vlock"])
    with pytest.raises(BenchError, match="not at the fit's operating point"):
        noise.estimate(dict(CORNER, dir=tmp_path), FIT, job)
