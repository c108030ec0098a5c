# ============================================================================
# test_trim.py          Tests of the trim bench's measurement code
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
from production.trimcodes import pick_code  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------

def test_bench_picks_as_production():
    assert trim.pick_code is pick_code


def test_pick_code_known_answer():
    thresholds = [1.6 - 0.04 * code for code in range(32)]
    assert pick_code(thresholds) == 15


def test_pick_code_either_order():
    assert pick_code([1.30, 1.02, 0.90]) == 1
    assert pick_code([0.90, 1.02, 1.30]) == 1
    assert pick_code([0.97, 1.04]) == 0
    assert pick_code([1.04, 0.97]) == 1


def test_pick_code_below_target_side():
    # 0.95 is closer to 1.0 than 1.08, so a swapped sign would pick the wrong one
    assert pick_code([1.08, 0.95]) == 1


def test_pick_code_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        pick_code([])
    with pytest.raises(ValueError):
        pick_code([1.0, float("nan")])


# ----------------------------------------------------------------------------
# Threshold in charge
# ----------------------------------------------------------------------------

def test_thresholds_known_answer():
    # 45 mV/fC, baseline 45 mV above vth, no offset: exactly 1 fC
    values = trim.thresholds_fc([0.945, 0.9675], 0.900, 0.0, 0.045)
    assert values[0] == pytest.approx(1.0, abs=1e-9)
    assert values[1] == pytest.approx(1.5, abs=1e-9)


def test_thresholds_offset_sign():
    # a comparator that trips 4.5 mV late raises the threshold by 0.1 fC
    value = trim.thresholds_fc([0.945], 0.900, 0.0045, 0.045)[0]
    assert value == pytest.approx(1.1, abs=1e-9)


def test_thresholds_rejects_bad_gain():
    with pytest.raises(ValueError):
        trim.thresholds_fc([0.945], 0.900, 0.0, 0.0)
    with pytest.raises(ValueError):
        trim.thresholds_fc([0.945], 0.900, 0.0, -0.045)


# ----------------------------------------------------------------------------
# Baselines at every code
# ----------------------------------------------------------------------------

def test_code_baselines_known_answer():
    # bit k lowers the baseline by 2^k mV, exactly
    measured = {0: 1.0, 1: 0.999, 2: 0.998, 4: 0.996, 8: 0.992, 16: 0.984, 31: 0.969}
    values = trim.code_baselines(measured)
    assert len(values) == 32
    for code in range(32):
        assert values[code] == pytest.approx(1.0 - 1e-3 * code, abs=1e-12)


def test_code_baselines_unequal_bits():
    # an oversized MSB shows at code 16 and above, not below
    measured = {0: 1.0, 1: 0.999, 2: 0.998, 4: 0.996, 8: 0.992, 16: 0.980, 31: 0.965}
    values = trim.code_baselines(measured)
    assert values[15] == pytest.approx(0.985, abs=1e-12)
    assert values[16] == pytest.approx(0.980, abs=1e-12)
    assert values[17] == pytest.approx(0.979, abs=1e-12)


def test_code_baselines_missing_bit_fails():
    with pytest.raises(ValueError):
        trim.code_baselines({0: 1.0, 1: 0.999, 2: 0.998, 8: 0.992, 16: 0.984})


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

def test_parse_case_log():
    text = (CASES / "trim_sample.log").read_text()
    fig = trim.parse_figures(text, ["baseline_0", "baseline_1", "trip_vth_v", "gain_v_per_fc"])
    assert fig["baseline_1"] == pytest.approx(0.9584)
    assert fig["gain_v_per_fc"] == pytest.approx(0.045)


def test_parse_missing_figure_fails():
    text = (CASES / "trim_sample.log").read_text()
    with pytest.raises(ValueError, match="missing"):
        trim.parse_figures(text, ["baseline_0", "baseline_2"])


def test_parse_garbled_value_fails():
    with pytest.raises(ValueError, match="garbled"):
        trim.parse_figures("gain_v_per_fc = 4.5e-2x\n", ["gain_v_per_fc"])
    with pytest.raises(ValueError):
        trim.parse_figures("gain_v_per_fc = nan\n", ["gain_v_per_fc"])
