"""Loop deck builder and trajectory comparison tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from model.sim import BenchError  # noqa: E402

PS = 1e-12
CELLS = {"netlist": CASES / "loop_cells.spice"}


@pytest.fixture(autouse=True)
def test_top(monkeypatch):
    monkeypatch.setattr(loop, "TOP", CASES / "loop_top.sp")


# netlist reading

def test_statements_join_continuations_and_drop_comments():
    lines = loop.statements("* title\nxa 1 2 m w=1u $ note\n+ l=2u\n\n* comment\nxb 3 4 m\n")
    print(lines)
    assert lines == ["xa 1 2 m w=1u l=2u", "xb 3 4 m"]


def test_subckt_ports_and_body():
    ports, body = loop.subckt(CELLS["netlist"].read_text(), "lf")
    assert ports[:5] == ["vctrl", "preset", "ptap0", "ptap1", "ib_cp"]
    assert body[-1].startswith("xsw vctrl close drive vss") and body[-1].endswith("pd=4.68u")


def test_subckt_missing_or_open_fails():
    with pytest.raises(BenchError):
        loop.subckt(CELLS["netlist"].read_text(), "cp")
    with pytest.raises(BenchError):
        loop.subckt(".subckt lf a b\nxr a b rppd\n", "lf")


# placing blocks as the top level does

def test_block_instances_follow_top_level():
    lines, nets = loop.block_instances(CELLS, ("bias", "pfd"))
    print("\n".join(lines))
    assert lines[1] == "xpfd fb refclk up upb dn dnb pe_flag pe_clear vdd 0 pfd"
    assert "vss" not in nets and {"fb", "refclk", "ib_cp"} <= nets


def test_block_instances_new_port_connects_by_name():
    lines, _ = loop.block_instances(CELLS, ("lf",))
    assert lines == ["xlf vctrl preset ptap0 ptap1 ib_cp vmid vmid_lo vmid_hi vdd 0 lf"]


def test_block_instances_missing_block_fails():
    with pytest.raises(BenchError):
        loop.block_instances(CELLS, ("bias", "vco_var"))


def test_wire_loads_only_on_given_nets():
    assert loop.wire_loads({"fb", "up"}) == ["cw_fb fb 0 15f"]


def test_varactor_load_stops_at_the_tank():
    text, gate = loop.varactor_load(CELLS)
    print(text)
    lines = text.splitlines()
    names = sorted(line.split()[0] for line in lines[1:-1])
    assert lines[0] == f".subckt varactor_load vctrl {gate} vdd vss"
    assert gate in ("va", "vb")
    assert names == ["xcva", "xcvb", "xrm1", "xrm2", "xrva", "xrvb", "xva0", "xvb0"]
    assert "xcva vss va cap_cmim w=27u l=27u" in lines


def test_filter_plate():
    assert loop.filter_plate(CELLS) == "n1"


def test_filter_plate_needs_one_zero_resistor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lf vctrl vss\nxr1 vctrl n1 vss rppd\nxr2 n2 vctrl vss rppd\n.ends lf\n")
    with pytest.raises(BenchError):
        loop.filter_plate({"netlist": netlist})


def test_coil_taps():
    assert loop.coil_taps(CELLS) == {"xvco.tap"}


def test_varactor_bias_is_the_varactors_far_node():
    assert loop.varactor_bias(CELLS) == "xvco.vvar"


def test_varactor_bias_needs_one_node(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco outp outn vctrl vdd vss\n"
                       "xrva va vctrl vss rppd\nxrvb vb vctrl vss rppd\n"
                       "xva va vbias1 vss vco_var\nxvb vb vbias2 vss vco_var\n.ends vco\n")
    with pytest.raises(BenchError):
        loop.varactor_bias({"netlist": netlist})


# held logic inputs

def test_held_levels_drive_each_pin_through_a_logic_output():
    lines = loop.held_levels(1.2, {"out_en": 1, "hold": 0}).splitlines()
    print(lines)
    assert lines == ["vout_en out_en_drive 0 1.2", "rout_en out_en_drive out_en 1000",
                     "vhold hold_drive 0 0", "rhold hold_drive hold 1000"]


def test_step_rises_through_a_logic_output():
    lines = loop.step("cp_en", 1.2, 10e-9).splitlines()
    assert lines[0] == "vcp_en cp_en_drive 0 pwl 0 0 1e-08 0 1.005e-08 1.2"
    assert lines[1] == "rcp_en cp_en_drive cp_en 1000"
    assert loop.step("pe_clear", 1.2, None).splitlines()[0] == "vpe_clear pe_clear_drive 0 0"


# trajectory comparison

DECAY = 30 * np.exp(-np.arange(40) / 8)


def test_step_error_ignores_offset_and_step_size():
    measured = (DECAY + 12) * PS
    model = (2 * DECAY - 3) * PS
    assert loop.step_error(measured, model) == pytest.approx(0, abs=1e-6)


def test_step_error_known_deviation_either_sign():
    measured = (DECAY + 12) * PS
    initial = 30 - np.mean(DECAY[-8:])
    for sign in (1, -1):
        model = DECAY.copy()
        model[10] += sign * 3
        error = loop.step_error(measured, model * PS)
        print(f"3 ps at cycle 10 of a {initial:.2f} ps step: {error:.3f} %")
        assert error == pytest.approx(100 * 3 / initial, rel=1e-6)

    # the slower loop of the two, in either place
    slow = 30 * np.exp(-np.arange(40) / 16)
    forward = loop.step_error(slow * PS, DECAY * PS)
    assert forward == pytest.approx(loop.step_error(DECAY * PS, slow * PS), rel=1e-9)
    assert 15 < forward < 25


def test_step_error_bad_input_fails():
    with pytest.raises(BenchError):
        loop.step_error(DECAY * PS, DECAY[:39] * PS)
    with pytest.raises(BenchError):
        loop.step_error(DECAY * PS, np.where(np.arange(40) == 5, np.nan, DECAY) * PS)
    with pytest.raises(BenchError):
        loop.step_error(np.full(40, 3 * PS), DECAY * PS)
    with pytest.raises(BenchError):
        loop.step_error(DECAY * PS, np.full(40, 3 * PS))


# open-loop trim

GAINS = {"drop_mismatch": 0.6, "drop_gate": 0.4, "bias_mismatch": 0.07, "bias_gate": -0.09}


def plant(vctrl, drop, bias, slope=-265e6, v0=0.5841, d0=-11.5e-3, m0=7.5e-3):
    """A linear open loop: frequency error and plate mismatch of a trim point."""
    error = slope * (vctrl - v0 + GAINS["drop_gate"] * (drop - d0) + GAINS["bias_gate"] * bias)
    return error, m0 + GAINS["drop_mismatch"] * drop + GAINS["bias_mismatch"] * bias


def test_trim_step_trims_a_linear_plant_in_one_step():
    vctrl, drop = 0.5728, 0.0
    error, mismatch = plant(vctrl, drop, 0.0)
    vctrl, drop = loop.trim_step(vctrl, drop, error, mismatch, -265e6, GAINS, -4.5e-3)
    error, mismatch = plant(vctrl, drop, -4.5e-3)
    print(f"vctrl {vctrl:.6f} V, C1 {drop * 1e3:+.4f} mV: {error:+.1f} Hz, {mismatch * 1e6:+.3f} uV")
    assert abs(error) < 1e3 and abs(mismatch) < 1e-6
    assert drop == pytest.approx(-(7.5e-3 - 0.07 * 4.5e-3) / 0.6, rel=1e-9)


def test_trim_step_moves_vctrl_against_the_error_for_either_sign_of_kvco():
    # a fast open loop with negative Kvco needs a higher vctrl, with positive Kvco a lower one
    up, _ = loop.trim_step(0.6, 0.0, 1e6, 0.0, -250e6, GAINS, 0.0)
    down, _ = loop.trim_step(0.6, 0.0, 1e6, 0.0, 250e6, GAINS, 0.0)
    assert up == pytest.approx(0.604) and down == pytest.approx(0.596)


def test_trim_step_counts_the_plate_pull_on_the_frequency():
    # a slow open loop: lowering the plate 10 mV lowers the gates 4 mV, 1 MHz onto the target
    vctrl, drop = loop.trim_step(0.6, 0.0, -1e6, 6e-3, -250e6, GAINS, 0.0)
    assert drop == pytest.approx(-10e-3)
    assert vctrl == pytest.approx(0.6)


def test_trim_step_counts_the_bias_pull():
    # a bias preset 5 mV lower raises the gates 0.45 mV and lowers the mismatch 0.35 mV
    vctrl, drop = loop.trim_step(0.6, 0.0, 0.0, 0.35e-3, -250e6, GAINS, -5e-3)
    assert drop == pytest.approx(0.0, abs=1e-12)
    assert vctrl == pytest.approx(0.6 - 0.45e-3)


def test_trim_step_refuses_a_flat_slope_or_decay():
    with pytest.raises(BenchError):
        loop.trim_step(0.6, 0.0, 1e6, 0.0, 0.0, GAINS, 0.0)
    with pytest.raises(BenchError):
        loop.trim_step(0.6, 0.0, 1e6, 0.0, -250e6, {**GAINS, "drop_mismatch": 0.0}, 0.0)


# fitted network behind the trim

# With a tiny varactor resistance the gates and vctrl are one node, and the
# plate relaxes into it over r1 (C1 in series with that node).
MERGED = {"r1": 8e3, "c1": 80e-12, "c2": 0.3e-12, "c_node": 0.2e-12, "varactor_r": 1.0,
          "varactor_c": 2.5e-12}


def window_mean(function, t_from, t_to):
    times = np.arange(0, loop.OPEN_STOP + loop.NETWORK_STEP / 2, loop.NETWORK_STEP)
    inside = (times > t_from) & (times < t_to) if t_to < loop.OPEN_STOP else times >= t_from
    return float(np.mean(function(times[inside])))


def test_network_gains_of_a_merged_node():
    node = MERGED["c2"] + MERGED["c_node"] + MERGED["varactor_c"]
    c1 = MERGED["c1"]
    tau = MERGED["r1"] * node * c1 / (node + c1)
    gains = loop.network_gains(MERGED, 1e-15)
    print(gains)
    closing = (loop.STEADY_FROM - loop.T_REF, loop.STEADY_FROM)
    counting = (loop.FREQUENCY_FROM, loop.OPEN_STOP)

    # a plate drop decays on the mismatch and moves the node by C1's share
    assert gains["drop_mismatch"] == pytest.approx(window_mean(lambda t: np.exp(-t / tau), *closing),
                                                   rel=1e-3)
    assert gains["drop_gate"] == pytest.approx(
        window_mean(lambda t: c1 / (c1 + node) * (1 - np.exp(-t / tau)), *counting), rel=1e-3)

    # an instant bias relaxation puts the varactors' share of charge on the node
    start = loop.VARACTOR_SHARE * MERGED["varactor_c"] / node
    end = loop.VARACTOR_SHARE * MERGED["varactor_c"] / (node + c1)
    assert gains["bias_mismatch"] == pytest.approx(
        window_mean(lambda t: start * np.exp(-t / tau), *closing), rel=1e-3)
    assert gains["bias_gate"] == pytest.approx(
        window_mean(lambda t: -end - (start - end) * np.exp(-t / tau), *counting), rel=1e-3)


def test_network_gains_signs_and_a_slow_bias(monkeypatch):
    fitted = {"r1": 8.03e3, "c1": 80.1e-12, "c2": 0.306e-12, "c_node": 0.197e-12,
              "varactor_r": 1.11e3, "varactor_c": 2.73e-12}
    gains = loop.network_gains(fitted, 13.6e-9)
    print(gains)
    assert 0.5 < gains["drop_mismatch"] < 0.7 and 0.3 < gains["drop_gate"] < 0.5
    assert gains["bias_mismatch"] > 0 > gains["bias_gate"]

    # the bias pull scales with the varactors' share and vanishes for a bias that stays put
    monkeypatch.setattr(loop, "VARACTOR_SHARE", 2 * loop.VARACTOR_SHARE)
    doubled = loop.network_gains(fitted, 13.6e-9)
    assert doubled["bias_mismatch"] == pytest.approx(2 * gains["bias_mismatch"], rel=1e-9)
    assert doubled["drop_mismatch"] == pytest.approx(gains["drop_mismatch"], rel=1e-9)
    assert abs(loop.network_gains(fitted, 1.0)["bias_gate"]) < 1e-6


@pytest.mark.parametrize("key,value", [("c1", 0.0), ("varactor_r", -1e3), ("c2", float("nan"))])
def test_network_gains_bad_fit_fails(key, value):
    with pytest.raises(BenchError):
        loop.network_gains({**MERGED, key: value}, 12e-9)
    with pytest.raises(KeyError):
        loop.network_gains({k: v for k, v in MERGED.items() if k != key}, 12e-9)


def test_network_gains_bad_time_constant_fails():
    with pytest.raises(BenchError):
        loop.network_gains(MERGED, 0.0)


# varactor bias after the tank's restart

NS = 1e-9
LIFT_TIMES = np.arange(1.5, 20, 1.0) * NS


@pytest.mark.parametrize("amplitude", [6.5e-3, -2.7e-3])
def test_relaxation_reads_amplitude_and_time_constant(amplitude):
    lifted = amplitude * np.exp(-LIFT_TIMES / (10.5 * NS))
    found, tau = loop.relaxation(LIFT_TIMES, lifted)
    print(f"{found * 1e3:+.4f} mV over {tau / NS:.3f} ns")
    assert found == pytest.approx(amplitude, rel=1e-6)
    assert tau == pytest.approx(10.5 * NS, rel=1e-6)


def test_relaxation_with_a_known_time_constant_fits_either_sign():
    # a small lift left after a correction, with ripple that changes its sign
    lifted = 0.1e-3 * np.exp(-LIFT_TIMES / (15 * NS)) + 0.05e-3 * (-1.0) ** np.arange(len(LIFT_TIMES))
    found, tau = loop.relaxation(LIFT_TIMES, lifted, 15 * NS)
    assert tau == 15 * NS
    assert found == pytest.approx(0.1e-3, abs=0.03e-3)


def test_bias_means_follow_the_decay_under_ripple():
    # 5.2 GHz tank, bias lifted 6 mV decaying over 11 ns with 5 mV of ripple at twice the tank
    time = np.arange(0, 20 * NS, 2e-12)
    tank = np.sin(2 * np.pi * 5.2e9 * time)
    bias = 0.2 + 6e-3 * np.exp(-time / (11 * NS)) + 5e-3 * np.sin(4 * np.pi * 5.2e9 * time)
    times, means = loop.bias_means(time, {"tank": tank, "bias": bias}, 1 * NS, 20 * NS)
    expected = 0.2 + 6e-3 * np.exp(-times / (11 * NS))
    assert np.all(np.diff(times) > 0) and times[0] > 1 * NS and times[-1] < 20 * NS
    assert means == pytest.approx(expected, abs=20e-6)


def test_relaxation_bad_input_fails():
    lifted = 2e-3 * np.exp(-LIFT_TIMES / (10 * NS))
    with pytest.raises(BenchError):
        loop.relaxation(LIFT_TIMES, lifted - 1e-3)
    with pytest.raises(BenchError):
        loop.relaxation(LIFT_TIMES, lifted[::-1])
    with pytest.raises(BenchError):
        loop.relaxation(LIFT_TIMES, np.where(LIFT_TIMES > 5 * NS, np.nan, lifted))
    with pytest.raises(BenchError):
        loop.relaxation(LIFT_TIMES[:2], lifted[:2])
    with pytest.raises(BenchError):
        loop.relaxation(LIFT_TIMES, lifted, -10 * NS)


# operating point carried from one whole-loop deck to the next

OP_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xvco.sa                               0.885669
vctrl                                 0.610172
xlf.n1                                0.602552
l.xvco.xl.lhalfn#branch            8.71848e-06
vdd#branch                          -0.0101521

 Reference value :  1.99870e-08
"""


