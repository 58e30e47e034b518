"""Model deck against a per-cycle calculation of the same loop"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import deck  # noqa: E402

FIT = {
    "corner": "test", "vdd": 1.2, "ndiv": 26, "fref": 200e6, "vmid": 0.6,
    "vco_poly": [5.2e9, -250e6, -60e6], "vlock": 0.6,
    "pump_gain": 205e-6, "pump_offset": 12e-12, "r1": 9e3, "c1": 27e-12, "c2": 1.8e-12,
    "c_node": 0.2e-12, "varactor_r": 2e3, "varactor_c": 2.5e-12,
    "pfd_reset": 190e-12, "pfd_delay_up": 245e-12, "pfd_delay_dn": 230e-12,
    "div_delay": 620e-12, "refbuf_delay": 80e-12,
}
CYCLES = 6


def calculated_errors(fit, start_error, cycles, step=0.1e-12):
    """Phase errors of the same loop by direct integration, pump pulses as in the
    detector with the up path set to balance at the pump offset."""
    period = 1 / fit["fref"]
    fnom = fit["ndiv"] * fit["fref"]
    a0, a1, a2 = fit["vco_poly"]
    vctrl = plate = gate = fit["vlock"]
    excess = 0.0
    c_total = fit["c2"] + fit["c_node"]
    first = deck.FIRST_EDGE
    errors = []
    for cycle in range(cycles):
        reference = first + cycle * period
        target = fnom * (first + start_error) + cycle * fit["ndiv"]
        t = reference - period / 2
        fb = None
        while t < reference + period / 2 - step:
            phase = fnom * t + excess
            if fb is None and phase + fnom * step >= target:
                fb = t + (target - phase) / fnom
            up = None if fb is None else fb + fit["pfd_delay_dn"] - fit["pump_offset"]
            dn = reference + fit["pfd_delay_dn"]
            current = 0.0
            if up is not None:
                end = max(up, dn) + fit["pfd_reset"]
                current += fit["pump_gain"] * (up <= t < end)
                current -= fit["pump_gain"] * (dn <= t < end)
            into_plate = (vctrl - plate) / fit["r1"]
            into_gate = (vctrl - gate) / fit["varactor_r"]
            vctrl += step * (current - into_plate - into_gate) / c_total
            plate += step * into_plate / fit["c1"]
            gate += step * into_gate / fit["varactor_c"]
            dv = gate - fit["vmid"]
            excess += step * (a0 + a1 * dv + a2 * dv * dv - fnom)
            t += step
        errors.append(fb - reference)
    return np.array(errors)


@pytest.fixture(scope="module")
def stepped(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed for the model deck test")
    folder = tmp_path_factory.mktemp("deck")
    print(f"running {CYCLES} cycles of the model deck from fb 30 ps late")
    return deck.run(FIT, 30e-12, 0.0, CYCLES, folder), folder


def test_first_error_is_the_start(stepped):
    result, _ = stepped
    assert result["errors"][0] == pytest.approx(30e-12, abs=0.3e-12)


def test_late_fb_pulls_vctrl_down_and_the_error_in(stepped):
    result, _ = stepped
    assert result["vctrl"][-1] < result["vctrl"][0] - 1e-3
    assert result["errors"][-1] < result["errors"][0] - 1e-12


def test_trajectory_matches_the_calculation(stepped):
    result, _ = stepped
    expected = calculated_errors(FIT, 30e-12, CYCLES)
    print("deck ps", np.round(np.array(result["errors"]) * 1e12, 2))
    print("calculation ps", np.round(expected * 1e12, 2))
    assert np.max(np.abs(np.array(result["errors"]) - expected)) < 0.4e-12


def test_counts_and_flags(stepped):
    result, _ = stepped
    assert result["counts"] == [FIT["ndiv"]] * len(result["counts"])
    assert result["flags"] == [0] * CYCLES


def test_detector_delays_and_reset_in_the_deck(stepped):
    _, folder = stepped
    edges = deck.read_vcd(folder / "model.vcd", ["refd", "fbd", "upd", "dnd"])
    reference = edges["refd"][edges["refd"] > 1e-9][0]
    fb = edges["fbd"][0]
    up, dn = edges["upd"][0], edges["dnd"][0]
    assert up - fb == pytest.approx(FIT["pfd_delay_dn"] - FIT["pump_offset"], abs=0.01e-12)
    assert dn - reference == pytest.approx(FIT["pfd_delay_dn"], abs=0.01e-12)


def test_frequency_offset_moves_fb(tmp_path):
    offset = 2e6
    result = deck.run(FIT, 0.0, offset, 3, tmp_path)
    slip = -offset / (FIT["ndiv"] * FIT["fref"]) / FIT["fref"]
    assert result["errors"][1] - result["errors"][0] == pytest.approx(slip, abs=0.4e-12)


def test_deck_holds_the_pump_offset(tmp_path):
    offset = FIT["pump_offset"]
    result = deck.run(FIT, offset, 0.0, 4, tmp_path)
    assert np.max(np.abs(np.array(result["errors"]) - offset)) < 0.4e-12
