"""Plot data reader tests"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import noise_plot  # noqa: E402
import plots  # noqa: E402
import qdiv_layout  # noqa: E402
import tuning_plot  # noqa: E402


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


# lock transient conditions

FIT = {"corner": "tt", "vdd": 1.2, "temp": 27.0, "nsel": 1, "ndiv": 26, "band": 9, "vlock": 0.6266}


def test_read_conditions(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(FIT))
    conditions = plots.read_conditions(path)
    print(f"conditions read back: {conditions}")
    assert conditions == {"corner": "tt", "vdd": 1.2, "temp": 27.0, "ndiv": 26, "band": 9}


@pytest.mark.parametrize("change", [{"ndiv": None}, {"band": 16}, {"ndiv": 13}, {"vdd": "high"}])
def test_read_bad_conditions_fails(tmp_path, change):
    fit = dict(FIT, **change)
    fit = {key: value for key, value in fit.items() if value is not None}
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit))
    with pytest.raises(ValueError):
        plots.read_conditions(path)


def test_read_garbled_conditions_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"corner": "tt", "vdd": 1.2,')
    with pytest.raises(ValueError):
        plots.read_conditions(path)
    with pytest.raises(OSError):
        plots.read_conditions(tmp_path / "no_such_fit.json")


# phase noise table

NOISE = """# phase noise (dBc/Hz), estimate from simulated sensitivities and device noise
offset_hz,oscillator free-running,oscillator coil,I output locked,I output charge pump
1e5,-100.0,-110.0,-104.0,-115.0
1e7,-140.0,-150.0,-146.0,-160.0
1e8,-160.0,-170.0,-166.0,-180.0
"""


def test_read_noise_table(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text(NOISE)
    offsets, columns = noise_plot.read_table(path)
    assert list(offsets) == [1e5, 1e7, 1e8]
    assert list(columns["I output charge pump"]) == [-115.0, -160.0, -180.0]
    level = noise_plot.level_at(offsets, columns["oscillator free-running"], 1e6)
    print(f"free-running level at 1 MHz, halfway in decades from 100 kHz to 10 MHz: {level} dBc/Hz")
    assert level == pytest.approx(-120.0)
    with pytest.raises(ValueError):
        noise_plot.level_at(offsets, columns["oscillator free-running"], 1e9)


@pytest.mark.parametrize("text", [
    "",
    NOISE.replace("1e7,-140.0,-150.0,-146.0,-160.0", "1e7,-140.0,-150.0,-146.0"),
    NOISE.replace("-150.0", "low"),
    NOISE.replace("I output locked", "I output total"),
    NOISE.replace("1e7,", "1e4,"),
    NOISE.replace("-170.0", "nan"),
])
def test_read_bad_noise_table_fails(tmp_path, text):
    path = tmp_path / "phase_noise.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise_plot.read_table(path)


def test_read_missing_noise_table_fails(tmp_path):
    with pytest.raises(OSError):
        noise_plot.read_table(tmp_path / "phase_noise.csv")


# tuning sweep logs

def sweep_log(process="tt", vdd=1.2, temp=27, points=3, skip=None, extra=""):
    """A run log as benches/vco_tuning.sp prints it, with f = 4.7 + 0.06 band - 0.2 vctrl."""
    lines = ["", "Circuit: * run at {}, {} v, {} c, res wcs, cap wcs".format(process, vdd, temp), ""]
    voltages = [0.30 + (vdd - 0.60) * point / (points - 1) for point in range(points)]
    lines += [f"vctrl_v{point} = {value:g}" for point, value in enumerate(voltages)]
    lines.append("pt band vctrl_v f_ghz")
    for band in range(16):
        for point, value in enumerate(voltages):
            if (band, point) == skip:
                continue
            frequency = 4.7 + 0.06 * band - 0.2 * value
            lines += [f"pt {band} {value:g} {frequency:g}", f"f_b{band:02d}_v{point} = {frequency:g}"]
    lines += [extra, "largest drift within a window 0.0005 GHz", "Total analysis time (seconds) = 680"]
    return "\n".join(lines) + "\n"


CORNERS = [("tt", "tt", 1.2, 27), ("ss_hot", "ss", 1.14, 125), ("ff_cold", "ff", 1.26, -40)]


def write_sweep(folder, corner, text):
    path = tuning_plot.run_log(folder, corner)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_read_sweep(tmp_path):
    path = write_sweep(tmp_path, "tt", sweep_log())
    heading, voltages, curves = tuning_plot.read_sweep(path)
    print(f"band 7 read back as {curves[7]} GHz at {voltages} V")
    assert heading == ("tt", 1.2, 27.0)
    assert voltages == pytest.approx([0.30, 0.60, 0.90])
    assert len(curves) == 16
    assert curves[7] == pytest.approx([5.06, 5.0, 4.94])
    assert curves[15][0] == pytest.approx(5.54)


def test_coverage_of_the_window():
    curves = [[4.7 + 0.06 * band - 0.06, 4.7 + 0.06 * band - 0.18] for band in range(16)]
    reaching = tuning_plot.coverage(curves)
    print(f"bands meeting 4.98 to 5.22 GHz: {reaching}")
    assert reaching == [6, 7, 8, 9, 10, 11]


def test_read_corners(tmp_path):
    for corner, process, vdd, temp in CORNERS:
        write_sweep(tmp_path, corner, sweep_log(process, vdd, temp))
    sweeps = tuning_plot.read_corners(tmp_path)
    assert list(sweeps) == ["tt", "ss_hot", "ff_cold"]
    assert sweeps["ff_cold"][0] == ("ff", 1.26, -40.0)
    assert sweeps["ss_hot"][1][-1] == pytest.approx(0.84)


@pytest.mark.parametrize("text", [
    sweep_log(skip=(12, 1)),
    sweep_log(extra="vco tuning error: no oscillation at band 3 and vctrl 0.3"),
    sweep_log().replace("Circuit: * run at tt, 1.2 v, 27 c", "Circuit: * run at tt"),
    sweep_log().replace("f_b04_v2 = 4.76", "f_b04_v2 = four"),
    sweep_log().replace("vctrl_v1 = 0.6", "vctrl_v1 = 0.2"),
    sweep_log(extra="f_b16_v0 = 5.6"),
    "",
])
def test_read_bad_sweep_fails(tmp_path, text):
    path = write_sweep(tmp_path, "tt", text)
    with pytest.raises(ValueError):
        tuning_plot.read_sweep(path)


@pytest.mark.parametrize("text", [
    sweep_log("ss", 1.14),
    sweep_log("tt", 1.26).replace("1.26 v", "1.2 v"),
])
def test_sweep_filed_under_the_wrong_corner_fails(tmp_path, text):
    write_sweep(tmp_path, "tt", text)
    with pytest.raises(ValueError):
        tuning_plot.read_corners(tmp_path)


def test_missing_sweep_fails(tmp_path):
    write_sweep(tmp_path, "tt", sweep_log())
    with pytest.raises(OSError):
        tuning_plot.read_corners(tmp_path)


# drawn layout

def write_gds(path, top, boxes):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in boxes:
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(*box))
    layout.write(str(path))


def test_read_layout(tmp_path):
    path = tmp_path / "qdiv.gds"
    write_gds(path, "qdiv", [(8, (0, 0, 10, 20)), (10, (2, 2, 4, 4)), (99, (0, 0, 40, 40))])
    width, height, shapes = qdiv_layout.read_layout(path)
    print(f"layout read back as {width} x {height} um with {shapes} shown shapes")
    assert (width, height) == pytest.approx((40, 40))
    assert shapes == 2


@pytest.mark.parametrize("top, boxes", [("other", [(8, (0, 0, 10, 20))]), ("qdiv", [(99, (0, 0, 10, 20))])])
def test_read_wrong_layout_fails(tmp_path, top, boxes):
    path = tmp_path / "qdiv.gds"
    write_gds(path, top, boxes)
    with pytest.raises(ValueError):
        qdiv_layout.read_layout(path)


def test_read_garbled_layout_fails(tmp_path):
    path = tmp_path / "qdiv.gds"
    path.write_bytes(b"not a stream file\n" * 4)
    with pytest.raises(ValueError):
        qdiv_layout.read_layout(path)
    with pytest.raises(OSError):
        qdiv_layout.read_layout(tmp_path / "no_such.gds")


# drawn plots stay small

def test_tuning_plot_is_small(tmp_path):
    for corner, process, vdd, temp in CORNERS:
        write_sweep(tmp_path, corner, sweep_log(process, vdd, temp, points=5))
    output = tmp_path / "tuning.png"
    tuning_plot.draw(tuning_plot.read_corners(tmp_path), "test sweep", output)
    size = output.stat().st_size
    print(f"tuning plot of a made-up sweep: {size} bytes")
    assert output.read_bytes()[:4] == b"\x89PNG" and size < 150_000


def test_noise_plot_is_small(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text(NOISE)
    output = tmp_path / "phase_noise.png"
    noise_plot.draw(*noise_plot.read_table(path), "test table", output)
    size = output.stat().st_size
    print(f"noise plot of a made-up table: {size} bytes")
    assert output.read_bytes()[:4] == b"\x89PNG" and size < 150_000
