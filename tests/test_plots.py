"""Plot data reader tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402


def test_aligned_model_takes_measured_offset_and_step():
    measured = [30.0, 20.0, 14.0, 11.0] + [10.0] * 8
    model = [30.0, 10.0, -2.0, -8.0] + [-10.0] * 8
    moved = plots.aligned(measured, model)
    print(f"model moved onto the measured trajectory: {moved[:4]}")
    assert moved == pytest.approx(measured)


def test_read_trajectory(tmp_path):
    path = tmp_path / "trajectory.csv"
    path.write_text("cycle,error_ps,vctrl_v,model_ps\n0,30.5,0.5671,30.4\n1,29.0,0.5665,28.8\n")
    cycles, errors, model = plots.read_trajectory(path)
    assert cycles == [0, 1] and errors == [30.5, 29.0] and model == [30.4, 28.8]

    path.write_text("cycle,error_ps,vctrl_v\n0,30.5,0.5671\n")
    assert plots.read_trajectory(path)[2] is None


@pytest.mark.parametrize("text", ["", "cycle,error_ps,vctrl_v\n"])
def test_read_empty_trajectory_fails(tmp_path, text):
    path = tmp_path / "trajectory.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_trajectory(path)


def test_read_garbled_trajectory_fails():
    with pytest.raises(ValueError):
        plots.read_trajectory(CASES / "trajectory_garbled.csv")
    with pytest.raises(OSError):
        plots.read_trajectory(CASES / "no_such_trajectory.csv")