def test_operating_point_reads_nodes_and_leaves_branches_out():
    nodes = loop.operating_point(OP_LOG)
    assert nodes == {"vdd": 1.2, "xvco.sa": 0.885669, "vctrl": 0.610172, "xlf.n1": 0.602552}


@pytest.mark.parametrize("text", ["", "Doing analysis\nNote: done\n",
                                  "Initial Transient Solution\n----\n\nNode Voltage\n---- -------\n\n"])
def test_operating_point_missing_or_empty_fails(text):
    with pytest.raises(BenchError):
        loop.operating_point(text)


def test_nodeset_leaves_held_nodes_to_their_ic():
    line = loop.nodeset_lines(loop.operating_point(OP_LOG), {"vctrl", "xlf.n1"})
    assert line.startswith(".nodeset v(vdd)=1.2")
    assert "v(xvco.sa)=0.885669" in line
    assert "vctrl" not in line and "xlf.n1" not in line
    assert loop.nodeset_lines(None, set()) == ""



def test_the_seed_takes_every_divider_node_and_only_the_pump_side_of_the_detector(tmp_path):
    (tmp_path / "divider.log").write_text(OP_LOG)
    (tmp_path / "detector.log").write_text(OP_LOG.replace("xlf.n1                                0.602552",
                                                          "xlf.n1                                0.599000")
                                           .replace("xvco.sa", "xpfd.sa"))
    seed = loop.fit_seed({"dir": tmp_path})
    assert seed["xlf.n1"] == 0.599 and seed["xvco.sa"] == 0.885669
    assert "xpfd.sa" not in seed and seed["vctrl"] == 0.610172


