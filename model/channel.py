# ============================================================================
# channel.py            Channel transfer, noise, S-curve and spread model
# ============================================================================
"""Small-signal model of one readout channel.

All quantities are in SI units: farad, ohm, second, hertz, coulomb. Noise
densities are one-sided power densities, A^2/Hz and V^2/Hz.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, signal
from scipy.special import erf

BOLTZMANN = 1.380649e-23
ELECTRON  = 1.602176634e-19
CODES     = 32


# ----------------------------------------------------------------------------
# Rational transfer functions
# ----------------------------------------------------------------------------

class Rational:
    """H(s) = num(s) / den(s), coefficients highest power first."""

    def __init__(self, num, den):
        num = np.trim_zeros(np.atleast_1d(np.asarray(num, dtype=float)), "f")
        den = np.trim_zeros(np.atleast_1d(np.asarray(den, dtype=float)), "f")
        if den.size == 0:
            raise ValueError("denominator is zero")

        # cancel common factors of s, as an integrator ahead of a high-pass
        while num.size > 1 and den.size > 1 and num[-1] == 0 and den[-1] == 0:
            num, den = num[:-1], den[:-1]
        self.num = num
        self.den = den

    def __call__(self, s):
        return np.polyval(self.num, s) / np.polyval(self.den, s)

    def __mul__(self, other):
        return Rational(np.polymul(self.num, other.num), np.polymul(self.den, other.den))

    def impulse(self, t, unit=1e-9):
        """Impulse response at times t.

        The polynomials are rescaled to s * unit before the state-space
        conversion, because coefficients in plain seconds span more than
        60 decades and the conversion loses the low-order ones.
        """
        num = self.num * unit ** -np.arange(self.num.size - 1, -1, -1)
        den = self.den * unit ** -np.arange(self.den.size - 1, -1, -1)
        _, response = signal.impulse((num / den[0], den / den[0]), T=np.asarray(t) / unit)
        return response / unit


# ----------------------------------------------------------------------------
# Preamp
# ----------------------------------------------------------------------------

@dataclass
class Preamp:
    """Charge amplifier: A(s) = A0 (1 + s/wz) / ((1 + s/wa)(1 + s/wp)),
    feedback Yf = 1/Rf + s Cf.

    c_in is every capacitance at the input node except Cf: strip, pad,
    injection capacitor and the input device. wz and wp are the pair that
    the postamp adds in place, because above its own bandwidth its summing
    node no longer holds Cc at virtual ground and the load on pre_out falls.
    Left at infinity they drop out.
    """
    a0:      float
    omega_a: float
    rf:      float
    cf:      float
    c_in:    float
    omega_z: float = math.inf
    omega_p: float = math.inf

    def open_loop(self, s):
        return self.a0 * (1 + s / self.omega_z) / ((1 + s / self.omega_a) * (1 + s / self.omega_p))

    def feedback(self, s):
        return 1 / self.rf + s * self.cf

    def transimpedance(self):
        """Vout / Iin = -A / (Yf (1 + A) + s Cin), with A = N / D."""
        num = self.a0 * np.array([1 / self.omega_z, 1])
        den = np.polymul([1 / self.omega_a, 1], [1 / self.omega_p, 1])
        total = np.polyadd(np.polymul([self.cf, 1 / self.rf], np.polyadd(den, num)),
                           np.polymul([self.c_in, 0], den))
        return Rational(-num, total)

    @property
    def decay_time(self):
        return self.rf * self.cf

    @property
    def rise_time(self):
        """Closed-loop rise: (Cin + Cf) / (Cf A0 wa)."""
        return (self.c_in + self.cf) / (self.cf * self.a0 * self.omega_a)


# ----------------------------------------------------------------------------
# Postamp
# ----------------------------------------------------------------------------

@dataclass
class Postamp:
    """Shaper: H(s) = -(Cc/Cf2) s tau_hp / (1 + s tau_hp)
                      (1 + s tau_z) / (1 + s tau_p)
                      / (1 + s tau2 (1 + s tau3)).

    tau_hp is Rf2 Cf2 of the T network and tau2 the integrator. tau3 is the
    OTA's second pole inside the loop, and tau_z, tau_p the lead-lag that the
    spread capacitance of the T network adds between the two.
    """
    gain:   float
    tau_hp: float
    tau2:   float
    tau3:   float
    tau_z:  float
    tau_p:  float

    def transfer(self):
        num = np.polymul([-self.gain * self.tau_hp, 0], [self.tau_z, 1])
        den = np.polymul(np.polymul([self.tau_hp, 1], [self.tau_p, 1]),
                         [self.tau2 * self.tau3, self.tau2, 1])
        return Rational(num, den)


# ----------------------------------------------------------------------------
# Noise densities
# ----------------------------------------------------------------------------

def series_voltage_psd(frequency, white, flicker):
    """e_n^2(f) = e_w^2 + K_f / f, at the preamp input device."""
    return white + flicker / np.asarray(frequency)


def postamp_voltage_psd(frequency, white, flicker, parallel):
    """Postamp density at pre_out: OTA series noise e_w^2 + K_f/f, and the
    current noise of its summing node seen through Cc, which rises as 1/f^2."""
    frequency = np.asarray(frequency)
    return white + flicker / frequency + parallel / frequency ** 2


def parallel_current_psd(temperature_k, rf, leakage=0.0):
    """i_n^2 = 4kT/Rf + 2qI, at the preamp input node."""
    return 4 * BOLTZMANN * temperature_k / rf + 2 * ELECTRON * leakage


def input_current_psd(frequency, preamp, series_psd, parallel_psd):
    """Both densities as one current at the input node.

    A series source e_n in the input gate drives the input node through
    s (Cin + Cf) + 1/Rf, so it counts as the current e_n |s Cin + Yf|.
    """
    s = 2j * np.pi * np.asarray(frequency)
    admittance = s * preamp.c_in + preamp.feedback(s)
    return parallel_psd + series_psd * np.abs(admittance) ** 2


def refer_to_input(frequency, output_psd, transimpedance):
    """A density at the preamp output as a current at its input."""
    s = 2j * np.pi * np.asarray(frequency)
    return output_psd / np.abs(transimpedance(s)) ** 2


# ----------------------------------------------------------------------------
# Equivalent noise charge
# ----------------------------------------------------------------------------

def output_noise_rms(frequency, current_psd, transfer):
    """sqrt of the output density integrated over the frequency grid."""
    s = 2j * np.pi * np.asarray(frequency)
    density = current_psd * np.abs(transfer(s)) ** 2
    return np.sqrt(integrate.trapezoid(density, frequency))


def peak_response(transfer, span=2e-6, step=0.02e-9):
    """Largest excursion of the output for a unit charge, V/C."""
    t = np.arange(0.0, span, step)
    return np.max(np.abs(transfer.impulse(t)))


def peaking_time(transfer, span=2e-6, step=0.02e-9):
    t = np.arange(0.0, span, step)
    return t[np.argmax(np.abs(transfer.impulse(t)))]


def enc_electrons(frequency, current_psd, transfer):
    """ENC = output rms noise / peak response to one electron."""
    return output_noise_rms(frequency, current_psd, transfer) / (peak_response(transfer) * ELECTRON)


def frequency_grid(start=1e3, stop=1e9, per_decade=200):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


# ----------------------------------------------------------------------------
# S-curve
# ----------------------------------------------------------------------------

def electrons_to_fc(electrons):
    return electrons * ELECTRON * 1e15


def hit_probability(charge_fc, threshold_fc, width_fc):
    """P(hit) = (1 + erf((Q - Qth) / (sqrt(2) sigma))) / 2, sigma = ENC."""
    if width_fc <= 0:
        raise ValueError(f"S-curve width must be positive, got {width_fc}")
    return 0.5 * (1 + erf((np.asarray(charge_fc) - threshold_fc) / (np.sqrt(2) * width_fc)))


# ----------------------------------------------------------------------------
# Threshold spread
# ----------------------------------------------------------------------------

def untrimmed_spread(postamp_sigma_v, comparator_sigma_v, dac_sigma_v, gain_v_per_fc):
    """Offsets at post_out and the mid-code DAC error through the gain, fC rms."""
    if gain_v_per_fc <= 0:
        raise ValueError(f"gain must be positive, got {gain_v_per_fc}")
    total = np.sqrt(postamp_sigma_v ** 2 + comparator_sigma_v ** 2 + dac_sigma_v ** 2)
    return total / gain_v_per_fc


def code_levels(steps):
    """Threshold shift at every code from the five bit steps, by superposition."""
    if len(steps) != 5:
        raise ValueError(f"need five bit steps, got {len(steps)}")
    return np.array([sum(step for bit, step in enumerate(steps) if code >> bit & 1)
                     for code in range(CODES)])


def trim_residue(levels):
    """rms error left by picking the nearest of the code levels.

    For an offset spread evenly over the range, each gap g between adjacent
    levels leaves an error spread evenly over +-g/2, so the mean square is
    sum(g^3) / (12 sum(g)). Equal gaps give the plain LSB / sqrt(12), and
    any nonlinearity raises it.
    """
    gaps = np.diff(np.sort(np.asarray(levels, dtype=float)))
    if gaps.size == 0 or np.sum(gaps) <= 0:
        raise ValueError("code levels span no range")
    return np.sqrt(np.sum(gaps ** 3) / (12 * np.sum(gaps)))


def trimmed_spread(level_sets, gain_v_per_fc):
    """Residue over mismatch samples, fC rms."""
    if gain_v_per_fc <= 0:
        raise ValueError(f"gain must be positive, got {gain_v_per_fc}")
    residues = [trim_residue(levels) for levels in level_sets]
    return np.sqrt(np.mean(np.square(residues))) / gain_v_per_fc
