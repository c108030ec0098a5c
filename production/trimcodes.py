# ============================================================================
# trimcodes.py          Trim codes from fitted threshold scans
# ============================================================================
"""Trim codes from threshold scans.

A threshold scan counts hits against vth at a fixed test charge, for each
channel and trim code. Scan files are CSV, one point a row:

    # lines starting with '#' are comments
    channel,code,vth_mv,hits,events
    0,16,861.0,3,200
    0,16,862.0,11,200

channel and code are non-negative integers (code 0 to 31), vth_mv is the
threshold pin in mV, hits and events are whole counts with
0 <= hits <= events and events > 0. Rows may come in any order, in rising
or falling vth, and a channel's codes may be spread over several files,
but one code of a channel must come from one file with no vth repeated.

Sign: hit is high while post_out is below vth, and the pulse swings down
from the baseline, so at a fixed charge the hit fraction rises as vth rises
toward the baseline:

    p(vth) = (1 + erf((vth - mean) / (sqrt(2) width))) / 2

The mean is the vth at which the test charge is seen half the time, and the
width is the noise at post_out. A scan whose fraction falls as vth rises is
refused rather than fitted mirrored.

Code choice: at the common vth the threshold of code c in charge is
charge + (mean_c - vth) / gain, and the code closest to 1 fC is picked by
pick_code, which benches/trim.py calls too. Unless given, the common vth
puts the average channel at mid-code on 1 fC.
"""

import argparse
import math
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit
from scipy.special import erf

TARGET_FC = 1.0
MID_CODE = 16
CODES = 32
GAIN_MV_PER_FC = 45.0
COLUMNS = ["channel", "code", "vth_mv", "hits", "events"]
MIN_POINTS = 4


class ScanError(ValueError):
    """A scan that cannot be fitted or trusted, named by channel and code."""

    def __init__(self, message, channel=None, code=None, where=None):
        self.channel = channel
        self.code = code
        self.where = where
        names = []
        if channel is not None:
            names.append(f"channel {channel}")
        if code is not None:
            names.append(f"code {code}")
        prefix = " ".join(names)
        if where:
            prefix = f"{where}: {prefix}" if prefix else str(where)
        super().__init__(f"{prefix}: {message}" if prefix else message)


@dataclass
class Fit:
    mean_mv: float
    width_mv: float
    mean_error_mv: float
    width_error_mv: float
    points: int


@dataclass
class Choice:
    code: int
    threshold_fc: float
    in_range: bool


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------

def pick_code(thresholds, target_fc=TARGET_FC):
    """Trim procedure: the code whose threshold lies closest to the target."""
    if not thresholds:
        raise ValueError("no thresholds to pick from")
    for value in thresholds:
        if not math.isfinite(value):
            raise ValueError(f"non-finite threshold {value}")
    errors = [abs(value - target_fc) for value in thresholds]
    return errors.index(min(errors))


def threshold_fc(mean_mv, vth_mv, charge_fc=TARGET_FC, gain_mv_per_fc=GAIN_MV_PER_FC):
    """Threshold in charge at vth of a code whose S-curve mean is mean_mv."""
    if gain_mv_per_fc <= 0:
        raise ValueError(f"gain must be positive, got {gain_mv_per_fc}")
    return charge_fc + (mean_mv - vth_mv) / gain_mv_per_fc


def common_vth_mv(fits, charge_fc=TARGET_FC, gain_mv_per_fc=GAIN_MV_PER_FC,
                  target_fc=TARGET_FC):
    """vth that puts the average channel at mid-code on the target."""
    channels = sorted({channel for channel, _ in fits})
    if not channels:
        raise ScanError("no fitted scans")
    for channel in channels:
        if (channel, MID_CODE) not in fits:
            raise ScanError(f"no scan at mid-code {MID_CODE} to set the common vth; "
                            "give the vth instead", channel=channel)
    average = sum(fits[channel, MID_CODE].mean_mv for channel in channels) / len(channels)
    return average - (target_fc - charge_fc) * gain_mv_per_fc