def test_the_seed_is_empty_without_the_fit_logs(tmp_path):
    (tmp_path / "divider.log").write_text("Doing analysis\nNote: done\n")
    assert loop.fit_seed({"dir": tmp_path}) == {}

# fitted fb edge

def test_fb_width_gives_the_measured_rise_time():
    # 28 ps at 200 MHz is the width of 0.016 that the settling run first used
    assert loop.fb_width({"fb_edge": 28e-12, "fref": 200e6}) == pytest.approx(0.016, rel=0.002)
    assert loop.fb_width({"fb_edge": 56e-12, "fref": 200e6}) == pytest.approx(0.032, rel=0.002)


@pytest.mark.parametrize("edge", [0.0, -30e-12, 1e-9, float("nan")])
def test_fb_width_implausible_edge_fails(edge):
    with pytest.raises(loop.BenchError):
        loop.fb_width({"fb_edge": edge, "fref": 200e6})


def test_fb_width_missing_edge_fails():
    with pytest.raises(KeyError):
        loop.fb_width({"fref": 200e6})


# child processes

BURN = "import time\nwhile time.process_time() < {}: pass\n"


def burn(seconds, folder, name, results):
    results[name] = loop.run_process([sys.executable, "-c", BURN.format(seconds)], folder,
                                     folder / f"{name}.log")


