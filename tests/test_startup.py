"""Deck rewriting of the start-up bench"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import startup  # noqa: E402
from model.sim import BenchError  # noqa: E402

CIRCUIT = """divider test
vsup vdd 0 1.2
r1 vdd mid 1k
r2 mid 0 1k
c1 mid 0 1p
.ic v(mid)=0.3
"""


def deck(control, circuit=CIRCUIT):
    return circuit + ".control\n" + control + ".endc\n.end\n"


def control_of(text):
    return text.split(".control\n", 1)[1].split(".endc", 1)[0].splitlines()


# first analysis

@pytest.mark.parametrize("analysis", ["op", "dc vsup 0 1.2 0.1", "ac dec 10 1 1e6"])
def test_a_dc_or_small_signal_first_analysis_becomes_an_op(analysis):
    text, check = startup.startup_deck(deck(f"let x = 1\n{analysis}\ntran 1n 1u\necho done\n"))
    assert check == {"analysis": "op"}
    assert control_of(text) == ["op", "echo startup_plot = $curplot"]
    assert ".ic v(mid)=0.3" in text
    assert "echo done" not in text and "let x = 1" not in text


def test_a_transient_is_cut_to_a_few_points_and_keeps_its_ic():
    text, check = startup.startup_deck(deck("* run\n  tran $&tstep $&tstop uic\nop\n"))
    assert check == {"analysis": "tran"}
    control = control_of(text)
    assert control[0] == "tran 1p 5p 0 1p"
    assert "uic" not in text
    assert ".ic v(mid)=0.3" in text
    assert text.rstrip().endswith(".end")


def test_the_includes_follow_the_title():
    text, _ = startup.startup_deck(deck("tran 1n 1u\n"), ".include header.spice")
    assert text.splitlines()[:2] == ["divider test", ".include header.spice"]


def test_a_supply_ramped_from_zero_runs_to_the_end_of_its_ramp():
    circuit = CIRCUIT.replace("vsup vdd 0 1.2", ".param tramp=200n\nvsup vdd 0 pwl(0 0 {tramp} 1.2)")
    text, check = startup.startup_deck(deck("tran 2n 4u\n", circuit))
    assert check == {"analysis": "ramp"}
    assert ".csparam startup_ramp_end={tramp}" in text
    assert control_of(text)[0] == "tran 2n $&startup_ramp_end"


def test_a_pwl_supply_that_starts_high_is_no_ramp():
    circuit = CIRCUIT.replace("vsup vdd 0 1.2", "vsup vdd 0 pwl 0 1.2 1u 1.2")
    _, check = startup.startup_deck(deck("tran 2n 4u\n", circuit))
    assert check == {"analysis": "tran"}


@pytest.mark.parametrize("text", [
    CIRCUIT + ".end\n",
    deck("let x = 1\necho x\n"),
    deck("tran 1n 1u\n", CIRCUIT + ".tran 1n 1u\n"),
    CIRCUIT + ".control\ntran 1n 1u\n.end\n",
])
def test_a_deck_without_control_or_analysis_is_refused(text):
    with pytest.raises(BenchError):
        startup.startup_deck(text)


# judging a run

def test_an_op_that_made_its_plot_started():
    assert startup.judge("No. of Data Rows : 1\nstartup_plot = op1\n", 0, {"analysis": "op"}) is None


def test_a_transient_that_stopped_at_its_first_point_failed():
    log = ('Error: Transient op failed, timestep too small\n'
           'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xbias.drain1"\n'
           'tran simulation(s) aborted\nError: no such vector time\nstartup_plot = const\n')
    cause = startup.judge(log, 0, {"analysis": "tran"})
    assert 'trouble with node "xbias.drain1"' in cause
    assert "no such vector" not in cause


def test_a_short_transient_failed():
    log = "startup_plot = tran1\nstartup_end = 2e-12\nstartup_stop = 5e-12\n"
    assert "stopped at" in startup.judge(log, 0, {"analysis": "tran"})


def test_a_transient_without_its_end_failed():
    assert startup.judge("startup_plot = tran1\n", 0, {"analysis": "tran"}) is not None


# runs in ngspice

@pytest.mark.parametrize("control,circuit", [
    ("tran 1n 1u\n", CIRCUIT),
    ("dc vsup 0 1 0.1\n", CIRCUIT),
    ("tran 2n 4u\n", CIRCUIT.replace("vsup vdd 0 1.2", "vsup vdd 0 pwl 0 0 1u 1.2")),
])
def test_the_rewritten_deck_runs(tmp_path, control, circuit):
    text, check = startup.startup_deck(deck(control, circuit))
    (tmp_path / "run.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    print(f"ngspice {check['analysis']}: exit {run.returncode}")
    assert startup.judge(run.stdout + run.stderr, run.returncode, check) is None
