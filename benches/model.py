#!/usr/bin/env python3
# ============================================================================
# model.py              Channel model against transistor-level noise
# ============================================================================

import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import channel  # noqa: E402
import fit  # noqa: E402
import simulation  # noqa: E402
from simulation import code_scan, parse_figures, standard_cell  # noqa: E402,F401

SAMPLE_SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]
BIT_CODES    = [0, 1, 2, 4, 8, 16]
MID_CODE     = 16

# The preamp is fitted at the reference strip and its series noise at the
# two others, where the model is also checked against the transistors.
REFERENCE_STRIP = 5e-12
OTHER_STRIPS    = [2e-12, 10e-12]

# 50% point of the 1 ns calibration step, and the end of its measure window
CALIBRATION_EDGE = 0.3005e-6
CALIBRATION_END  = 0.6e-6


# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of a wrdata file as arrays; complex vectors take two columns.

    wrdata repeats the frequency before every vector, so a file of n
    complex vectors holds 3n columns, and of n real ones 2n. Lines that
    start with # are comments.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing simulation output {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not numeric: {line.strip()}")
        if len(values) != columns:
            raise ValueError(f"{path.name} line {number} has {len(values)} columns, not {columns}")
        rows.append(values)
    if len(rows) < 10:
        raise ValueError(f"{path.name} holds {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name} holds a non-finite value")
    return table


def complex_columns(table, count):
    frequency = table[:, 0]
    return frequency, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]


def peak_time(table, start, stop):
    """Time of the lowest point between start and stop, from a parabola
    through the lowest sample and its two neighbours."""
    time, voltage = table[:, 0], table[:, 1]
    inside = np.flatnonzero((time > start) & (time < stop))
    if inside.size < 3:
        raise ValueError(f"fewer than three samples between {start:g} and {stop:g} s")
    lowest = inside[np.argmin(voltage[inside])]
    if lowest in (inside[0], inside[-1]):
        raise ValueError(f"pulse peak lies at the edge of its window, {time[lowest]:g} s")
    around = slice(lowest - 1, lowest + 2)
    curvature, slope, _ = np.polyfit(time[around] - time[lowest], voltage[around], 2)
    if curvature <= 0:
        raise ValueError(f"no minimum round {time[lowest]:g} s")
    return time[lowest] - slope / (2 * curvature)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header_with(text, mismatch, seed=None):
    """The corner header with the mismatch switch, and the seed, set."""
    text, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+\s*$",
                          f".param MC_MM_SWITCH={mismatch}", text)
    if count != 1:
        raise ValueError("header sets the mismatch switch other than once")
    if seed is not None:
        text, count = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+\s*$", f".option seed={seed}", text)
        if count != 1:
            raise ValueError("header sets the seed other than once")
    return text


def deck(title, includes, body):
    return "\n".join([title, *[f".include {path}" for path in includes], body, ".end", ""])


def spice_farad(value):
    return f"{value * 1e12:g}p"


# Bias block with the top level's wire loads, fed from the bench's 10 uA.
BIAS = """\
vdd     vdd     0       {vdd}
iib     vdd     ibias   10u
xbias   ibias nb_pre pb_pre nb_post nb_comp pb_trim vref vdd 0 bias
cwnpre  nb_pre  0       20f
cwppre  pb_pre  0       20f
cwnpost nb_post 0       20f
cwncmp  nb_comp 0       20f
cwptr   pb_trim 0       20f
cwvref  vref    0       20f
"""

# Strip, pad and the injection capacitor of channel.inc, held at AC ground.
SENSOR = """\
cdet    in      0       STRIP
cwin    in      0       200f
xcinj   inj     in      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vinj    inj     0       0
iin     0       in      dc 0 ac 1
"""

POSTAMP = """\
xpost   pre_out tap post_out post_out vref nb_post vdd 0 postamp
xtrim   tap vdd 0 0 0 0 pb_trim vdd 0 trimdac
xcomp   post_out vth hit nb_comp vdd 0 comparator
xload   hit 0 0 vdd vdd hitb sky130_fd_sc_hd__inv_1
vvth    vth     0       0.5
cwpre   pre_out 0       15f
cwpost  post_out 0      15f
cwtap   tap     0       5f
cwhit   hit     0       5f
"""

