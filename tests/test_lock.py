"""Model deck with the logic, its stimulus and its event reader"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from model import lock  # noqa: E402
from model.fit import band_table  # noqa: E402
from model.sim import BenchError  # noqa: E402

FIT = {
    "corner": "test", "vdd": 1.2, "vmid": 0.6, "fref": 200e6, "ndiv": 26,
    "vco_poly": [5.2e9, -300e6, -60e6], "band": 9, "icp_code": 1, "pump_gain": 170e-6,
    "icp_currents": {"0": [150e-6, 148e-6], "1": [200e-6, 198e-6], "2": [250e-6, 248e-6], "3": [300e-6, 298e-6]},
    "r1": 8e3, "c1": 80e-12, "c2": 0.3e-12, "c_node": 0.2e-12, "varactor_r": 1.1e3, "varactor_c": 2.7e-12,
    "pfd_reset": 190e-12, "pfd_delay_up": 265e-12, "pfd_delay_dn": 262e-12, "pump_offset": -5e-12,
    "div_delay": 620e-12, "refbuf_delay": 80e-12,
}
# a bank whose band 9 sits exactly at a0, 60 MHz steps near it
FIT["band_beta"] = 1 / 5.26e9 ** 2 - 1 / 5.2e9 ** 2
FIT["band_alpha"] = 1 / 5.2e9 ** 2 - 9 * FIT["band_beta"]

VCD = """$date today $end
$timescale 1 ps $end
$var wire 1 ! a $end
$var wire 1 " b $end
$var wire 1 # c $end
$enddefinitions $end
$dumpvars
0!
1"
x#
$end
#1000
1!
#1500
0"
1#
#2500
0!
#3000
1"
"""


def write(tmp_path, text, name="events.vcd"):
    path = tmp_path / name
    path.write_text(text)
    return path


# band table and oscillator

def test_band_table_recovers_a_linear_bank():
    alpha, beta = 4.4e-20, -8e-22
    bands = {band: 1 / np.sqrt(alpha + beta * band) for band in (4, 8, 10, 12)}
    found_alpha, found_beta, residual = band_table(bands)
    assert found_alpha == pytest.approx(alpha, rel=1e-9)
    assert found_beta == pytest.approx(beta, rel=1e-9)
    assert residual < 1.0


@pytest.mark.parametrize("bands", [{8: 5.1e9}, {8: 5.1e9, 9: -5.2e9}, {8: 5.2e9, 9: 5.1e9}, {8: 5.1e9, 9: np.nan}])
def test_band_table_refuses_bad_points(bands):
    with pytest.raises(BenchError):
        band_table(bands)


def test_band_frequency_follows_the_fitted_band():
    a0, a1, a2 = FIT["vco_poly"]
    for vctrl in (0.35, 0.6, 0.85):
        dv = vctrl - FIT["vmid"]
        assert lock.band_frequency(FIT, 9, vctrl) == pytest.approx(a0 + a1 * dv + a2 * dv * dv, rel=1e-12)
    assert lock.band_frequency(FIT, 10, 0.6) == pytest.approx(5.26e9, rel=1e-12)
    assert lock.band_frequency(FIT, 8, 0.6) < 5.2e9 < lock.band_frequency(FIT, 10, 0.6)
    # the varactor's 1/f^2 is the same on every band, so a lower band tunes less in Hz
    span = [lock.band_frequency(FIT, band, 0.35) - lock.band_frequency(FIT, band, 0.85) for band in (2, 9, 15)]
    assert span[0] < span[1] < span[2]


def test_pump_gains_scale_with_the_dc_currents():
    gains = lock.pump_gains(FIT)
    assert gains[1] == pytest.approx(170e-6)
    assert gains[3] == pytest.approx(170e-6 * 299 / 199)
    assert gains[0] < gains[1] < gains[2] < gains[3]
    broken = dict(FIT, icp_currents={"0": [1, 1], "1": [1, 1], "2": [1, 1]})
    with pytest.raises(BenchError):
        lock.pump_gains(broken)


# stimulus

@pytest.mark.parametrize("offset", [0.0, 5e-9])
def test_write_window_holds_one_clk100_edge(offset):
    case = lock.defaults({"name": "w", "stop": 1e-6, "writes": [(101e-9, 0, 5), (300e-9, 1, 9)]})
    # clk100 rises on every second reference edge, either parity
    edges = case["first_edge"] + offset + 10e-9 * np.arange(100)
    for start, stop, _, _ in lock.port_windows(case):
        assert np.sum((edges > start) & (edges < stop)) == 1
        assert start >= 101e-9 or start >= 300e-9
        assert stop - start == pytest.approx(10e-9)


def test_port_windows_refuse_overlap_and_range():
    with pytest.raises(BenchError):
        lock.port_windows(lock.defaults({"name": "w", "stop": 1e-6, "writes": [(100e-9, 0, 1), (105e-9, 1, 1)]}))
    with pytest.raises(BenchError):
        lock.port_windows(lock.defaults({"name": "w", "stop": 1e-6, "writes": [(100e-9, 8, 1)]}))
    with pytest.raises(BenchError):
        lock.port_windows(lock.defaults({"name": "w", "stop": 1e-6, "writes": [(100e-9, 0, 256)]}))


def test_snap_lands_in_the_reference_low_phase():
    case = lock.defaults({"name": "g", "stop": 1e-6})
    for time in (100e-9, 101.2e-9, 333.3e-9):
        snapped = lock.snap(case, time, 0.75)
        assert time <= snapped < time + 5e-9
        assert (snapped - case["first_edge"]) % 5e-9 == pytest.approx(3.75e-9)


def test_pwl_steps():
    assert lock.pwl([(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.2, edge=1e-12) == \
        "0 0 1e-09 0 1.001e-09 1.2 3e-09 1.2 3.001e-09 0"


def test_defaults_need_name_and_stop():
    with pytest.raises(BenchError):
        lock.defaults({"name": "x"})
    assert lock.defaults({"name": "x", "stop": 1e-6})["fref"] == 200e6


# events

def test_read_events_known_answer(tmp_path):
    events = lock.read_events(write(tmp_path, VCD), ["a", "b", "c"])
    assert list(events["a"][0]) == [0.0, 1e-9, 2.5e-9]
    assert events["a"][1] == ["0", "1", "0"]
    assert lock.level(events, "c", 1e-9) == "x"
    assert lock.level(events, "c", 2e-9) == "1"
    assert lock.bus(events, ["a", "b"], 1.2e-9) == 3
    assert lock.bus(events, ["b", "a"], 2.6e-9) == 0
    assert lock.bus(events, ["a", "c"], 0.5e-9) is None
    assert list(lock.rises(events, "a")) == [1e-9]
    assert list(lock.falls(events, "a")) == [2.5e-9]
    assert list(lock.rises(events, "b")) == [3e-9]
    assert list(lock.falls(events, "b")) == [1.5e-9]
    assert list(lock.rises(events, "c")) == []


@pytest.mark.parametrize("text", [
    VCD.replace("$enddefinitions $end", ""),
    VCD.replace("#1500", "#15x0"),
    VCD.replace("1#\n", "1?\n"),
    VCD.replace("$timescale 1 ps $end", "$timescale 1 parsec $end"),
    VCD.replace("$timescale 1 ps $end", ""),
    VCD.replace("x#\n", ""),
])
def test_read_events_refuses_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        lock.read_events(write(tmp_path, text), ["a", "b", "c"])


def test_read_events_refuses_a_missing_signal(tmp_path):
    with pytest.raises(ValueError):
        lock.read_events(write(tmp_path, VCD), ["a", "d"])


# the deck itself

def test_counter_and_fb_of_the_model(tmp_path):
    """With band 8 held at vmid, the counter reads 768 times the oscillator over
    its target, and fb runs at the oscillator over N."""
    missing = [tool for tool in ("ngspice", "iverilog", "openvaf") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"the model deck test needs {', '.join(missing)}")
    result = lock.run(FIT, {"name": "fixed", "stop": 600e-9}, tmp_path,
                      source=ROOT / "tests" / "cases" / "ctrl_fixed.sv")
    events = result["events"]
    frequency = lock.band_frequency(FIT, 8, FIT["vmid"])
    expected = lock.TARGET_COUNT * frequency / (26 * 200e6)
    count = lock.bus(events, lock.COUNT_BITS, 590e-9)
    assert abs(count - expected) <= 1
    fb = lock.rises(events, "fbd")
    assert np.mean(np.diff(fb[5:])) == pytest.approx(26 / frequency, rel=1e-4)
    clk100 = lock.rises(events, "clk100")
    assert np.mean(np.diff(clk100)) == pytest.approx(10e-9, rel=1e-6)


# bench helpers

def events_from(changes):
    return {name: (np.array([t for t, _ in steps]), [level for _, level in steps])
            for name, steps in changes.items()}


def test_order_gaps_known_answer():
    import logic
    good = events_from({"out_en": [(0, "0"), (2e-9, "1"), (5e-9, "0")],
                        "hold": [(0, "1"), (1e-9, "0"), (15e-9, "1")]})
    assert logic.order_gaps(good) == pytest.approx([10e-9, 1e-9])
    # hold rising with out_en, or before it, is caught
    bad = events_from({"out_en": [(0, "0"), (12e-9, "1"), (20e-9, "0")],
                       "hold": [(0, "1"), (1e-9, "0"), (20e-9, "1")]})
    assert min(logic.order_gaps(bad)) == 0
    missing = events_from({"out_en": [(0, "0"), (12e-9, "1"), (20e-9, "0")],
                           "hold": [(0, "1"), (1e-9, "0")]})
    assert min(logic.order_gaps(missing)) == -np.inf


def test_held_changes_known_answer():
    import logic
    events = events_from({"out_en": [(0, "0"), (10e-9, "1"), (30e-9, "0")],
                          "hold": [(0, "1"), (5e-9, "0"), (40e-9, "1")],
                          "b0d": [(0, "0"), (2e-9, "1"), (20e-9, "0"), (50e-9, "1")]})
    assert logic.held_changes(events, ["b0d"]) == [("b0d", 20e-9)]
    assert logic.held_changes(events, ["b0d"], start=25e-9) == []


@pytest.mark.parametrize("line, trouble", [
    ("Instance: alogic   Message: XSPICE time is behind vtime:", True),
    ("Error: time reversal (9.8701e-07->9.869895545e-07) in Icarus Shim VPI!", True),
    ("WARNING: client simulator requested output in the past: 1 < 2", True),
    ("WARNING: output scheduled with impossible delay (-1e-12) at 1/2.", True),
    ("Note: Simulation executed from .control section", False),
    (" Reference value :  3.40102e-06", False),
])
def test_cosim_trouble_is_caught(line, trouble):
    assert bool(lock.COSIM_TROUBLE.search(line)) == trouble


def test_expected_code_follows_the_product():
    import logic
    # band 9 of FIT tunes about -300 MHz/V, so 300 uA gives 90 uA*GHz/V
    code, gain = logic.expected_code(FIT, 9)
    assert gain == pytest.approx(300e6, rel=0.05)
    assert code == 3
    slow = dict(FIT, vco_poly=[5.2e9, -170e6, 0.0])
    assert logic.expected_code(slow, 9)[0] == 3
    middle = dict(FIT, vco_poly=[5.2e9, -340e6, 0.0])
    assert logic.expected_code(middle, 9)[0] == 2
    fast = dict(FIT, vco_poly=[5.2e9, -400e6, 0.0])
    assert logic.expected_code(fast, 9)[0] == 1


def test_settled_errors_known_answer():
    import logic
    reference = [(0, "0")] + [(t, level) for k in range(20) for t, level in
                              ((10e-9 + 5e-9 * k, "1"), (12e-9 + 5e-9 * k, "0"))]
    fb = [(0, "0")] + [(t, level) for k in range(20) for t, level in
                       ((10e-9 + 5e-9 * k + 7e-12, "1"), (12e-9 + 5e-9 * k, "0"))]
    events = events_from({"refd": reference, "fbd": fb})
    errors = logic.settled_errors(events, 200e-9, cycles=16)
    assert len(errors) == 16
    assert np.allclose(errors, 7e-12)
    with pytest.raises(BenchError):
        logic.settled_errors(events, 30e-9, cycles=16)


# the logic bench's cases

def test_logic_bench_plans_every_case_once_in_checking_order(tmp_path):
    import logic
    cases = logic.all_cases(FIT)
    names = [case["name"] for case in cases]
    assert names == (["n26_on_band", "n26_between_bands", "n25_on_band", "n25_between_bands"]
                     + [f"phase_{index}" for index in range(8)]
                     + ["unreachable_low", "unreachable_high", "reference_stop", "loss_of_lock",
                        "register_writes"])
    by_name = dict(zip(names, cases))
    # band 9 sits at a0 and band 10 60 MHz above it
    assert by_name["n26_on_band"]["fref"] * 26 == pytest.approx(5.2e9, rel=1e-9)
    assert by_name["n26_between_bands"]["fref"] * 26 == pytest.approx(
        (5.2e9 + lock.band_frequency(FIT, 10, 0.6)) / 2, rel=1e-9)
    assert by_name["n26_on_band"]["writes"] == [] and by_name["n25_on_band"]["writes"]
    assert by_name["phase_3"]["phase0"] == pytest.approx(3 / 8)
    assert by_name["unreachable_low"]["fref"] < 200e6 < by_name["unreachable_high"]["fref"]
    assert by_name["reference_stop"]["ref_gaps"] == [(7e-6, 8e-6)]
    assert by_name["loss_of_lock"]["kicks"] == [(7e-6, logic.KICK)]
    own, forced, _ = logic.forced_band(FIT)
    assert own != forced
    assert (14e-6 - 100e-9, logic.BAND, forced) in by_name["register_writes"]["writes"]

    runs = logic.Runs(FIT, tmp_path)
    runs.jobs["phase_0"] = None
    with pytest.raises(BenchError, match="two cases are named phase_0"):
        runs.start(by_name["phase_0"])
