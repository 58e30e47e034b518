"""The logic's band search and trim as the model reproduces them"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration  # noqa: E402

FREF = 200e6
STEP = 25 * FREF / calibration.TARGET_COUNT


def test_thresholds_are_the_logic_own():
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    found = [int(value) for value in re.findall(r"product >= 17'd(\d+)", text)]
    assert found == calibration.trim_thresholds()


def test_thresholds_split_neighbouring_codes_evenly():
    # 150 and 200 uA miss 50 uA*GHz/V equally at 285.7 MHz/V, which one gate
    # of the search counts as 219.4 counts times N over the taps
    assert calibration.trim_thresholds(target=50e3) == [439, 342, 280]
    assert calibration.trim_thresholds(target=100e3) == [878, 683, 559]


def test_trim_code_at_its_thresholds():
    thresholds = [439, 342, 280]
    for code, threshold in enumerate(thresholds):
        assert calibration.trim_code(threshold, thresholds) == code
        assert calibration.trim_code(threshold - 1, thresholds) == code + 1
    assert calibration.trim_code(10 ** 6, thresholds) == 0
    assert calibration.trim_code(1, thresholds) == 3


def test_counts_are_the_integers_around_the_value():
    assert calibration.counts(767.4) == [767, 768]
    assert calibration.counts(768.0) == [768]
    for garbled in (float("nan"), float("inf"), -1.0):
        with pytest.raises(ValueError):
            calibration.counts(garbled)


def test_reachable_codes_span_two_counts_either_way():
    thresholds = [439, 342, 280]
    gates = calibration.KVCO_GATES
    slow = 5.0e9
    # 17.8 counts apart at N = 25: d of 16 to 19, 400 (code 1) to 475 (code 0)
    fast = slow + 17.8 / gates * STEP
    assert calibration.reachable_codes(fast, slow, 25, FREF, thresholds) == {0, 1}
    # exactly 20 counts: d of 19 to 21, all above 439
    fast = slow + 20 / gates * STEP
    assert calibration.reachable_codes(fast, slow, 25, FREF, thresholds) == {0}
    # 11.5 counts at N = 26: d of 10 to 13, products 260, 286, 312 and 338
    fast = slow + 11.5 / gates * 26 * FREF / calibration.TARGET_COUNT
    assert calibration.reachable_codes(fast, slow, 26, FREF, thresholds) == {2, 3}


def test_reachable_codes_with_the_taps_swapped_fail():
    with pytest.raises(ValueError):
        calibration.reachable_codes(5.0e9, 5.0e9 + 9 * STEP, 25, FREF)


def bands_around(target, below, above, spacing=50e6):
    """Band frequencies with band 5 `below` under the target and band 6 `above` over it."""
    def frequency(band):
        if band <= 5:
            return target - below - (5 - band) * spacing
        return target + above + (band - 6) * spacing
    return frequency


@pytest.mark.parametrize("below, above, kept", [(40e6, 10e6, {6}), (10e6, 40e6, {5}),
                                                (29e6, 28e6, {5, 6}), (28e6, 29e6, {5, 6})])
def test_the_search_keeps_the_nearer_band(below, above, kept):
    target = 25 * FREF
    assert calibration.kept_bands(bands_around(target, below, above), 25, FREF) == kept


def test_the_search_at_either_end():
    target = 25 * FREF
    assert calibration.kept_bands(lambda band: target - 1e9 + band * 10e6, 25, FREF) == {15}
    assert calibration.kept_bands(lambda band: target + 1e8 + band * 10e6, 25, FREF) == {0}
