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
import fit  # noqa: E402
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


# ----------------------------------------------------------------------------
# Preamp fit
# ----------------------------------------------------------------------------
# The amplifier carries a second pole that the model's A(s) cannot hold, so
# any leak of the open-loop error into Cin would show.

FIT_FREQUENCY = channel.frequency_grid(1e3, 1e9, 20)
TEMPERATURE_K = 300.15
WHITE         = (2.6e-9) ** 2
FLICKER       = (4.3e-6) ** 2
REFERENCE     = 6.25e-12


def synthetic_run(c_in, rf=203e3, cf=102e-15, a0=370.0, pole=2e7, second_pole=2e9):
    s = 2j * np.pi * FIT_FREQUENCY
    gain = a0 / ((1 + s / pole) * (1 + s / second_pole))
    v_in = 1 / (s * c_in + (1 / rf + s * cf) * (1 + gain))
    return -gain * v_in, v_in


@pytest.mark.parametrize("c_in", [3.25e-12, 6.25e-12, 11.25e-12])
def test_fit_preamp_returns_input_capacitance(c_in):
    v_out, v_in = synthetic_run(c_in)
    preamp, _ = fit.fit_preamp(FIT_FREQUENCY, v_out, v_in)
    # Compare ratios, because the absolute floor of approx would pass any capacitance.
    assert preamp.c_in / c_in == pytest.approx(1, rel=0.01)
    assert preamp.rf / 203e3 == pytest.approx(1, rel=0.01)
    assert preamp.cf / 102e-15 == pytest.approx(1, rel=0.01)
    assert preamp.a0 / 370.0 == pytest.approx(1, rel=0.05)


def test_fit_preamp_rejects_swapped_voltages():
    v_out, v_in = synthetic_run(REFERENCE)
    with pytest.raises(ValueError):
        fit.fit_preamp(FIT_FREQUENCY, v_in, v_out)


def test_fit_preamp_rejects_non_finite_data():
    v_out, v_in = synthetic_run(REFERENCE)
    v_out[40] = np.nan
    with pytest.raises(ValueError):
        fit.fit_preamp(FIT_FREQUENCY, v_out, v_in)


def test_default_pair_gives_single_pole_transimpedance():
    preamp = channel.Preamp(a0=370, omega_a=2e7, rf=203e3, cf=102e-15, c_in=REFERENCE)
    g = 1 / preamp.rf
    den = [(preamp.cf + preamp.c_in) / preamp.omega_a,
           g / preamp.omega_a + preamp.cf * (preamp.a0 + 1) + preamp.c_in,
           g * (preamp.a0 + 1)]
    s = 2j * np.pi * FIT_FREQUENCY
    expected = -preamp.a0 / np.polyval(den, s)
    assert preamp.transimpedance()(s) == pytest.approx(expected, rel=1e-9)


def test_open_loop_pair_enters_transimpedance():
    s = 2j * np.pi * np.array([1e5, 3e7])
    plain = channel.Preamp(370, 2e7, 203e3, 102e-15, REFERENCE)
    paired = channel.Preamp(370, 2e7, 203e3, 102e-15, REFERENCE, omega_z=1.5e8, omega_p=2.5e8)
    gain = paired.open_loop(s)
    expected = -gain / (paired.feedback(s) * (1 + gain) + s * paired.c_in)
    assert paired.transimpedance()(s) == pytest.approx(expected, rel=1e-9)
    assert abs(paired.transimpedance()(s[1]) / plain.transimpedance()(s[1]) - 1) > 0.05


# ----------------------------------------------------------------------------
# Series noise fit
# ----------------------------------------------------------------------------

def reference_preamp(c_in=REFERENCE):
    return channel.Preamp(a0=370, omega_a=2e7, rf=203e3, cf=102e-15, c_in=c_in)


def noise_run(step):
    preamp = reference_preamp(REFERENCE + step)
    psd = channel.input_current_psd(FIT_FREQUENCY, preamp,
                                    channel.series_voltage_psd(FIT_FREQUENCY, WHITE, FLICKER),
                                    channel.parallel_current_psd(TEMPERATURE_K, preamp.rf))
    return step, FIT_FREQUENCY, np.sqrt(psd)


