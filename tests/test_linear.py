"""Linear loop and the loop figures over the reachable trims"""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import linear, pll  # noqa: E402
from model.sim import BenchError  # noqa: E402

# second-order loop: no C2, no other load on vctrl
SECOND = {"icp": 150e-6, "kvco": -300e6, "r1": 8e3, "c1": 80e-12, "c2": 0.0, "ndiv": 26}


def test_second_order_loop_has_its_textbook_margin():
    frequency, margin = linear.crossover(SECOND)
    omega = 2 * math.pi * frequency
    p = SECOND
    size = p["icp"] * abs(p["kvco"]) * math.hypot(1, omega * p["r1"] * p["c1"]) / (p["ndiv"] * p["c1"] * omega ** 2)
    assert size == pytest.approx(1, rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(omega * p["r1"] * p["c1"])), abs=1e-6)
    assert 1e6 < frequency < 3e6


def test_delay_takes_its_phase_at_the_crossover():
    frequency, margin = linear.crossover(SECOND)
    delayed_frequency, delayed = linear.crossover(dict(SECOND, delay=1e-9))
    assert delayed_frequency == pytest.approx(frequency, rel=1e-9)
    assert margin - delayed == pytest.approx(360 * frequency * 1e-9, rel=1e-6)


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(ValueError):
        linear.crossover(dict(SECOND, icp=1e-18))


FIT = {"r1": 8e3, "c1": 80e-12, "c2": 0.3e-12, "ndiv": 26, "kvco": -300e6, "pump_gain": 150e-6,
       "div_delay": 0.7e-9, "c_node": 0.2e-12, "varactor_r": 1.1e3, "varactor_c": 2.7e-12}


def trim(gain, kvco=-300e6, code=0):
    return {"band": 9, "code": code, "vlock": 0.6, "kvco": kvco, "icp": gain, "pump_gain": gain,
            "c_node": 0.2e-12, "varactor_r": 1.1e3, "varactor_c": 2.7e-12}


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.mark.parametrize("order", [1, -1], ids=["weak first", "strong first"])
def test_loop_figures_take_the_worst_trim(order, capsys):
    trims = [trim(120e-6, code=1), trim(240e-6, code=0)][::order]
    pll.loop_gain(dict(FIT, trims=trims))
    printed = figures(capsys.readouterr().out)
    weak = linear.crossover({**FIT, **trims[::order][0], "icp": 120e-6, "delay": 0.7e-9})
    strong = linear.crossover({**FIT, **trims[::order][1], "icp": 240e-6, "delay": 0.7e-9})
    assert strong[0] > 1.5 * weak[0]
    assert printed["bandwidth_mhz"] == pytest.approx(weak[0] / 1e6, abs=1e-3)
    assert printed["bandwidth_max_mhz"] == pytest.approx(strong[0] / 1e6, abs=1e-3)
    assert printed["phase_margin_deg"] == pytest.approx(min(weak[1], strong[1]), abs=0.01)


def test_loop_figures_count_the_divider_delay(capsys):
    pll.loop_gain(dict(FIT, trims=[trim(150e-6)]))
    delayed = figures(capsys.readouterr().out)
    pll.loop_gain(dict(FIT, div_delay=0.0, trims=[trim(150e-6)]))
    prompt = figures(capsys.readouterr().out)
    assert prompt["phase_margin_deg"] - delayed["phase_margin_deg"] == pytest.approx(
        360 * delayed["bandwidth_mhz"] * 1e6 * 0.7e-9, abs=0.02)


def test_loop_figures_without_a_trim_fail():
    with pytest.raises(BenchError):
        pll.loop_gain(dict(FIT, trims=[]))
