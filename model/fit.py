# ============================================================================
# fit.py                Channel model parameters from block simulations
# ============================================================================

import numpy as np
from scipy import optimize

from channel import Postamp, Preamp, parallel_current_psd

# ----------------------------------------------------------------------------
# Fit bands
# ----------------------------------------------------------------------------
# Below 100 kHz the load gate filter of the preamp lifts its open-loop gain,
# and above 100 MHz second poles set in. Neither reaches the shaped band.
OPEN_LOOP_BAND  = (1e5, 1e8)
ADMITTANCE_BAND = (1e5, 1e8)
PREAMP_BAND     = (1e5, 1e8)
POSTAMP_BAND    = (1e4, 1e8)
NOISE_BAND      = (1e5, 3e8)


def band(frequency, limits):
    selected = (frequency >= limits[0]) & (frequency <= limits[1])
    if np.count_nonzero(selected) < 5:
        raise ValueError(f"fewer than five points between {limits[0]:g} and {limits[1]:g} Hz")
    return selected


def finite(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    if any(not np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("simulation data holds a non-finite value")
    return arrays


def log_fit(model, measured, frequency, start):
    """Least squares on log(model / measured), parameters on a log scale."""
    def residual(log_params):
        ratio = np.log(model(np.exp(log_params), 2j * np.pi * frequency) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    result = optimize.least_squares(residual, np.log(start), method="lm")
    if not result.success:
        raise ValueError(f"fit did not converge: {result.message}")
    return np.exp(result.x), np.sqrt(np.mean(result.fun ** 2))


def log_error(model, measured):
    ratio = np.log(model / measured)
    return np.sqrt(np.mean(np.concatenate([ratio.real, ratio.imag]) ** 2))


# ----------------------------------------------------------------------------
# Preamp
# ----------------------------------------------------------------------------

def input_admittance(frequency, v_out, v_in, i_in=1.0):
    """Rf, Cf and Cin from the current balance at the input node.

    I/Vin = s Cin + (1/Rf + s Cf)(1 + A) with A = -Vout/Vin taken from the
    same run, so no model of the amplifier enters. The balance is linear in
    Cin, 1/Rf and Cf and is solved as it stands, each point divided by its
    own I/Vin.
    """
    frequency, v_out, v_in = finite(frequency, v_out, v_in)
    selected = band(frequency, ADMITTANCE_BAND)
    s = 2j * np.pi * frequency[selected]
    loop = 1 - v_out[selected] / v_in[selected]
    admittance = i_in / v_in[selected]
    matrix = np.column_stack([s, loop, s * loop]) / admittance[:, None]
    target = np.ones(matrix.shape[0])
    (c_in, conductance, cf), *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                                  np.concatenate([target, 0 * target]), rcond=None)
    if min(c_in, conductance, cf) <= 0:
        raise ValueError(f"input balance gives Cin {c_in:.3g} F, 1/Rf {conductance:.3g} S, "
                         f"Cf {cf:.3g} F, and all must be positive")
    return 1 / conductance, cf, c_in


def fit_preamp(frequency, v_out, v_in, i_in=1.0):
    """Preamp from one AC run with a current into its input, the postamp
    in place.

    Rf, Cf and Cin come from the input node alone, and A0, wa, wz and wp
    from A(s) = -Vout/Vin.
    """
    frequency, v_out, v_in = finite(frequency, v_out, v_in)
    rf, cf, c_in = input_admittance(frequency, v_out, v_in, i_in)

    gain = -v_out / v_in
    selected = band(frequency, OPEN_LOOP_BAND)
    a0_start = np.abs(gain[selected][0])
    pole_start = 2 * np.pi * frequency[selected][np.argmin(np.abs(np.abs(gain[selected]) - a0_start / np.sqrt(2)))]
    (a0, omega_a, omega_z, omega_p), open_loop_error = log_fit(
        lambda p, s: Preamp(p[0], p[1], rf, cf, c_in, p[2], p[3]).open_loop(s),
        gain[selected], frequency[selected], [a0_start, pole_start, 8 * pole_start, 12 * pole_start])
    if a0 <= 1:
        raise ValueError(f"open-loop gain {a0:.3g} is below one")

    preamp = Preamp(a0, omega_a, rf, cf, c_in, omega_z, omega_p)
    selected = band(frequency, PREAMP_BAND)
    closed_loop_error = log_error(preamp.transimpedance()(2j * np.pi * frequency[selected]),
                                  v_out[selected] / i_in)
    return preamp, max(open_loop_error, closed_loop_error)


# ----------------------------------------------------------------------------
# Postamp
# ----------------------------------------------------------------------------

def fit_postamp(frequency, v_out, v_in):
    """Postamp from the same AC run, pre_out to post_out."""
    frequency, v_out, v_in = finite(frequency, v_out, v_in)
    transfer = v_out / v_in
    selected = band(frequency, POSTAMP_BAND)
    start = [np.max(np.abs(transfer)), 300e-9, 6e-9, 2e-9, 30e-9, 40e-9]

    def model(p, s):
        return Postamp(*p).transfer()(s)

    params, error = log_fit(model, transfer[selected], frequency[selected], start)
    return Postamp(*params), error


# ----------------------------------------------------------------------------
# Noise densities
# ----------------------------------------------------------------------------

def density_terms(psd, bases):
    """Non-negative coefficients c of psd = sum(c_k basis_k).

    Each point is scaled by its own psd, so every decade counts alike.
    """
    psd, *bases = finite(psd, *bases)
    matrix = np.column_stack(bases) / psd[:, None]
    coefficients, _ = optimize.nnls(matrix, np.ones_like(psd))
    fitted = matrix @ coefficients * psd
    if np.any(fitted <= 0):
        raise ValueError("fitted density is zero somewhere in the band")
    error = np.sqrt(np.mean(np.log(fitted / psd) ** 2))
    return coefficients, error


def fit_series_noise(runs, preamp, temperature_k):
    """Series density (white, flicker) of the preamp from its input noise at
    two or more strip capacitances.

    Each run is (step, frequency, input current density), with step the
    change of strip capacitance from the one the preamp was fitted at. The
    parallel part is taken as the thermal noise of the fitted Rf alone, and
    the rest is e_n^2 |s (Cin + step) + Yf|^2 with one e_n^2 for every run.
    """
    steps = [run[0] for run in runs]
    if len(set(steps)) < 2:
        raise ValueError(f"series noise needs runs at two strip capacitances, got steps {steps}")

    admittances, frequencies, series_parts = [], [], []
    for step, frequency, density in runs:
        frequency, density = finite(frequency, density)
        if frequency.shape != density.shape:
            raise ValueError("noise run has unequal frequency and density columns")
        selected = band(frequency, NOISE_BAND)
        f = frequency[selected]
        s = 2j * np.pi * f
        series_part = density[selected] ** 2 - parallel_current_psd(temperature_k, preamp.rf)
        if np.any(series_part <= 0):
            raise ValueError(f"input noise at step {step:.3g} F falls below the thermal noise of Rf")
        admittances.append(np.abs(s * (preamp.c_in + step) + preamp.feedback(s)) ** 2)
        frequencies.append(f)
        series_parts.append(series_part)

    admittance = np.concatenate(admittances)
    frequency = np.concatenate(frequencies)
    (white, flicker), error = density_terms(np.concatenate(series_parts),
                                            [admittance, admittance / frequency])
    return white, flicker, error


def fit_postamp_noise(frequency, input_voltage_density):
    """Postamp density (white, flicker, parallel) at its input.

    The parallel term is the current noise at the summing node, mostly the
    T network, seen through Cc: it rises as 1/f^2 at the input.
    """
    frequency, input_voltage_density = finite(frequency, input_voltage_density)
    selected = band(frequency, NOISE_BAND)
    f = frequency[selected]
    psd = input_voltage_density[selected] ** 2
    (white, flicker, parallel), error = density_terms(psd, [np.ones_like(f), 1 / f, 1 / f ** 2])
    return white, flicker, parallel, error
