"""Behavioural oscillator against a known frequency step"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import waves  # noqa: E402
from model import sim  # noqa: E402

VMID = 0.6
STEP = 0.1
STEP_AT = 20e-9
NDIV = 26
A0 = 5.2e9
A2 = 200e6
DIV_DELAY = 100e-12
FB_RISE = 3e-9


def run_step(folder, a1):
    """Step vctrl from vmid to vmid + STEP and return the edges of osc and fb."""
    osdi = sim.compile_osdi(ROOT / "model" / "vco.va", folder, logger=print)
    sim.write_spiceinit(folder, osdi=[osdi])
    deck = f"""oscillator step
vctl vctrl 0 pwl(0 {VMID} {STEP_AT} {VMID} {STEP_AT + 10e-12} {VMID + STEP})
nosc vctrl osc fb theta nq_vco
.model nq_vco nq_vco a0={A0} a1={a1} a2={A2} vmid={VMID} ndiv={NDIV} fref=200e6
+ div_delay={DIV_DELAY} fb_rise={FB_RISE} width=0.03 vdd=1.2 rout=10
cosc osc 0 1f
cfb fb 0 1f
.option method=trap
.control
tran 0.5p 60n 0 0.5p
set wr_singlescale
wrdata step.txt v(osc) v(fb) v(theta)
.endc
.end
"""
    sim.run_ngspice(folder, "step", deck, logger=print)
    t, v = waves.read_wrdata(Path(folder) / "step.txt", ["v(osc)", "v(fb)", "v(theta)"])
    return (waves.crossings(t, v["v(osc)"], VMID, "rise"),
            waves.crossings(t, v["v(fb)"], VMID, "rise"), v["v(theta)"])


def expected_period(a1, dv):
    return NDIV / (A0 + a1 * dv + A2 * dv * dv)


@pytest.fixture(scope="module", params=[-250e6, 250e6], ids=["negative", "swapped"])
def step(request, tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed for the oscillator test")
    folder = tmp_path_factory.mktemp("vco")
    print(f"running the oscillator step with a1 = {request.param / 1e6:+.0f} MHz/V")
    return request.param, run_step(folder, request.param)


def test_periods_follow_the_step(step):
    a1, (osc, fb, _) = step
    periods = np.diff(fb)
    before = periods[fb[1:] < STEP_AT]
    after = periods[fb[:-1] > STEP_AT]
    assert len(before) >= 3 and len(after) >= 5
    assert np.all(np.abs(before - expected_period(a1, 0)) < 0.02e-12)
    assert np.all(np.abs(after - expected_period(a1, STEP)) < 0.05e-12)


def test_swapped_sign_is_caught(step):
    a1, (_, fb, _) = step
    after = np.diff(fb)[fb[:-1] > STEP_AT].mean()
    wrong = expected_period(-a1, STEP)
    right = expected_period(a1, STEP)
    assert abs(after - right) < 0.05e-12
    assert abs(after - wrong) > 40e-12
    assert (after > NDIV / A0) == (a1 < 0)


def test_first_edge_and_divider_delay(step):
    _, (osc, fb, _) = step
    assert abs(fb[0] - FB_RISE) < 0.1e-12
    for edge in fb[:4]:
        before = osc[osc < edge][-1]
        assert abs(edge - before - DIV_DELAY) < 0.1e-12


def test_every_fb_period_holds_ndiv_cycles(step):
    _, (osc, fb, _) = step
    assert waves.count_cycles(osc, fb) == [NDIV] * (len(fb) - 1)


def test_excess_phase_output(step):
    a1, (_, _, theta) = step
    drift = (a1 * STEP + A2 * STEP * STEP) * (60e-9 - STEP_AT - 5e-12)
    assert theta[0] == pytest.approx(0, abs=1e-9)
    assert theta[-1] == pytest.approx(drift, rel=1e-3)
