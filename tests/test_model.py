# ============================================================================
# test_model.py         Tests of the channel model and its bench
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"

TAU         = 20e-9
CAPACITANCE = 5e-12
SERIES_PSD  = (3e-9) ** 2
FEEDBACK    = 100e-15


# ----------------------------------------------------------------------------
# Known answer: white series noise through CR-RC
# ----------------------------------------------------------------------------
# An ideal charge amplifier, then CR-RC with equal time constants:
# ENC^2 = e_n^2 C^2 e^2 / (8 tau), in C^2.

def cr_rc():
    integrator = channel.Rational([-1.0], [FEEDBACK, 0.0])
    return integrator * channel.Postamp(gain=1.0, tau_hp=TAU, tau2=TAU, tau3=0.0,
                                        tau_z=0.0, tau_p=0.0).transfer()


def closed_form_electrons(series_psd):
    return math.sqrt(series_psd * CAPACITANCE ** 2 * math.e ** 2 / (8 * TAU)) / channel.ELECTRON


def series_enc(series_psd):
    frequency = channel.frequency_grid(1e2, 1e12, 200)
    current = series_psd * np.abs(2j * np.pi * frequency * CAPACITANCE) ** 2
    return channel.enc_electrons(frequency, current, cr_rc())


def test_cr_rc_peaks_at_tau():
    assert channel.peaking_time(cr_rc()) == pytest.approx(TAU, rel=2e-3)


def test_series_noise_closed_form():
    assert series_enc(SERIES_PSD) == pytest.approx(closed_form_electrons(SERIES_PSD), rel=5e-3)


def test_doubled_density_is_caught():
    doubled = series_enc(2 * SERIES_PSD)
    assert doubled / series_enc(SERIES_PSD) == pytest.approx(math.sqrt(2), rel=1e-6)
    assert doubled != pytest.approx(closed_form_electrons(SERIES_PSD), rel=0.1)


def test_parallel_noise_closed_form():
    # ENC^2 = i_n^2 tau e^2 / 8 for the same shaper
    rf = 200e3
    frequency = channel.frequency_grid(1e0, 1e12, 200)
    current = np.full_like(frequency, channel.parallel_current_psd(300.0, rf))
    expected = math.sqrt(4 * channel.BOLTZMANN * 300.0 / rf * TAU * math.e ** 2 / 8) / channel.ELECTRON
    assert channel.enc_electrons(frequency, current, cr_rc()) == pytest.approx(expected, rel=5e-3)


# ----------------------------------------------------------------------------
# Channel transfer
# ----------------------------------------------------------------------------

def test_preamp_charge_gain():
    # A0 and GBW large, rise near 0.5 ns: the step is Q / Cf and falls with
    # Rf Cf. A rise within a factor of four of Rf Cf makes the poles complex.
    preamp = channel.Preamp(a0=1e5, omega_a=1e6, rf=200e3, cf=100e-15, c_in=5e-12)
    t = np.arange(0.0, 100e-9, 0.01e-9)
    charge_step = preamp.transimpedance().impulse(t) * 1e-15
    expected = -1e-15 / 100e-15 * np.exp(-t / preamp.decay_time)
    picked = [500, 2000, 6000]
    assert charge_step[picked] == pytest.approx(expected[picked], rel=0.05)


def test_rise_time_follows_input_capacitance():
    small = channel.Preamp(a0=400, omega_a=2e7, rf=200e3, cf=100e-15, c_in=1e-12)
    large = channel.Preamp(a0=400, omega_a=2e7, rf=200e3, cf=100e-15, c_in=5e-12)
    assert large.rise_time > 4 * small.rise_time


# ----------------------------------------------------------------------------
# S-curve and spread
# ----------------------------------------------------------------------------

def test_scurve_half_and_width():
    assert channel.hit_probability(1.0, 1.0, 0.1) == pytest.approx(0.5)
    assert channel.hit_probability(1.1, 1.0, 0.1) == pytest.approx(0.841345, abs=1e-6)
    with pytest.raises(ValueError):
        channel.hit_probability(1.0, 1.0, 0.0)


def test_even_steps_leave_lsb_over_root_twelve():
    levels = channel.code_levels([1.6e-3 * (1 << bit) for bit in range(5)])
    assert channel.trim_residue(levels) == pytest.approx(1.6e-3 / math.sqrt(12))


def test_nonlinearity_raises_residue():
    steps = [1.6e-3 * (1 << bit) for bit in range(5)]
    steps[4] *= 1.1
    assert channel.trim_residue(channel.code_levels(steps)) > 1.6e-3 / math.sqrt(12)


def test_untrimmed_spread_adds_in_quadrature():
    assert channel.untrimmed_spread(3e-3, 4e-3, 0.0, 0.05) == pytest.approx(0.1)


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

def test_parse_figures_reads_log():
    figures = model.parse_figures((CASES / "model_trip.log").read_text(), ["comparator_offset_v"])
    assert figures["comparator_offset_v"] == pytest.approx(0.0016814)


@pytest.mark.parametrize("line", ["", "enc_e = nan", "enc_e = inf", "enc_e = failed",
                                  "enc_e = 1.2.3"])
def test_parse_figures_rejects_missing_and_garbled(line):
    with pytest.raises(ValueError):
        model.parse_figures(f"noise_uv = 6041.86\n{line}\n", ["enc_e"])


def test_read_table_reads_spectrum():
    table = model.read_table(CASES / "model_noise.txt", 2)
    assert table.shape[1] == 2 and np.all(table[:, 1] > 0)


@pytest.mark.parametrize("damage", ["nan", "text", "short_row", "missing"])
def test_read_table_rejects_damage(tmp_path, damage):
    lines = (CASES / "model_noise.txt").read_text().splitlines()
    if damage == "nan":
        lines[5] = " 1.00000000e+04  nan "
    elif damage == "text":
        lines[5] = " 1.00000000e+04  error "
    elif damage == "short_row":
        lines[5] = " 1.00000000e+04 "
    path = tmp_path / "spectrum.txt"
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model.read_table(path, 2)


def test_header_switch_and_seed():
    header = ".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = model.header_with(header, 1, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    with pytest.raises(ValueError):
        model.header_with(".temp 27\n", 1, 7)
