#!/usr/bin/env python3
# ============================================================================
# trim.py               Threshold trim bench over mismatch samples
# ============================================================================
"""Trim bench.

For one corner and one mismatch sample, the channel threshold is found at
every trim code from DC runs (code 0, each bit alone and code 31, combined
by superposition), the gain from a 4 fC transient, and the code closest to
1 fC is picked by the production procedure's pick_code. The common vth of
the corner comes from the same channel with the mismatch switch off, at
mid-code.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from production.trimcodes import CODES, MID_CODE, TARGET_FC, pick_code  # noqa: E402
from simulation import code_scan, parse_figures, run, standard_cell  # noqa: E402,F401

# code 0, each bit alone, and the full code as a check of superposition
SCANNED_CODES = [0, 1, 2, 4, 8, 16, 31]


# ----------------------------------------------------------------------------
# Measurement helpers
# ----------------------------------------------------------------------------

def thresholds_fc(baselines_v, vth_v, offset_v, gain_v_per_fc):
    """Threshold in charge at each code: (baseline - vth + offset) / gain."""
    if gain_v_per_fc <= 0:
        raise ValueError(f"gain must be positive, got {gain_v_per_fc}")
    return [(base - vth_v + offset_v) / gain_v_per_fc for base in baselines_v]


def code_baselines(measured):
    """Baseline at every code from code 0 and each bit alone.

    The DAC bits are current sources into a node held by feedback, so their
    shifts add.
    """
    bits = [1 << bit for bit in range(5)]
    missing = [code for code in [0, *bits] if code not in measured]
    if missing:
        raise ValueError(f"missing baselines for codes {missing}")
    steps = [measured[weight] - measured[0] for weight in bits]
    return [measured[0] + sum(step for bit, step in enumerate(steps) if code >> bit & 1)
            for code in range(CODES)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(header, netlist, cell, root, body):
    # KLU gives the same figures and runs faster on extracted netlists
    return "\n".join([
        "whastrip trim bench run",
        f".include {header}",
        f".include {netlist}",
        f".include {cell}",
        f".include {root}/benches/channel.inc",
        ".options klu",
        "vstep ev 0 pwl(0 0 200n 0 201n {-4f*vpc})",
        body,
        ".end",
        "",
    ])


GAIN_RUN = """\
save v(xdut.post_out) vinj#branch
tran 0.5n 300n
meas tran charge   integ vinj#branch from=150n to=300n
meas tran baseline avg   v(xdut.post_out) from=150n to=200n
meas tran extreme  min   v(xdut.post_out) from=200n to=300n
let gain_v_per_fc = (baseline - extreme) / (abs(charge) * 1e15)
echo "gain_v_per_fc = $&gain_v_per_fc"
echo "mid_baseline_v = $&baseline"
"""

CODE_SCAN = code_scan("SCANNED", "xdut.post_out")

TRIP_SCAN = """\
alter vt4 dc = VDD
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let start = v(xdut.post_out) - 0.02
set start = "$&start"
alterparam vthv    = $start
alterparam vthramp = 2e4
alterparam vpc     = 0
reset
save v(hit) v(vth) v(xdut.post_out)
tran 2n 2u
meas tran t_trip    when v(hit)=HALF rise=1
set t_trip = "$&t_trip"
meas tran vth_trip  find v(vth)           at=$t_trip
meas tran post_trip find v(xdut.post_out) at=$t_trip
let trip_offset = vth_trip - post_trip
echo "trip_offset_v = $&trip_offset"
alterparam vthv    = 0.5
alterparam vthramp = 0
alterparam vpc     = 1.8e13
reset
"""


def control(*parts):
    return ".control\n" + "".join(parts) + ".endc"


def measure_sample(work, root):
    """Thresholds of this corner's sample at every code, against the
    corner's common vth, with the gain and the figures behind them."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # The hit load is a kit cell outside the bench's cell list.
    cell = work / "hit_load.spice"
    cell.write_text(standard_cell("sky130_fd_sc_hd__inv_1") + "\n")

    # Nominal channel: the mismatch switch off, same corner.
    text = header.read_text()
    nominal = work / "header_nominal.spice"
    nominal.write_text(re.sub(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\s*$",
                              ".param MC_MM_SWITCH=0", text))
    log = run(work / "nominal.sp", deck(nominal, netlist, cell, root, control(GAIN_RUN)), root)
    nominal_fig = parse_figures(log, ["gain_v_per_fc", "mid_baseline_v"])
    vth = nominal_fig["mid_baseline_v"] - TARGET_FC * nominal_fig["gain_v_per_fc"]

    # Sample: DC runs at code 0, each bit and code 31, comparator trip, gain.
    body = control(CODE_SCAN, TRIP_SCAN, GAIN_RUN)
    body = body.replace("HALF", f"{supply / 2}").replace("VDD", f"{supply}")
    body = body.replace("SCANNED", " ".join(str(code) for code in SCANNED_CODES))
    log = run(work / "sample.sp", deck(header, netlist, cell, root, body), root)
    names = [f"baseline_{code}" for code in SCANNED_CODES] + \
            ["trip_offset_v", "gain_v_per_fc", "mid_baseline_v"]
    fig = parse_figures(log, names)
    baselines = code_baselines({code: fig[f"baseline_{code}"] for code in SCANNED_CODES})
    offset = fig["trip_offset_v"]
    return {
        "vth_v": vth,
        "gain_v_per_fc": fig["gain_v_per_fc"],
        "offset_v": offset,
        "baselines_v": baselines,
        "superposition_mv": (baselines[CODES - 1] - fig[f"baseline_{CODES - 1}"]) * 1e3,
        "thresholds_fc": thresholds_fc(baselines, vth, offset, fig["gain_v_per_fc"]),
    }


def main():
    sample = measure_sample(Path(os.environ["SIGNOFF_DIR"]), Path.cwd())
    baselines = sample["baselines_v"]
    thresholds = sample["thresholds_fc"]
    code = pick_code(thresholds)

    lsb_mv = (baselines[0] - baselines[CODES - 1]) / (CODES - 1) * 1e3
    print(f"vth_v = {sample['vth_v']:.6f}")
    print(f"gain_mv_per_fc = {sample['gain_v_per_fc'] * 1e3:.4f}")
    print(f"offset_mv = {sample['offset_v'] * 1e3:.4f}")
    print(f"lsb_mv = {lsb_mv:.4f}")
    print(f"superposition_error_mv = {sample['superposition_mv']:.4f}")
    print(f"code = {code}")
    print(f"code0_fc = {thresholds[0] - TARGET_FC:.6f}")
    print(f"code31_fc = {thresholds[CODES - 1] - TARGET_FC:.6f}")
    print(f"untrimmed_fc = {thresholds[MID_CODE] - TARGET_FC:.6f}")
    print(f"trimmed_fc = {thresholds[code] - TARGET_FC:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