def test_run_process_counts_each_of_two_concurrent_children(tmp_path):
    import threading
    results = {}
    workers = [threading.Thread(target=burn, args=(seconds, tmp_path, name, results))
               for seconds, name in ((0.3, "short"), (0.8, "long"))]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    print(results)
    for seconds, name in ((0.3, "short"), (0.8, "long")):
        code, cpu, wall = results[name]
        assert code == 0
        assert seconds <= cpu < seconds + 0.2
        assert wall >= cpu - 0.05


def test_accounted_counts_its_own_children():
    import subprocess
    result, cpu = loop.accounted(subprocess.run, [sys.executable, "-c", BURN.format(0.3)])
    assert result.returncode == 0
    assert 0.3 <= cpu < 0.5


def test_run_process_stops_on_cancel(tmp_path):
    import threading
    import time
    cancel = threading.Event()
    threading.Timer(0.3, cancel.set).start()
    start = time.time()
    code, _, _ = loop.run_process([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path,
                                  tmp_path / "sleep.log", cancel)
    assert code != 0 and time.time() - start < 5


RC_DECK = """* rc
v1 in 0 pulse(0 1 0 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 20n
wrdata rc.dat v(out)
.endc
.end
"""


def test_run_deck_returns_the_log(tmp_path):
    text, cpu = loop.run_deck(tmp_path, "rc", RC_DECK)
    assert "rc" in (tmp_path / "rc.sp").read_text() and (tmp_path / "rc.dat").exists()
    assert text == (tmp_path / "rc.log").read_text()
    assert 0 <= cpu < 5


def test_run_deck_garbled_deck_fails(tmp_path):
    with pytest.raises(BenchError):
        loop.run_deck(tmp_path, "bad", RC_DECK.replace("r1 in out 1k", "r1 in out 1k\nxbad in out nothere"))


def test_run_deck_missing_folder_fails(tmp_path):
    with pytest.raises(OSError):
        loop.run_deck(tmp_path / "missing", "rc", RC_DECK)


def test_background_hands_back_the_result_or_the_failure():
    def chain(value, cancel=None):
        if value < 0:
            raise BenchError("negative")
        return 2 * value

    assert loop.Background(chain, 21).join() == 42
    with pytest.raises(BenchError):
        loop.Background(chain, -1).join()
