# ============================================================================
# test_shaping.py       Tests of the pulse shape model
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import shaping  # noqa: E402


def test_two_unequal_poles():
    # CR-RC with tau1 = 20 and tau2 = 10: tp = tau1 tau2 / (tau1 - tau2) ln(tau1 / tau2)
    value = shaping.peaking_time(20.0, 10.0, 1e-3, tauhp=1e9)
    assert value == pytest.approx(13.86, abs=0.05)


def test_rise_adds_delay():
    assert shaping.peaking_time(20.0, 10.0, 5.0) > shaping.peaking_time(20.0, 10.0, 1.0) + 1.0


def test_longer_decay_peaks_later():
    assert shaping.peaking_time(27.0, 10.0, 5.0) > shaping.peaking_time(14.4, 10.0, 5.0)
