# ============================================================================
# shaping.py            Peaking time of the channel pulse from its poles
# ============================================================================
"""Channel impulse response from its time constants.

The preamp step rises with taur and decays with Rf Cf (tau1). The postamp
integrates with tau2 and differentiates slowly with Rf2 Cf2 (tauhp).
"""

import numpy as np


def response(t, tau1, tau2, taur, tauhp):
    """Postamp output for a charge at t = 0, arbitrary scale."""
    dt = t[1] - t[0]
    preamp = flush(np.exp(-t / tau1) - np.exp(-t / taur))
    shaped = np.convolve(preamp, flush(np.exp(-t / tau2) / tau2 * dt))[: len(t)]
    return shaped - np.convolve(shaped, flush(np.exp(-t / tauhp) / tauhp * dt))[: len(t)]


def flush(values, floor=1e-100):
    """Zero the far tail. Products of two tails are subnormal numbers, which
    slow np.convolve by a factor of a thousand."""
    return np.where(np.abs(values) < floor, 0.0, values)


def peaking_time(tau1, tau2, taur, tauhp=300.0, step=0.01, span=400.0):
    """Time of the response extreme, in the unit of the time constants."""
    t = np.arange(0.0, span, step)
    return t[np.argmax(response(t, tau1, tau2, taur, tauhp))]
