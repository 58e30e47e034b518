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


# runs shared between benches

CELLS = """* cells of one corner
.subckt divider a b vdd vss
r1 a b {rdiv}
x1 b vss leg
.ends
.subckt leg p n
r1 p n 2k
.ends
.subckt unused p n
r1 p n 5k
.ends
"""

DECK = """divider point
.include {folder}/cells.spice
.param rdiv=1k
.param nsel=1
v1 a 0 1
x1 a b 1 0 divider
.control
op
wrdata {name}.txt v(b)
echo "vb = $&v(b)"
.endc
.end
"""


def deck_in(folder, name="point", cells=CELLS):
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    sim.write_spiceinit(folder)
    return DECK.format(folder=folder, name=name)


def key_of(folder, **changes):
    return sim.run_key(folder, deck_in(folder, **changes))


def test_a_deck_keeps_what_it_reaches(tmp_path):
    lines = sim.essential(deck_in(tmp_path), tmp_path)
    assert ".subckt leg p n" in lines and ".subckt divider a b vdd vss" in lines
    assert not any("unused" in line for line in lines)
    assert ".param rdiv=1k" in lines and ".param nsel=1" not in lines
    assert not any(line.startswith("*") or line.startswith(".include") for line in lines)


def test_the_key_follows_only_what_decides_the_run(tmp_path):
    base = key_of(tmp_path / "a")
    assert key_of(tmp_path / "b") == base
    assert key_of(tmp_path / "c", cells=CELLS.replace("* cells of one corner", "* another title")) == base
    assert key_of(tmp_path / "d", cells=CELLS.replace("5k", "6k")) == base
    assert key_of(tmp_path / "e", cells=CELLS.replace("2k", "3k")) != base
    assert key_of(tmp_path / "f", name="other") != base


def test_a_parameter_read_through_another_stays_in_the_key(tmp_path):
    deck = "chain\n.param base=2\n.param rdiv={base*1k}\n.param idle=3\nr1 a 0 {rdiv}\n.end\n"
    lines = sim.essential(deck, tmp_path)
    assert ".param base=2" in lines and ".param rdiv={base*1k}" in lines
    assert ".param idle=3" not in lines


def test_a_missing_include_fails_the_key(tmp_path):
    sim.write_spiceinit(tmp_path)
    with pytest.raises(BenchError, match="does not exist"):
        sim.run_key(tmp_path, "deck\n.include nothing-here.spice\n.end\n")


def test_an_identical_deck_takes_the_first_run_outputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sim, "STORE", tmp_path / "store")
    first = sim.run_shared(tmp_path / "a", "point", deck_in(tmp_path / "a"))
    second = sim.run_shared(tmp_path / "b", "point", deck_in(tmp_path / "b"))
    assert second == first and re.search(r"vb = 0\.666", first)
    assert (tmp_path / "b" / "point.txt").read_text() == (tmp_path / "a" / "point.txt").read_text()
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"bench: point: [\d.]+ s CPU, [\d.]+ s wall", lines[0])
    assert lines[1].startswith(f"bench: point: the identical run of {tmp_path / 'a' / 'point'}")


def test_a_changed_deck_runs_again(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "STORE", tmp_path / "store")
    sim.run_shared(tmp_path / "a", "point", deck_in(tmp_path / "a"))
    text = sim.run_shared(tmp_path / "b", "point", deck_in(tmp_path / "b", cells=CELLS.replace("2k", "1k")))
    assert re.search(r"vb = 0\.5\b", text)


def test_a_claim_of_a_dead_process_is_taken_over(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "STORE", tmp_path / "store")
    monkeypatch.setattr(sim, "POLL", 0.01)
    deck = deck_in(tmp_path / "a")
    claim = tmp_path / "store" / f"{sim.run_key(tmp_path / 'a', deck)}.claim"
    claim.mkdir(parents=True)
    (claim / "owner").write_text("999999999 1\n")
    assert "vb = 0.666" in sim.run_shared(tmp_path / "a", "point", deck)
    assert not claim.exists()


def test_a_failed_run_leaves_nothing_to_take(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "STORE", tmp_path / "store")
    folder = tmp_path / "a"
    deck = deck_in(folder).replace("v1 a 0 1", "v1 a 0 nonsense")
    with pytest.raises(BenchError, match="ngspice failed on point"):
        sim.run_shared(folder, "point", deck)
    assert list((tmp_path / "store").iterdir()) == []


def test_an_entry_with_a_file_missing_runs_again(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sim, "STORE", tmp_path / "store")
    deck = deck_in(tmp_path / "a")
    sim.run_shared(tmp_path / "a", "point", deck)
    entry = tmp_path / "store" / sim.run_key(tmp_path / "a", deck)
    (entry / "point.txt").unlink()
    capsys.readouterr()
    text = sim.run_shared(tmp_path / "b", "point", deck_in(tmp_path / "b"))
    assert "vb = 0.666" in text and (tmp_path / "b" / "point.txt").is_file()
    assert "identical run" not in capsys.readouterr().out


def test_an_unmatched_ends_fails_the_key(tmp_path):
    with pytest.raises(BenchError, match="without a .subckt"):
        sim.essential("deck\nr1 a 0 1k\n.ends\n.end\n", tmp_path)
