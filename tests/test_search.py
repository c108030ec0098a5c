# ============================================================================
# test_search.py        Tests of the trim search model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import channel  # noqa: E402
import search  # noqa: E402

PRODUCTION = search.Settings(strobes=64, settle=3e-6, spacing=1e-6, window=0.2e-6)


def linear(start, lsb):
    return start - lsb * np.arange(search.CODES)


def run(thresholds, noise=0.0, tau=0.3e-6, settings=PRODUCTION, seed=1, pulse=None):
    model = search.Channel(thresholds, noise, tau, pulse)
    return search.search(model, settings, np.random.default_rng(seed))


# ----------------------------------------------------------------------------
# Without noise
# ----------------------------------------------------------------------------

def test_ideal_code_known_answer():
    # thresholds 2.0 - 0.07 c reach 1 fC between code 14 (1.02) and 15 (0.95)
    assert search.ideal_code(linear(2.0, 0.07)) == 14


def test_ideal_code_at_target_keeps_code():
    thresholds = linear(2.0, 0.0625)
    assert thresholds[16] == 1.0
    assert search.ideal_code(thresholds) == 16


def test_ideal_code_out_of_range():
    assert search.ideal_code(linear(0.9, 0.05)) == 0
    assert search.ideal_code(linear(4.0, 0.05)) == 31


@pytest.mark.parametrize("start, lsb", [(2.0, 0.07), (1.3, 0.02), (2.6, 0.09), (1.0, 0.05)])
def test_search_without_noise_is_ideal(start, lsb):
    thresholds = linear(start, lsb)
    code, counts = run(thresholds)
    assert code == search.ideal_code(thresholds)
    assert all(count in (0, 64) for count in counts)


def test_search_out_of_range():
    assert run(linear(0.9, 0.05))[0] == 0
    assert run(linear(4.0, 0.05))[0] == 31


def test_counts_follow_bits():
    # code 14 = 01110: bit 4 and bit 0 are cleared, so their strobes all hit
    code, counts = run(linear(2.0, 0.07))
    assert code == 14
    assert counts == [64, 0, 0, 0, 64]


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_short_settle_errs_towards_old_code():
    # The MSB step from code 0 (2.0 fC) to code 16 (0.88 fC) has not settled
    # after 0.1 tau, so the MSB strobes see a threshold above 1 fC and keep it.
    slow = search.Settings(strobes=1, settle=0.03e-6, spacing=0.05e-6, window=0.02e-6)
    thresholds = linear(2.0, 0.07)
    assert run(thresholds, settings=slow)[0] > search.ideal_code(thresholds)
    settled = search.Settings(strobes=1, settle=3e-6, spacing=0.05e-6, window=0.02e-6)
    assert run(thresholds, settings=settled)[0] == search.ideal_code(thresholds)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_spread_over_seeds():
    # 0.144 fC of noise and 64 strobes place a decision to about
    # 1.25 sigma / sqrt(N) = 0.023 fC, so codes 10 and 11, at 0.05 fC either
    # side of the target, are told apart nearly every time.
    thresholds = linear(2.05, 0.1)
    codes = [run(thresholds, noise=0.144, seed=seed)[0] for seed in range(100)]
    assert np.mean(np.array(codes) == search.ideal_code(thresholds)) > 0.9


def test_one_strobe_is_noisier_than_64():
    thresholds = linear(2.0, 0.07) + 0.02
    one = search.Settings(strobes=1, settle=3e-6, spacing=1e-6, window=0.2e-6)
    ideal = search.ideal_code(thresholds)
    misses_one = sum(run(thresholds, 0.144, settings=one, seed=s)[0] != ideal for s in range(100))
    misses_64 = sum(run(thresholds, 0.144, seed=s)[0] != ideal for s in range(100))
    assert misses_one > 2 * misses_64


# ----------------------------------------------------------------------------
# Pile-up
# ----------------------------------------------------------------------------

def test_pulse_shape_peak_and_undershoot():
    transfer = channel.Rational([1e-7, 0], np.polymul([1e-7, 1], np.polymul([20e-9, 1], [20e-9, 1])))
    r, peak = search.pulse_shape(transfer)
    assert r(peak) == pytest.approx(1.0)
    assert 10e-9 < peak < 60e-9
    assert r(0.5e-6) < 0


def test_pile_up_sums_rise_and_fall():
    def r(time):
        return np.where(np.asarray(time) >= 0, 0.1, 0.0)
    # each earlier strobe adds +0.1 for its rise and -0.1 for its fall
    assert search.pile_up([0.0, 1.0], 2.0, 0.5, (r, 0.0)) == pytest.approx(0.0)
    # a fall not yet reached leaves the rise alone
    assert search.pile_up([0.0], 0.2, 0.5, (r, 0.0)) == pytest.approx(0.1)
    assert search.pile_up([0.0], 0.0, 0.5, (r, 0.0)) == 0.0


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_refuses_wrong_inputs():
    with pytest.raises(ValueError):
        search.Channel(np.zeros(31), 0.1, 1e-6)
    with pytest.raises(ValueError):
        search.Channel(np.full(32, np.nan), 0.1, 1e-6)
    with pytest.raises(ValueError):
        search.Channel(np.zeros(32), -0.1, 1e-6)
    with pytest.raises(ValueError):
        search.Settings(strobes=48, settle=1e-6, spacing=1e-6, window=0.2e-6)
    with pytest.raises(ValueError):
        search.Settings(strobes=64, settle=-1e-6, spacing=1e-6, window=0.2e-6)
