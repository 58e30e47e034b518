"""Child runs, their CPU accounting and concurrent jobs"""

import re
import resource
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sim  # noqa: E402
from model.sim import BenchError  # noqa: E402

# a fixed amount of work, so that its CPU time does not depend on the load
BURN = "total = 0\nfor k in range({count}):\n    total += k * k\n"
COUNT = 3_000_000


def burn(count=COUNT):
    return [sys.executable, "-c", BURN.format(count=count)]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_a_child_reports_its_own_output_exit_code_and_cpu():
    code, stdout, stderr, cpu, wall = sim.run_child([sys.executable, "-c", "import sys; print('out'); "
                                               "print('err', file=sys.stderr); sys.exit(3)"])
    assert (code, stdout, stderr) == (3, "out\n", "err\n")
    assert 0 <= cpu < 5 and cpu <= wall + 0.05


def test_a_missing_program_fails():
    with pytest.raises(OSError):
        sim.run_child(["no-such-program-anywhere"])


def test_concurrent_children_each_get_their_own_cpu():
    # A single and a double amount of work at once. Were the CPU read from the
    # children's shared total, the later run would also carry the earlier one's,
    # more than its own wall time. The cores' speed varies too much here for a
    # fixed ratio of the two CPU times.
    before = children_cpu()
    with sim.metered() as meter:
        (_, _, _, single, single_wall), (_, _, _, double, double_wall) = sim.together(
            lambda: sim.run_child(burn()), lambda: sim.run_child(burn(2 * COUNT)))
    assert single > 0 and double > 0
    assert single <= single_wall + 0.05
    assert double <= double_wall + 0.05
    assert meter.runs == 2
    assert meter.cpu == pytest.approx(single + double)
    assert children_cpu() - before == pytest.approx(single + double, rel=0.05, abs=0.05)


def test_nested_meters_and_detached_jobs():
    with sim.metered() as outer:
        with sim.metered() as inner:
            inherited = sim.start(sim.run_child, burn(100_000))
            detached = sim.start(sim.run_child, burn(100_000), detached=True)
            inherited.result()
            detached.result()
        sim.run_child(burn(100_000))
    assert inner.runs == 1 and outer.runs == 2
    assert inherited.cpu == pytest.approx(inner.cpu)
    assert detached.meter.runs == 1 and detached.cpu > 0
    assert outer.cpu > inner.cpu


def test_no_more_children_at_once_than_the_slots(tmp_path):
    record = tmp_path / "record.txt"
    script = (f"import os, time\n"
              f"def note(word):\n"
              f"    with open({str(record)!r}, 'a') as out:\n"
              f"        out.write(f'{{word}} {{time.monotonic()}}\\n')\n"
              f"note('start')\n" + BURN.format(count=400_000) + "note('end')\n")
    sim.together(*[lambda: sim.run_child([sys.executable, "-c", script])] * (2 * sim.PARALLEL_RUNS))
    events = sorted((float(moment), word) for word, moment in
                    (line.split() for line in record.read_text().splitlines()))
    assert len(events) == 4 * sim.PARALLEL_RUNS
    running = peak = 0
    for _, word in events:
        running += 1 if word == "start" else -1
        peak = max(peak, running)
    assert peak <= sim.PARALLEL_RUNS
    assert running == 0


def test_a_failed_job_raises_where_its_result_is_read():
    def fail():
        raise BenchError("broken")

    job = sim.start(fail)
    with pytest.raises(BenchError, match="broken"):
        job.result()


def test_together_keeps_the_order_and_lets_every_call_finish():
    finished = []

    def slow():
        time.sleep(0.2)
        finished.append("slow")
        return 1

    def fail():
        raise BenchError("first failure")

    assert sim.together(lambda: 1, lambda: 2, lambda: 3) == [1, 2, 3]
    with pytest.raises(BenchError, match="first failure"):
        sim.together(fail, slow)
    assert finished == ["slow"]


def test_a_failed_deck_fails_the_run(tmp_path):
    sim.write_spiceinit(tmp_path)
    with pytest.raises(BenchError, match="ngspice failed on broken"):
        sim.run_ngspice(tmp_path, "broken", "* broken deck\nr1 a 0 nonsense\n.tran\n.end\n")


def test_lines_from_threads_stay_whole(capsys):
    def talk(index):
        for count in range(200):
            sim.log(f"line {count} of thread {index}", "test")

    threads = [threading.Thread(target=talk, args=(index,)) for index in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 800
    assert all(re.fullmatch(r"test: line \d+ of thread \d", line) for line in lines)


def test_spiceinit_is_replaced_whole(tmp_path):
    sim.write_spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert text.startswith("set num_threads=1\n")
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def test_continued_lines_are_joined_and_comments_dropped():
    text = "* title\n  r1 a b\n+ 1k $ load\n\n*  note\n\tc1 b 0\n  +  2p\n"
    assert sim.joined_lines(text) == ["r1 a b 1k $ load", "c1 b 0 2p"]


def test_a_continuation_with_nothing_before_it_stays_a_line():
    assert sim.joined_lines("+ 1k\nr1 a b\n") == ["+ 1k", "r1 a b"]


# corner settings

CORNER = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "125",
          "SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
          "SIGNOFF_NETLIST": "/tmp/run/cells.spice"}


def set_corner(monkeypatch, **extra):
    monkeypatch.delenv("SIGNOFF_NSEL", raising=False)
    for name, value in {**CORNER, **extra}.items():
        monkeypatch.setenv(name, value)


def test_a_corner_without_n_fails(monkeypatch):
    set_corner(monkeypatch)
    with pytest.raises(BenchError, match="N is not set"):
        sim.corner()


def test_n_comes_from_the_row_or_the_command(monkeypatch):
    set_corner(monkeypatch, SIGNOFF_NSEL="0")
    run = sim.corner()
    assert (run["name"], run["vdd"], run["temp"], run["nsel"]) == ("ss_hot", 1.14, 125.0, 0)
    assert sim.corner(0)["nsel"] == 0
    set_corner(monkeypatch)
    assert sim.corner(1)["nsel"] == 1


def test_a_row_and_a_command_that_disagree_on_n_fail(monkeypatch):
    set_corner(monkeypatch, SIGNOFF_NSEL="1")
    with pytest.raises(BenchError, match="differs"):
        sim.corner(0)


def test_a_garbled_or_missing_setting_fails(monkeypatch):
    set_corner(monkeypatch, SIGNOFF_NSEL="2")
    with pytest.raises(BenchError, match="nsel must be"):
        sim.corner()
    set_corner(monkeypatch, SIGNOFF_VDD="high")
    with pytest.raises(BenchError, match="unreadable"):
        sim.corner(1)
    set_corner(monkeypatch)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        sim.corner(1)
