"""Flow report parser tests"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402


def corners(name):
    return reports.corner_figures((CASES / name).read_text(), name)


# Slack and power at each corner

def test_known_corner_figures():
    worst, power = corners("corners.rpt")
    print(f"slow {worst['slow']}, fast {worst['fast']}, power {power}")
    assert worst["slow"] == (0.2120, "hold", "clk100")
    assert worst["fast"] == (0.0590, "hold", "clk100")
    assert power["slow"] == pytest.approx(2.09202e-3)
    assert power["fast"] == pytest.approx(3.19429e-3)


def test_setup_worst_at_slow_and_hold_at_fast():
    worst, _ = corners("corners_setup_slow.rpt")
    print(f"slow {worst['slow']}, fast {worst['fast']}")
    assert worst["slow"] == (-0.0312, "setup", "path delay")
    assert worst["fast"] == (-0.0871, "hold", "fb")


def test_hold_worst_at_slow_and_setup_at_fast():
    worst, _ = corners("corners_hold_slow.rpt")
    print(f"slow {worst['slow']}, fast {worst['fast']}")
    assert worst["slow"] == (-0.0312, "hold", "clk100")
    assert worst["fast"] == (-0.0871, "setup", "clk100")


def test_negative_slack_keeps_its_sign():
    slacks = reports.group_slacks(
        ["Group    Slack", "-------------", "clk100   -0.0312", "fb        0.0312"], "signs")
    print(f"signs: {slacks}")
    assert slacks == {"clk100": -0.0312, "fb": 0.0312}
    worst, _ = corners("corners_setup_slow.rpt")
    assert worst["slow"][0] < 0 and worst["fast"][0] < 0


@pytest.mark.parametrize("name", [
    "corners_no_fast_hold.rpt", "corners_garbled_row.rpt", "corners_no_paths.rpt",
    "corners_no_total.rpt", "corners_empty.rpt"])
def test_bad_corner_report_raises(name):
    with pytest.raises(reports.ReportError) as raised:
        corners(name)
    print(f"{name}: {raised.value}")


# Detailed router's count

def test_clean_route():
    assert reports.route_violations((CASES / "route.log").read_text()) == 0


def test_route_count_is_the_last_iteration():
    assert reports.route_violations((CASES / "route_left.log").read_text()) == 3


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log"])
def test_bad_route_log_raises(name):
    with pytest.raises(reports.ReportError) as raised:
        reports.route_violations((CASES / name).read_text())
    print(f"{name}: {raised.value}")


# Size and time

def test_design_size():
    cells, area = reports.design_size((CASES / "final.log").read_text())
    print(f"size: {cells} cells, {area} um^2")
    assert (cells, area) == (1763, 25267.0)


def test_flow_time(tmp_path):
    shutil.copy(CASES / "route.log", tmp_path / "5_2_route.log")
    shutil.copy(CASES / "final.log", tmp_path / "6_report.log")
    elapsed, cpu = reports.flow_time(tmp_path)
    print(f"time: {elapsed} s wall, {cpu} s CPU")
    assert elapsed == pytest.approx(190.09 + 7.28)
    assert cpu == pytest.approx(325.08 + 2.01 + 7.27 + 0.82)


# Whole report folders

def folders(tmp_path, corner_report="corners.rpt", route_log="route.log"):
    report_folder, log_folder = tmp_path / "reports", tmp_path / "logs"
    report_folder.mkdir()
    log_folder.mkdir()
    if corner_report:
        shutil.copy(CASES / corner_report, report_folder / "6_corners.rpt")
    shutil.copy(CASES / route_log, log_folder / "5_2_route.log")
    shutil.copy(CASES / "final.log", log_folder / "6_report.log")
    return [str(report_folder), str(log_folder)]


def run_main(monkeypatch, arguments):
    monkeypatch.setattr(sys, "argv", ["reports.py", *arguments])
    return reports.main()


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    assert run_main(monkeypatch, folders(tmp_path)) == 0
    printed = capsys.readouterr().out
    print(printed)
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert figures == {"slack_slow_ns": "0.2120", "slack_fast_ns": "0.0590", "drc_violations": "0",
                       "power_mw": "3.1943", "cpu_s": "335.2"}


@pytest.mark.parametrize("corner_report, route_log", [
    (None, "route.log"), ("corners_empty.rpt", "route.log"), ("corners_no_total.rpt", "route.log"),
    ("corners.rpt", "route_unfinished.log")])
def test_main_prints_no_figure_when_a_report_fails(tmp_path, monkeypatch, capsys, corner_report, route_log):
    assert run_main(monkeypatch, folders(tmp_path, corner_report, route_log)) == 1
    printed = capsys.readouterr()
    print(f"{corner_report}, {route_log}: {printed.err.strip()}")
    assert " = " not in printed.out
    assert printed.err.startswith("flow reports: ")