# Cc into an ideal virtual ground at vref, so the postamp adds no noise.
PREAMP_NOISE = BIAS + SENSOR + """\
xpre    in pre_out pre_out nb_pre pb_pre vdd 0 preamp
cwpre   pre_out 0       15f
xcc     pre_out sum     sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
esum    sum     0       vref 0 1
.control
noise v(pre_out) iin dec 20 1k 1G
setplot noise1
wrdata SPECTRUM inoise_spectrum
.endc
"""

# The postamp loads the preamp as in the channel, so both transfers are
# taken in place.
SIGNAL = BIAS + SENSOR + POSTAMP + """\
xpre    in pre_out pre_out nb_pre pb_pre vdd 0 preamp
.control
ac dec 20 1k 1G
wrdata signal_ac.txt v(in) v(pre_out) v(post_out)
.endc
"""

POSTAMP_NOISE = BIAS + POSTAMP + """\
vpre    pre_out 0       dc 0.6 ac 1
.control
noise v(post_out) vpre dec 20 1k 1G
setplot noise1
wrdata postamp_noise.txt inoise_spectrum
.endc
"""

BASELINES = BIAS + """\
xpost   pre_out tap post_out post_out vref nb_post vdd 0 postamp
xtrim   tap trim4 trim3 trim2 trim1 trim0 pb_trim vdd 0 trimdac
vpre    pre_out 0       0.6
vt4     trim4   0       0
vt3     trim3   0       0
vt2     trim2   0       0
vt1     trim1   0       0
vt0     trim0   0       0
.control
""" + code_scan("CODES", "post_out") + """.endc
"""

# The comparator has a deck of its own, because the trim DAC's nanoamp nodes
# make every time point of the postamp slow. Its trip is found on a slow
# falling ramp, the side of a real pulse. A DC sweep is no use here: under
# signoff's ngbehavior=hsa each point is solved afresh and lands on either
# side of the hysteresis.
TRIP = BIAS + """\
xcomp   cin vth hit nb_comp vdd 0 comparator
xload   hit 0 0 vdd vdd hitb sky130_fd_sc_hd__inv_1
vcin    cin     0       pwl(0 0.90 0.5u 0.90 5.5u 0.84)
vvth    vth     0       0.87
.control
save v(hit) v(cin)
tran 2n 5.5u
meas tran trip_time when v(hit)=HALF rise=1
set trip_time = "$&trip_time"
meas tran trip_v find v(cin) at=$trip_time
let offset = 0.87 - trip_v
echo "comparator_offset_v = $&offset"
.endc
"""


# cdet is a parameter of channel.inc. It is altered ahead of the noise
# bench's own analyses, and reset brings it into the circuit.
STRIP_CHANGE = """\
.control
alterparam cdet = STRIP
reset
.endc
"""

# The calibration transient is still the current plot when the noise bench
# ends, so its pulse is written out for the peaking time.
PULSE_DUMP = """\
.control
wrdata PULSE v(xdut.post_out)
.endc
"""


def run(path, text, cwd):
    log = simulation.run(path, text, cwd)
    if re.search(r"(?im)^\s*error", log):
        raise RuntimeError(f"ngspice reported an error in {path.name}")
    return log


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def signal_path(work, includes):
    signal = SIGNAL.replace("STRIP", spice_farad(REFERENCE_STRIP))
    run(work / "signal.sp", deck("whastrip model signal path", includes, signal), work)
    frequency, (v_in, v_pre, v_post) = complex_columns(read_table(work / "signal_ac.txt", 9), 3)
    preamp, preamp_error = fit.fit_preamp(frequency, v_pre, v_in)
    postamp, postamp_error = fit.fit_postamp(frequency, v_post, v_pre)
    return preamp, postamp, max(preamp_error, postamp_error)


