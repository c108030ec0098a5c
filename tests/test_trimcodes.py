# ============================================================================
# test_trimcodes.py     Tests of the production trim procedure
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_scurves as cases  # noqa: E402
from production import trimcodes  # noqa: E402

SCURVES = ROOT / "tests" / "cases" / "scurves"
STANDARD_ERRORS = 4.0


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def points_of(name):
    scans = trimcodes.read_scans([SCURVES / f"{name}.csv"])
    assert len(scans) == 1
    return next(iter(scans.items()))


def binomial_errors(points, mean, width):
    """Standard errors of mean and width from the counts' binomial spread at the truth."""
    vth, _, events = (np.array(column, dtype=float) for column in zip(*points))
    z = (vth - mean) / width
    p = np.clip(0.5 * (1.0 + erf(z / math.sqrt(2.0))), 1e-12, 1.0 - 1e-12)
    density = np.exp(-z * z / 2.0) / math.sqrt(2.0 * math.pi)
    slopes = np.array([-density / width, -density * z / width])
    information = (slopes * events / (p * (1.0 - p))) @ slopes.T
    return np.sqrt(np.diag(np.linalg.inv(information)))


def agrees(fit, points, mean, width):
    """(mean within errors, width within errors) against the truth."""
    mean_error, width_error = binomial_errors(points, mean, width)
    return (abs(fit.mean_mv - mean) < STANDARD_ERRORS * mean_error,
            abs(fit.width_mv - width) < STANDARD_ERRORS * width_error)


@pytest.fixture(scope="module")
def chip_fits():
    return trimcodes.fit_scans(trimcodes.read_scans([SCURVES / "chip.csv"]))


# ----------------------------------------------------------------------------
# Fit against known scans
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(cases.SINGLE))
def test_fit_within_binomial_errors(name):
    _, mean, width, _ = cases.SINGLE[name]
    key, points = points_of(name)
    assert key == (cases.SINGLE_CHANNEL, cases.SINGLE_CODE)
    fit = trimcodes.fit_scurve(points, *key)
    assert agrees(fit, points, mean, width) == (True, True)


@pytest.mark.parametrize("name", sorted(cases.SINGLE))
def test_fit_errors_match_binomial(name):
    _, mean, width, _ = cases.SINGLE[name]
    key, points = points_of(name)
    fit = trimcodes.fit_scurve(points, *key)
    mean_error, width_error = binomial_errors(points, mean, width)
    assert fit.mean_error_mv == pytest.approx(mean_error, rel=0.25)
    assert fit.width_error_mv == pytest.approx(width_error, rel=0.25)


def test_scan_order_does_not_matter():
    key, points = points_of("wide_falling")
    forward = trimcodes.fit_scurve(points, *key)
    backward = trimcodes.fit_scurve(points[::-1], *key)
    assert backward.mean_mv == pytest.approx(forward.mean_mv, abs=1e-9)
    assert backward.width_mv == pytest.approx(forward.width_mv, abs=1e-9)


def test_falling_file_is_read_falling():
    _, points = points_of("narrow_falling")
    vth = [point[0] for point in points]
    assert vth == sorted(vth, reverse=True)


# ----------------------------------------------------------------------------
# Slips the comparison must catch
# ----------------------------------------------------------------------------

def test_width_slip_in_fit_is_caught(monkeypatch):
    def doubled(vth_mv, mean_mv, width_mv):
        return 0.5 * (1.0 + erf((vth_mv - mean_mv) / (2.0 * math.sqrt(2.0) * width_mv)))

    monkeypatch.setattr(trimcodes, "scurve", doubled)
    _, mean, width, _ = cases.SINGLE["narrow_rising"]
    key, points = points_of("narrow_rising")
    fit = trimcodes.fit_scurve(points, *key)
    assert agrees(fit, points, mean, width) == (True, False)


def test_width_slip_in_case_is_caught():
    _, mean, width, _ = cases.SINGLE["wide_rising"]
    key, points = points_of("wide_rising")
    fit = trimcodes.fit_scurve(points, *key)
    assert agrees(fit, points, mean, width / 2.0) == (True, False)
    assert agrees(fit, points, mean, width * 2.0) == (True, False)


def test_sign_slip_in_fit_is_caught(monkeypatch):
    def mirrored(vth_mv, mean_mv, width_mv):
        return 0.5 * (1.0 - erf((vth_mv - mean_mv) / (math.sqrt(2.0) * width_mv)))

    monkeypatch.setattr(trimcodes, "scurve", mirrored)
    _, mean, width, _ = cases.SINGLE["narrow_rising"]
    key, points = points_of("narrow_rising")
    try:
        fit = trimcodes.fit_scurve(points, *key)
    except trimcodes.ScanError as error:
        assert "channel 3 code 16" in str(error)
        return
    assert agrees(fit, points, mean, width) != (True, True)


def test_mirrored_case_is_refused():
    key, points = points_of("mirrored")
    with pytest.raises(trimcodes.ScanError, match="channel 3 code 16: .*falls as vth rises"):
        trimcodes.fit_scurve(points, *key)