def choose_codes(fits, vth_mv, charge_fc=TARGET_FC, gain_mv_per_fc=GAIN_MV_PER_FC,
                 target_fc=TARGET_FC):
    """{channel: Choice} among the codes scanned for each channel."""
    choices = {}
    for channel in sorted({channel for channel, _ in fits}):
        codes = sorted(code for each, code in fits if each == channel)
        values = [threshold_fc(fits[channel, code].mean_mv, vth_mv, charge_fc, gain_mv_per_fc)
                  for code in codes]
        index = pick_code(values, target_fc)
        in_range = min(values) <= target_fc <= max(values)
        choices[channel] = Choice(codes[index], values[index], in_range)
    return choices


# ----------------------------------------------------------------------------
# Scan files
# ----------------------------------------------------------------------------

def whole(text, name, channel=None, code=None, where=None):
    try:
        value = int(text)
    except ValueError:
        raise ScanError(f"{name} '{text}' is not a whole number", channel, code, where)
    if value < 0:
        raise ScanError(f"negative {name} {value}", channel, code, where)
    return value


def number(text, name, channel=None, code=None, where=None):
    try:
        value = float(text)
    except ValueError:
        raise ScanError(f"non-numeric {name} '{text}'", channel, code, where)
    if not math.isfinite(value):
        raise ScanError(f"non-finite {name} '{text}'", channel, code, where)
    return value


def parse_row(fields, where):
    """(channel, code, (vth_mv, hits, events)) of one data row."""
    channel = whole(fields[0], "channel", where=where)
    if len(fields) != len(COLUMNS):
        raise ScanError(f"{len(fields)} fields, expected {len(COLUMNS)}", channel, where=where)
    code = whole(fields[1], "code", channel, where=where)
    if code >= CODES:
        raise ScanError(f"code {code} outside 0 to {CODES - 1}", channel, where=where)
    vth = number(fields[2], "vth_mv", channel, code, where)
    hits = whole(fields[3], "hits", channel, code, where)
    events = whole(fields[4], "events", channel, code, where)
    if events == 0:
        raise ScanError("point with no events", channel, code, where)
    if hits > events:
        raise ScanError(f"{hits} hits counted in {events} events", channel, code, where)
    return channel, code, (vth, hits, events)


def read_scans(paths):
    """{(channel, code): [(vth_mv, hits, events), ...]} from scan files."""
    scans = {}
    sources = {}
    for path in map(Path, paths):
        header = None
        rows = 0
        for line_number, line in enumerate(path.read_text().splitlines(), 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            where = f"{path}:{line_number}"
            fields = [field.strip() for field in text.split(",")]
            if header is None:
                if fields != COLUMNS:
                    raise ScanError(f"header must be '{','.join(COLUMNS)}', got '{text}'",
                                    where=where)
                header = fields
                continue
            channel, code, point = parse_row(fields, where)
            source = sources.setdefault((channel, code), path)
            if source != path:
                raise ScanError(f"scanned in both {source} and {path}", channel, code, where)
            points = scans.setdefault((channel, code), [])
            if any(point[0] == other[0] for other in points):
                raise ScanError(f"vth {point[0]} mV scanned twice", channel, code, where)
            points.append(point)
            rows += 1
        if header is None:
            raise ScanError("no header, the scan is empty", where=path)
        if rows == 0:
            raise ScanError("no scan points, the scan is empty", where=path)
    return scans


# ----------------------------------------------------------------------------
# S-curve fit
# ----------------------------------------------------------------------------

def scurve(vth_mv, mean_mv, width_mv):
    """Hit fraction against vth; rises as vth rises toward the baseline."""
    return 0.5 * (1.0 + erf((vth_mv - mean_mv) / (math.sqrt(2.0) * width_mv)))


def fit_scurve(points, channel=None, code=None):
    """Fit of one channel and code, from its (vth_mv, hits, events) points."""
    if len(points) < MIN_POINTS:
        raise ScanError(f"{len(points)} points, at least {MIN_POINTS} needed", channel, code)
    vth, hits, events = (np.array(column, dtype=float) for column in zip(*sorted(points)))
    fraction = hits / events

    if not (fraction.min() < 0.5 < fraction.max()):
        raise ScanError(f"no 50% crossing, hit fraction {fraction.min():.3f} to "
                        f"{fraction.max():.3f}", channel, code)
    half = len(vth) // 2
    if fraction[:half].mean() > fraction[-half:].mean():
        raise ScanError("hit fraction falls as vth rises; the scan's sign is swapped",
                        channel, code)

    # start at the first rising crossing, width from the 16% to 84% span
    rising = np.flatnonzero((fraction[:-1] < 0.5) & (fraction[1:] >= 0.5))
    if rising.size:
        i = rising[0]
        start_mean = vth[i] + (0.5 - fraction[i]) / (fraction[i + 1] - fraction[i]) * (vth[i + 1] - vth[i])
    else:
        start_mean = vth[np.argmin(np.abs(fraction - 0.5))]
    step = float(np.min(np.diff(vth)))
    span = vth[np.argmax(fraction >= 0.84)] - vth[np.argmax(fraction > 0.16)]
    start_width = max(span / 2.0, step)

    # Weights come from the Bayes estimate of each fraction first, then from
    # the first fit's curve, since points at 0 or all hits would otherwise
    # carry no error and pin the fit.
    error = np.sqrt((hits + 1) * (events - hits + 1) / ((events + 2) ** 2 * (events + 3)))
    guess = [start_mean, start_width]
    for _ in range(2):
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("error", OptimizeWarning)
                values, covariance = curve_fit(scurve, vth, fraction, p0=guess, sigma=error,
                                               absolute_sigma=True, maxfev=2000)
        except (RuntimeError, OptimizeWarning, ValueError) as failure:
            raise ScanError(f"S-curve fit failed: {failure}", channel, code)
        guess = values
        model = np.clip(scurve(vth, *values), 0.5 / events, 1.0 - 0.5 / events)
        error = np.sqrt(model * (1.0 - model) / events)

    mean, width = values
    errors = np.sqrt(np.diag(covariance))
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(errors))):
        raise ScanError("S-curve fit gave no finite mean, width or errors", channel, code)
    if width <= 0:
        raise ScanError(f"fitted width {width:.4g} mV is not positive; the scan's sign is "
                        "swapped", channel, code)
    if not (vth[0] <= mean <= vth[-1] and width <= vth[-1] - vth[0]):
        raise ScanError(f"fit strayed to mean {mean:.4g} mV, width {width:.4g} mV, outside "
                        f"the scanned {vth[0]:.3f} to {vth[-1]:.3f} mV", channel, code)
    return Fit(float(mean), float(width), float(errors[0]), float(errors[1]), len(vth))