def noise_densities(work, includes, preamp, temperature_k):
    runs = []
    for strip in OTHER_STRIPS:
        name = f"preamp_noise_{spice_farad(strip)}"
        text = PREAMP_NOISE.replace("STRIP", spice_farad(strip)).replace("SPECTRUM", f"{name}.txt")
        run(work / f"{name}.sp", deck("whastrip model preamp noise", includes, text), work)
        table = read_table(work / f"{name}.txt", 2)
        runs.append((strip - REFERENCE_STRIP, table[:, 0], table[:, 1]))
    white, flicker, preamp_error = fit.fit_series_noise(runs, preamp, temperature_k)

    run(work / "postamp_noise.sp", deck("whastrip model postamp noise", includes, POSTAMP_NOISE), work)
    table = read_table(work / "postamp_noise.txt", 2)
    post_white, post_flicker, post_parallel, postamp_error = fit.fit_postamp_noise(table[:, 0], table[:, 1])
    return (white, flicker), (post_white, post_flicker, post_parallel), max(preamp_error, postamp_error)


def offset_samples(work, includes, header, supply):
    baselines = BASELINES.replace("CODES", " ".join(str(code) for code in BIT_CODES))
    baselines = baselines.replace("VDD", f"{supply}")
    trip = TRIP.replace("HALF", f"{supply / 2}")
    samples = []
    for seed in SAMPLE_SEEDS:
        sample_header = work / f"header_seed{seed}.spice"
        sample_header.write_text(header_with(header, 1, seed))
        sample_includes = [sample_header, *includes]
        log = run(work / f"baselines_seed{seed}.sp",
                  deck("whastrip model postamp baselines", sample_includes, baselines), work)
        figures = parse_figures(log, [f"baseline_{code}" for code in BIT_CODES])
        log = run(work / f"trip_seed{seed}.sp",
                  deck("whastrip model comparator trip", sample_includes, trip), work)
        figures.update(parse_figures(log, ["comparator_offset_v"]))
        samples.append(figures)
    return samples


def noise_bench_body(root):
    """The channel noise deck without its title line and .end."""
    lines = (root / "benches/noise.sp").read_text().rstrip().splitlines()
    if len(lines) < 3 or lines[-1].strip().lower() != ".end":
        raise ValueError("the channel noise deck does not end with .end")
    return "\n".join(lines[1:-1]) + "\n"


def transistor_noise(work, includes, root, strip):
    """ENC from the channel noise bench at one strip capacitance, same
    corner, and the peaking time of its calibration pulse."""
    name = f"channel_noise_{spice_farad(strip)}"
    body = (STRIP_CHANGE.replace("STRIP", spice_farad(strip)) + noise_bench_body(root)
            + PULSE_DUMP.replace("PULSE", str(work / f"{name}_pulse.txt")))
    log = run(work / f"{name}.sp", deck("whastrip model channel noise", includes, body), root)
    pulse = read_table(work / f"{name}_pulse.txt", 2)
    if pulse[0, 0] > 0 or pulse[-1, 0] < CALIBRATION_END:
        raise ValueError(f"{name}_pulse.txt does not hold the calibration transient")
    peaking = peak_time(pulse, CALIBRATION_EDGE, CALIBRATION_END) - CALIBRATION_EDGE
    return parse_figures(log, ["enc_e"])["enc_e"], peaking


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def model_enc(preamp, postamp, series, postamp_noise, temperature_k):
    frequency = channel.frequency_grid()
    transimpedance = preamp.transimpedance()
    transfer = transimpedance * postamp.transfer()
    current = channel.input_current_psd(
        frequency, preamp,
        channel.series_voltage_psd(frequency, *series),
        channel.parallel_current_psd(temperature_k, preamp.rf))
    current = current + channel.refer_to_input(
        frequency, channel.postamp_voltage_psd(frequency, *postamp_noise), transimpedance)
    gain_v_per_fc = channel.peak_response(transfer) * 1e-15
    return channel.enc_electrons(frequency, current, transfer), gain_v_per_fc, channel.peaking_time(transfer)


def strip_changed(preamp, strip):
    return replace(preamp, c_in=preamp.c_in + strip - REFERENCE_STRIP)


def error_pct(model, transistor):
    return 100 * abs(model - transistor) / transistor