def test_threshold_sign():
    # a mean 4.5 mV above vth needs 0.1 fC more than the test charge
    assert trimcodes.threshold_fc(877.5, 873.0, 1.0, 45.0) == pytest.approx(1.1, abs=1e-12)
    assert trimcodes.threshold_fc(868.5, 873.0, 1.0, 45.0) == pytest.approx(0.9, abs=1e-12)
    with pytest.raises(ValueError):
        trimcodes.threshold_fc(877.5, 873.0, 1.0, 0.0)


# ----------------------------------------------------------------------------
# Code choice on a chip of five channels
# ----------------------------------------------------------------------------

def test_chip_fits_within_errors(chip_fits):
    scans = trimcodes.read_scans([SCURVES / "chip.csv"])
    misses = [key for key, fit in chip_fits.items()
              if agrees(fit, scans[key], cases.chip_mean(*key), cases.CHIP_WIDTH_MV) != (True, True)]
    assert len(chip_fits) == len(cases.CHIP_BASE_MV) * cases.CHIP_CODES
    assert misses == []


def test_chip_codes_known_answer(chip_fits):
    choices = trimcodes.choose_codes(chip_fits, cases.CHIP_VTH_MV)
    for channel in cases.CHIP_BASE_MV:
        means = [cases.chip_mean(channel, code) for code in range(cases.CHIP_CODES)]
        expected = min(range(cases.CHIP_CODES), key=lambda code: abs(means[code] - cases.CHIP_VTH_MV))
        assert choices[channel].code == expected, f"channel {channel}"
    assert [choices[channel].code for channel in sorted(choices)] == [17, 10, 24, 2, 0]
    assert [choices[channel].in_range for channel in sorted(choices)] == [True] * 4 + [False]


def test_chip_common_vth(chip_fits):
    vth = trimcodes.common_vth_mv(chip_fits)
    truth = np.mean([cases.chip_mean(channel, trimcodes.MID_CODE) for channel in cases.CHIP_BASE_MV])
    error = math.sqrt(sum(chip_fits[channel, trimcodes.MID_CODE].mean_error_mv ** 2
                          for channel in cases.CHIP_BASE_MV)) / len(cases.CHIP_BASE_MV)
    assert abs(vth - truth) < STANDARD_ERRORS * error


def test_common_vth_needs_mid_code(chip_fits):
    fits = {key: fit for key, fit in chip_fits.items() if key != (2, trimcodes.MID_CODE)}
    with pytest.raises(trimcodes.ScanError, match="channel 2"):
        trimcodes.common_vth_mv(fits)


def test_command_prints_fits_and_codes(capsys):
    status = trimcodes.main([str(SCURVES / "chip.csv"), "--vth-mv", str(cases.CHIP_VTH_MV)])
    output = capsys.readouterr().out
    assert status == 0
    assert "vth_mv = 873.000" in output
    lines = output.splitlines()
    chosen = lines[lines.index(next(line for line in lines if "threshold_fc" in line)) + 1:]
    assert [int(line.split()[1]) for line in chosen] == [17, 10, 24, 2, 0]
    assert "target outside the trim range" in chosen[4]


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("bad_unparsable",       r"channel 7: 4 fields, expected 5"),
    ("bad_nonnumeric",       r"channel 7 code 12: non-numeric vth_mv '87o.5'"),
    ("bad_negative",         r"channel 7 code 12: negative hits -3"),
    ("bad_hits_over_events", r"channel 7 code 12: 205 hits counted in 200 events"),
    ("bad_no_events",        r"channel 7 code 12: point with no events"),
    ("bad_repeated",         r"channel 7 code 12: vth 856.25 mV scanned twice"),
    ("bad_short",            r"channel 7 code 12: 2 points, at least 4 needed"),
    ("bad_no_crossing",      r"channel 7 code 12: no 50% crossing"),
])
def test_bad_scan_refused(name, message):
    with pytest.raises(trimcodes.ScanError, match=message) as caught:
        trimcodes.fit_scans(trimcodes.read_scans([SCURVES / f"{name}.csv"]))
    assert caught.value.channel == cases.BAD_CHANNEL


def test_empty_scan_refused():
    with pytest.raises(trimcodes.ScanError, match="bad_empty.csv: no scan points"):
        trimcodes.read_scans([SCURVES / "bad_empty.csv"])


def test_code_from_two_files_refused():
    paths = [SCURVES / "narrow_rising.csv", SCURVES / "wide_rising.csv"]
    with pytest.raises(trimcodes.ScanError, match="channel 3 code 16: scanned in both"):
        trimcodes.read_scans(paths)


def test_codes_spread_over_files():
    paths = [SCURVES / "narrow_rising.csv", SCURVES / "bad_short.csv"]
    assert sorted(trimcodes.read_scans(paths)) == [(3, 16), (7, 12)]


def test_missing_file_refused():
    with pytest.raises(OSError):
        trimcodes.read_scans([SCURVES / "absent.csv"])


def test_command_refuses_with_channel(capsys):
    status = trimcodes.main([str(SCURVES / "bad_negative.csv")])
    assert status == 1
    assert "channel 7 code 12: negative hits -3" in capsys.readouterr().err
