"""Results tables from a sign-off build"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import results  # noqa: E402

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 125

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
min = -2
max = 3
unit = "mV"

[[spec]]
name = "drift"
figure = "model.drift_ppm"
max = 10
stretch = true
"""

VALUES = """row,where,value,unit,netlist
gain,tt,62.0,dB,schematic
gain,ss_hot,51.5,dB,schematic
offset,tt,2.5,mV,layout
offset,ss_hot nsel=1,-1.0,mV,layout
drift,tt,12.0,,schematic
drift,ss_hot,4.0,,schematic
"""

REPORT = {"checks": {"spec": {
    "items": [{"name": "gain", "status": "pass", "text": ""},
              {"name": "offset", "status": "fail", "text": "", "pending": "still open"}],
    "notes": ["stretch row drift, missed on the schematic: 12 (at most 10) at tt"]}}}


def build(tmp_path, values=VALUES, report=REPORT):
    config = tmp_path / "amp.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "amp"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "report.json").write_text(json.dumps(report))
    return config, folder


def test_margin_is_the_distance_inside_the_nearer_bound():
    row = {"name": "offset", "min": -2, "max": 3}
    assert results.margin(2.5, row) == pytest.approx(0.5)
    assert results.margin(-1.0, row) == pytest.approx(1.0)
    assert results.margin(-2.5, row) == pytest.approx(-0.5)
    assert results.margin(60, {"name": "gain", "min": 50}) == pytest.approx(10)
    assert results.margin(12, {"name": "drift", "max": 10}) == pytest.approx(-2)


def test_margin_needs_a_bound():
    with pytest.raises(results.ResultsError):
        results.margin(1.0, {"name": "bare"})


def test_table_gives_each_corner_the_worst_margin_and_the_source(tmp_path):
    config, folder = build(tmp_path)
    lines = results.table(config, folder).splitlines()
    print("\n".join(lines))
    assert lines[0] == "| row | bench | limit | tt | ss_hot | margin | source | status |"
    assert lines[2] == "| gain (dB) | amp | ≥ 50 | 62 | 51.5 | 1.5 | schematic | met |"
    assert lines[3] == "| offset (mV) | amp | -2 to 3 | 2.5 | -1 | 0.5 | extracted layout | pending |"
    assert lines[4] == "| drift | model | ≤ 10 | 12 | 4 | -2 | model | missed (stretch) |"


def test_worst_margin_does_not_depend_on_the_corner_order(tmp_path):
    swapped = VALUES.replace("gain,tt,62.0", "gain,tt,51.5").replace("gain,ss_hot,51.5", "gain,ss_hot,62.0")
    config, folder = build(tmp_path, values=swapped)
    line = results.table(config, folder).splitlines()[2]
    assert line == "| gain (dB) | amp | ≥ 50 | 51.5 | 62 | 1.5 | schematic | met |"


def test_samples_are_shown_as_a_range(tmp_path):
    values = VALUES + "gain,tt,55.0,dB,schematic\n"
    config, folder = build(tmp_path, values=values)
    line = results.table(config, folder).splitlines()[2]
    assert "55 to 62 (2 samples)" in line
    assert "| 1.5 |" in line


def test_garbled_value_fails(tmp_path):
    config, folder = build(tmp_path, values=VALUES.replace("62.0", "sixty"))
    with pytest.raises(results.ResultsError, match="no number"):
        results.table(config, folder)


def test_wrong_columns_fail(tmp_path):
    config, folder = build(tmp_path, values=VALUES.replace("netlist", "kind"))
    with pytest.raises(results.ResultsError, match="columns"):
        results.table(config, folder)


def test_missing_values_fail(tmp_path):
    config, folder = build(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(results.ResultsError):
        results.table(config, folder)


def test_row_missing_from_the_report_fails(tmp_path):
    report = {"checks": {"spec": {"items": REPORT["checks"]["spec"]["items"][:1], "notes": []}}}
    config, folder = build(tmp_path, report=report)
    with pytest.raises(results.ResultsError, match="offset"):
        results.table(config, folder)


def test_report_without_spec_fails(tmp_path):
    config, folder = build(tmp_path, report={"checks": {}})
    with pytest.raises(results.ResultsError, match="spec"):
        results.table(config, folder)


def test_block_is_replaced_between_its_marks():
    begin, end = results.BEGIN.format(name="pll"), results.END.format(name="pll")
    text = f"intro\n{begin}\nold table\n{end}\nafter\n"
    assert results.replace_block(text, "pll", "new table") == f"intro\n{begin}\nnew table\n{end}\nafter\n"


def test_block_marked_twice_or_not_at_all_fails():
    begin, end = results.BEGIN.format(name="pll"), results.END.format(name="pll")
    with pytest.raises(results.ResultsError):
        results.replace_block("no marks", "pll", "table")
    with pytest.raises(results.ResultsError):
        results.replace_block(f"{begin}\n{end}\n{begin}\n{end}\n", "pll", "table")