def spreads(samples, gain_v_per_fc):
    baseline = np.array([sample["baseline_0"] for sample in samples])
    mid_code = np.array([sample[f"baseline_{MID_CODE}"] for sample in samples])
    comparator = np.array([sample["comparator_offset_v"] for sample in samples])
    untrimmed = channel.untrimmed_spread(np.std(baseline, ddof=1), np.std(comparator, ddof=1),
                                         np.std(mid_code - baseline, ddof=1), gain_v_per_fc)
    level_sets = [channel.code_levels([sample[f"baseline_{1 << bit}"] - sample["baseline_0"]
                                       for bit in range(5)]) for sample in samples]
    trimmed = channel.trimmed_spread(level_sets, gain_v_per_fc)
    lsb = np.mean([abs(levels[-1] - levels[0]) / (channel.CODES - 1) for levels in level_sets])
    return untrimmed, trimmed, lsb


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # The hit load is a kit cell outside the bench's cell list.
    cell = work / "hit_load.spice"
    cell.write_text(standard_cell("sky130_fd_sc_hd__inv_1") + "\n")
    nominal = work / "header_nominal.spice"
    nominal.write_text(header_with(header, 0))
    includes = [nominal, netlist, cell]

    preamp, postamp, transfer_error = signal_path(work, includes)
    series, postamp_noise, density_error = noise_densities(work, includes, preamp, temperature_k)
    samples = offset_samples(work, [netlist, cell], header, supply)
    strips = [REFERENCE_STRIP, *OTHER_STRIPS]
    transistor = {strip: transistor_noise(work, includes, root, strip) for strip in strips}

    enc, gain_v_per_fc, peaking = model_enc(preamp, postamp, series, postamp_noise, temperature_k)
    other_enc = {strip: model_enc(strip_changed(preamp, strip), postamp, series, postamp_noise,
                                  temperature_k)[0] for strip in OTHER_STRIPS}
    transistor_enc, transistor_peaking = transistor[REFERENCE_STRIP]
    untrimmed, trimmed, lsb = spreads(samples, gain_v_per_fc)
    width_fc = channel.electrons_to_fc(enc)

    print(f"preamp_a0 = {preamp.a0:.1f}")
    print(f"preamp_rf_kohm = {preamp.rf * 1e-3:.2f}")
    print(f"preamp_cf_ff = {preamp.cf * 1e15:.2f}")
    print(f"preamp_cin_pf = {preamp.c_in * 1e12:.3f}")
    print(f"preamp_rise_ns = {preamp.rise_time * 1e9:.2f}")
    print(f"preamp_fz_mhz = {preamp.omega_z / (2 * math.pi) * 1e-6:.2f}")
    print(f"preamp_fp_mhz = {preamp.omega_p / (2 * math.pi) * 1e-6:.2f}")
    print(f"postamp_gain = {postamp.gain:.3f}")
    print(f"postamp_tau2_ns = {postamp.tau2 * 1e9:.2f}")
    print(f"postamp_tau_hp_ns = {postamp.tau_hp * 1e9:.1f}")
    print(f"series_white_nv = {math.sqrt(series[0]) * 1e9:.3f}")
    print(f"series_flicker_nv_1hz = {math.sqrt(series[1]) * 1e9:.1f}")
    print(f"postamp_white_nv = {math.sqrt(postamp_noise[0]) * 1e9:.2f}")
    print(f"transfer_fit_error = {transfer_error:.4f}")
    print(f"density_fit_error = {density_error:.4f}")
    print(f"model_gain_mv_per_fc = {gain_v_per_fc * 1e3:.3f}")
    print(f"model_peaking_ns = {peaking * 1e9:.2f}")
    print(f"transistor_peaking_ns = {transistor_peaking * 1e9:.2f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"model_enc_e = {enc:.1f}")
    print(f"transistor_enc_e = {transistor_enc:.1f}")
    print(f"noise_error_pct = {error_pct(enc, transistor_enc):.2f}")
    for strip in OTHER_STRIPS:
        tag = f"{strip * 1e12:g}pf"
        print(f"model_enc_{tag}_e = {other_enc[strip]:.1f}")
        print(f"transistor_enc_{tag}_e = {transistor[strip][0]:.1f}")
        print(f"noise_error_{tag}_pct = {error_pct(other_enc[strip], transistor[strip][0]):.2f}")
    print(f"scurve_width_fc = {width_fc:.5f}")
    print(f"untrimmed_spread_fc = {untrimmed:.5f}")
    print(f"trimmed_spread_fc = {trimmed:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
