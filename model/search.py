# ============================================================================
# search.py             On-chip trim search on the channel model
# ============================================================================
"""Successive approximation of the trim code with calibration strobes.

Thresholds are charges in fC at each trim code, falling as the code rises.
For each bit from the MSB down the bit is set, the code step settles with
the time constant tau of the T network for the settle time, and N strobes
of the target charge follow at the strobe spacing. The bit is cleared where
more than N/2 strobes gave a hit.

A strobe is hit when

    Q (1 + p) + n > Qth(t)

with n the channel noise (Gaussian, sigma = ENC, drawn afresh per strobe),
p the pile-up of the earlier strobes at the peak of this one, and Qth(t)
the threshold moving from its value at the code change towards the new
code's value as exp(-t / tau). Each strobe injects +Q on its rise and -Q
on its fall, one read window later.
"""

from dataclasses import dataclass

import numpy as np

BITS = 5
CODES = 1 << BITS


@dataclass
class Settings:
    """Search settings in seconds, as the serial register holds them in
    clock cycles."""
    strobes: int
    settle:  float
    spacing: float
    window:  float

    def __post_init__(self):
        if self.strobes < 1 or self.strobes & (self.strobes - 1):
            raise ValueError(f"strobe count must be a power of two, got {self.strobes}")
        if min(self.settle, self.spacing, self.window) < 0:
            raise ValueError("settle, spacing and window must not be negative")

    @property
    def duration(self):
        """Time of a whole search, five bits of settle and strobes."""
        return BITS * (self.settle + self.strobes * self.spacing)


@dataclass
class Channel:
    """One channel as the search sees it."""
    thresholds_fc: np.ndarray
    noise_fc:      float
    tau:           float
    pulse:         object = None

    def __post_init__(self):
        self.thresholds_fc = np.asarray(self.thresholds_fc, dtype=float)
        if self.thresholds_fc.shape != (CODES,):
            raise ValueError(f"need {CODES} thresholds, got {self.thresholds_fc.shape}")
        if not np.all(np.isfinite(self.thresholds_fc)):
            raise ValueError("thresholds must be finite")
        if self.noise_fc < 0 or self.tau <= 0:
            raise ValueError("noise must not be negative and tau must be positive")


# ----------------------------------------------------------------------------
# Pulse shape
# ----------------------------------------------------------------------------

def pulse_shape(transfer, span=4e-6, step=0.5e-9):
    """Normalised response to a charge and the time of its peak.

    The result r(t) is 1 at the peak of the main lobe and keeps its sign
    elsewhere, so the undershoot is negative.
    """
    t = np.arange(0.0, span, step)
    response = transfer.impulse(t)
    peak = np.argmax(np.abs(response))
    shape = response / response[peak]

    def r(time):
        return np.interp(time, t, shape, left=0.0, right=0.0)

    return r, t[peak]


def pile_up(strobe_times, now, window, pulse):
    """Share of one strobe charge that the earlier strobes leave at the
    peak of the strobe at time now."""
    if pulse is None:
        return 0.0
    r, peak = pulse
    earlier = np.asarray(strobe_times)
    earlier = earlier[earlier < now]
    return float(np.sum(r(now + peak - earlier) - r(now + peak - earlier - window)))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def ideal_code(thresholds_fc, target_fc=1.0):
    """Code of a search without noise: the largest whose threshold is at or
    above the target, or 0 where none is."""
    above = np.flatnonzero(np.asarray(thresholds_fc) >= target_fc)
    return int(above.max()) if above.size else 0


def search(channel, settings, rng, target_fc=1.0):
    """Code that the search picks, and the hit count of every bit.

    The DAC changes once a bit, when the next trial code is set, so a
    cleared bit and the next bit reach it together.
    """
    thresholds = channel.thresholds_fc
    code, dac, time = 0, 0, 0.0
    level_at_change, changed = thresholds[0], 0.0
    strobe_times, counts = [], []

    def level(now):
        return thresholds[dac] + (level_at_change - thresholds[dac]) * np.exp(-(now - changed) / channel.tau)

    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        level_at_change, changed, dac = level(time), time, trial
        time += settings.settle

        hits = 0
        for _ in range(settings.strobes):
            charge = target_fc * (1 + pile_up(strobe_times, time, settings.window, channel.pulse))
            noise = rng.normal(0.0, channel.noise_fc) if channel.noise_fc > 0 else 0.0
            hits += bool(charge + noise > level(time))
            strobe_times.append(time)
            time += settings.spacing
        counts.append(hits)

        if hits <= settings.strobes // 2:
            code = trial
    return code, counts
