# ============================================================================
# fit.py                Channel model parameters from block simulations
# ============================================================================

import numpy as np
from scipy import optimize

from channel import Postamp, Preamp, parallel_current_psd

# ----------------------------------------------------------------------------
# Fit bands
# ----------------------------------------------------------------------------
# Below 100 kHz the preamp load gate filter lifts the open-loop gain, and
# above 100 MHz second poles set in; neither reaches the shaped band.
OPEN_LOOP_BAND = (1e5, 3e7)
PREAMP_BAND    = (1e5, 1e8)
POSTAMP_BAND   = (1e4, 1e8)
NOISE_BAND     = (1e5, 3e8)


def band(frequency, limits):
    selected = (frequency >= limits[0]) & (frequency <= limits[1])
    if np.count_nonzero(selected) < 5:
        raise ValueError(f"fewer than five points between {limits[0]:g} and {limits[1]:g} Hz")
    return selected


def log_fit(model, measured, frequency, start):
    """Least squares on log(model / measured), parameters on a log scale."""
    def residual(log_params):
        ratio = np.log(model(np.exp(log_params), 2j * np.pi * frequency) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    result = optimize.least_squares(residual, np.log(start), method="lm")
    if not result.success:
        raise ValueError(f"fit did not converge: {result.message}")
    return np.exp(result.x), np.sqrt(np.mean(result.fun ** 2))


# ----------------------------------------------------------------------------
# Preamp
# ----------------------------------------------------------------------------

def fit_preamp(frequency, v_out, v_in, i_in=1.0):
    """Preamp from one AC run with a current into its input.

    A(s) = -Vout/Vin gives A0 and wa. With A known, Rf follows from the low
    frequency transimpedance, and Cf and Cin from its fall.
    """
    frequency = np.asarray(frequency)
    gain = -np.asarray(v_out) / np.asarray(v_in)
    selected = band(frequency, OPEN_LOOP_BAND)
    a0_start = np.abs(gain[selected][0])
    pole_start = 2 * np.pi * frequency[selected][np.argmin(np.abs(np.abs(gain[selected]) - a0_start / np.sqrt(2)))]
    (a0, omega_a), open_loop_error = log_fit(
        lambda p, s: p[0] / (1 + s / p[1]),
        gain[selected], frequency[selected], [a0_start, pole_start])

    transimpedance = np.asarray(v_out) / i_in
    rf_start = np.abs(transimpedance[0]) * (a0 + 1) / a0
    selected = band(frequency, PREAMP_BAND)

    def model(p, s):
        return Preamp(a0, omega_a, p[0], p[1], p[2]).transimpedance()(s)

    (rf, cf, c_in), closed_loop_error = log_fit(
        model, transimpedance[selected], frequency[selected], [rf_start, 100e-15, 6e-12])
    return Preamp(a0, omega_a, rf, cf, c_in), max(open_loop_error, closed_loop_error)


# ----------------------------------------------------------------------------
# Postamp
# ----------------------------------------------------------------------------

def fit_postamp(frequency, v_out, v_in):
    """Postamp from the same AC run, pre_out to post_out."""
    frequency = np.asarray(frequency)
    transfer = np.asarray(v_out) / np.asarray(v_in)
    selected = band(frequency, POSTAMP_BAND)
    start = [np.max(np.abs(transfer)), 300e-9, 6e-9, 2e-9, 30e-9, 40e-9]

    def model(p, s):
        return Postamp(*p).transfer()(s)

    params, error = log_fit(model, transfer[selected], frequency[selected], start)
    return Postamp(*params), error


# ----------------------------------------------------------------------------
# Noise densities
# ----------------------------------------------------------------------------

def density_terms(frequency, psd, bases):
    """Non-negative coefficients c of psd = sum(c_k basis_k).

    Each point is scaled by its own psd, so every decade counts alike.
    """
    psd = np.asarray(psd)
    matrix = np.column_stack(bases) / psd[:, None]
    coefficients, _ = optimize.nnls(matrix, np.ones_like(psd))
    fitted = matrix @ coefficients * psd
    if np.any(fitted <= 0):
        raise ValueError("fitted density is zero somewhere in the band")
    error = np.sqrt(np.mean(np.log(fitted / psd) ** 2))
    return coefficients, error


def fit_series_noise(frequency, input_current_density, preamp, temperature_k):
    """Series density (white, flicker) of the preamp from its input noise.

    The parallel part is taken as the thermal noise of the fitted Rf alone;
    the rest, weighted by |s Cin + Yf|^2, is the series part.
    """
    frequency = np.asarray(frequency)
    selected = band(frequency, NOISE_BAND)
    f = frequency[selected]
    s = 2j * np.pi * f
    admittance = np.abs(s * preamp.c_in + preamp.feedback(s)) ** 2
    series_part = np.asarray(input_current_density)[selected] ** 2 \
        - parallel_current_psd(temperature_k, preamp.rf)
    if np.any(series_part <= 0):
        raise ValueError("input noise falls below the thermal noise of Rf")
    (white, flicker), error = density_terms(f, series_part, [admittance, admittance / f])
    return white, flicker, error


def fit_postamp_noise(frequency, input_voltage_density):
    """Postamp density (white, flicker, parallel) at its input.

    The parallel term is the current noise at the summing node, mostly the
    T network, seen through Cc: it rises as 1/f^2 at the input.
    """
    frequency = np.asarray(frequency)
    selected = band(frequency, NOISE_BAND)
    f = frequency[selected]
    psd = np.asarray(input_voltage_density)[selected] ** 2
    (white, flicker, parallel), error = density_terms(f, psd, [np.ones_like(f), 1 / f, 1 / f ** 2])
    return white, flicker, parallel, error