def fit_scans(scans):
    return {key: fit_scurve(points, *key) for key, points in sorted(scans.items())}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def report(fits, vth_mv, choices):
    lines = [f"{'channel':>7}  {'code':>4}  {'mean_mv':>9}  {'error_mv':>8}  "
             f"{'width_mv':>8}  {'error_mv':>8}  {'points':>6}"]
    for (channel, code), fit in sorted(fits.items()):
        lines.append(f"{channel:>7}  {code:>4}  {fit.mean_mv:>9.3f}  {fit.mean_error_mv:>8.3f}  "
                     f"{fit.width_mv:>8.3f}  {fit.width_error_mv:>8.3f}  {fit.points:>6}")
    lines.append("")
    lines.append(f"vth_mv = {vth_mv:.3f}")
    lines.append("")
    lines.append(f"{'channel':>7}  {'code':>4}  {'threshold_fc':>12}")
    for channel, choice in sorted(choices.items()):
        note = "" if choice.in_range else "  target outside the trim range"
        lines.append(f"{channel:>7}  {choice.code:>4}  {choice.threshold_fc:>12.4f}{note}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m production.trimcodes",
                                     description="Trim codes from threshold scans.")
    parser.add_argument("scans", nargs="+", metavar="SCANFILE")
    parser.add_argument("--vth-mv", type=float,
                        help="common vth (default: average channel at mid-code on 1 fC)")
    parser.add_argument("--charge-fc", type=float, default=TARGET_FC,
                        help="test charge of the scans")
    parser.add_argument("--gain-mv-per-fc", type=float, default=GAIN_MV_PER_FC,
                        help="gain at post_out, scales thresholds to charge")
    args = parser.parse_args(argv)

    try:
        fits = fit_scans(read_scans(args.scans))
        vth = args.vth_mv
        if vth is None:
            vth = common_vth_mv(fits, args.charge_fc, args.gain_mv_per_fc)
        choices = choose_codes(fits, vth, args.charge_fc, args.gain_mv_per_fc)
    except (OSError, ValueError) as error:
        print(f"trimcodes: {error}", file=sys.stderr)
        return 1
    print(report(fits, vth, choices))
    return 0


if __name__ == "__main__":
    sys.exit(main())