def test_series_noise_from_two_strips():
    white, flicker, error = fit.fit_series_noise([noise_run(-3e-12), noise_run(5e-12)],
                                                 reference_preamp(), TEMPERATURE_K)
    assert white / WHITE == pytest.approx(1, rel=0.02)
    assert flicker / FLICKER == pytest.approx(1, rel=0.03)
    assert error < 1e-6


def test_series_noise_shows_wrong_input_capacitance():
    # Cin 25% low, as a fit of the transimpedance alone can return
    runs = [noise_run(-3e-12), noise_run(5e-12)]
    _, _, right = fit.fit_series_noise(runs, reference_preamp(), TEMPERATURE_K)
    white, _, wrong = fit.fit_series_noise(runs, reference_preamp(4.7e-12), TEMPERATURE_K)
    assert wrong > 0.05 > 1e3 * right
    assert white / WHITE > 1.3


def test_series_noise_shows_swapped_steps():
    (low, frequency, low_density), (high, _, high_density) = noise_run(-3e-12), noise_run(5e-12)
    _, _, error = fit.fit_series_noise([(low, frequency, high_density), (high, frequency, low_density)],
                                       reference_preamp(), TEMPERATURE_K)
    assert error > 0.3


@pytest.mark.parametrize("runs", [[noise_run(-3e-12)], [noise_run(5e-12), noise_run(5e-12)], []])
def test_series_noise_needs_two_strips(runs):
    with pytest.raises(ValueError):
        fit.fit_series_noise(runs, reference_preamp(), TEMPERATURE_K)


@pytest.mark.parametrize("damage", ["nan", "below_rf", "short"])
def test_series_noise_rejects_damaged_run(damage):
    step, frequency, density = noise_run(5e-12)
    density = density.copy()
    if damage == "nan":
        density[60] = np.nan
    elif damage == "below_rf":
        density[60] = 0.5 * np.sqrt(channel.parallel_current_psd(TEMPERATURE_K, 203e3))
    else:
        density = density[:-1]
    with pytest.raises(ValueError):
        fit.fit_series_noise([noise_run(-3e-12), (step, frequency, density)],
                             reference_preamp(), TEMPERATURE_K)


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------

def sampled_pulse(start, stop, tau=20e-9, edge=0.3005e-6, step=0.5e-9):
    time = np.arange(0.0, 0.8e-6, step)
    elapsed = np.clip(time - edge, 0.0, None)
    voltage = 0.87 - 0.17 * elapsed / tau * np.exp(1 - elapsed / tau)
    return model.peak_time(np.column_stack([time, voltage]), start, stop) - edge


def test_peak_time_of_sampled_pulse():
    assert sampled_pulse(0.3005e-6, 0.6e-6) == pytest.approx(20e-9, abs=0.05e-9)
    assert sampled_pulse(0.3005e-6, 0.6e-6, tau=18.3e-9) == pytest.approx(18.3e-9, abs=0.05e-9)


@pytest.mark.parametrize("window", [(0.3005e-6, 0.31e-6), (0.4e-6, 0.6e-6), (0.3e-6, 0.3008e-6)])
def test_peak_time_rejects_window_without_peak(window):
    with pytest.raises(ValueError):
        sampled_pulse(*window)


def test_noise_bench_body_drops_title_and_end():
    body = model.noise_bench_body(ROOT)
    assert "whastrip noise testbench" not in body
    assert not body.rstrip().lower().endswith(".end")
    assert "calibrate.inc" in body


def test_noise_bench_body_needs_end(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/noise.sp").write_text("title\n.include benches/channel.inc\nvstep ev 0 0\n")
    with pytest.raises(ValueError):
        model.noise_bench_body(tmp_path)


def test_strip_change_moves_input_capacitance_alone():
    preamp = reference_preamp(6.25e-12)
    changed = model.strip_changed(preamp, 10e-12)
    assert changed.c_in / 11.25e-12 == pytest.approx(1, rel=1e-12)
    assert (changed.a0, changed.rf, changed.cf) == (preamp.a0, preamp.rf, preamp.cf)
