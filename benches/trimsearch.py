#!/usr/bin/env python3
# ============================================================================
# trimsearch.py         On-chip trim search over mismatch samples
# ============================================================================
"""Trim search bench.

For one corner and one mismatch sample, the thresholds at every code come
from the trim bench's DC runs, the channel noise from the noise bench run
on the same sample, and the pulse shape and code-step time constant from
the model fitted to the same sample. The model then runs the on-chip
search with the production settings and noise seeded from the sample.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import channel  # noqa: E402
import search  # noqa: E402
from model import signal_path  # noqa: E402
from production.serial import PRODUCTION  # noqa: E402
from production.trimcodes import MID_CODE, TARGET_FC, pick_code  # noqa: E402
from simulation import parse_figures, run  # noqa: E402
from trim import measure_sample  # noqa: E402


CLOCK_HZ = 40e6


def production_settings():
    cycle = 1 / CLOCK_HZ
    return search.Settings(strobes=PRODUCTION.strobes,
                           settle=PRODUCTION.settle * cycle,
                           spacing=PRODUCTION.spacing * cycle,
                           window=PRODUCTION.window * cycle)


def sample_noise_e(work, root):
    """ENC of this sample from the channel noise bench, at mid-code."""
    body = (root / "benches/noise.sp").read_text().split("\n", 1)[1]
    text = "\n".join(["whastrip trim search noise run",
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {work / 'hit_load.spice'}",
                      body])
    log = run(work / "noise.sp", text, root)
    return parse_figures(log, ["enc_e"])["enc_e"]


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ["SIGNOFF_SEED"])

    sample = measure_sample(work, root)
    thresholds = np.array(sample["thresholds_fc"])
    enc = sample_noise_e(work, root)
    includes = [Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                work / "hit_load.spice"]
    preamp, postamp, _ = signal_path(work, includes)

    settings = production_settings()
    model = search.Channel(thresholds, channel.electrons_to_fc(enc), postamp.tau_hp,
                           search.pulse_shape(preamp.transimpedance() * postamp.transfer()))
    code, counts = search.search(model, settings, np.random.default_rng(seed))
    ideal = search.ideal_code(thresholds)

    print(f"noise_fc = {model.noise_fc:.5f}")
    print(f"tau_us = {postamp.tau_hp * 1e6:.4f}")
    print(f"search_us = {settings.duration * 1e6:.1f}")
    for bit, count in zip(reversed(range(search.BITS)), counts):
        print(f"hits_bit{bit} = {count}")
    print(f"ideal_code = {ideal}")
    print(f"offchip_code = {pick_code(list(thresholds))}")
    print(f"code = {code}")
    print(f"untrimmed_fc = {thresholds[MID_CODE] - TARGET_FC:.6f}")
    print(f"trimmed_fc = {thresholds[code] - TARGET_FC:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"trim search bench failed: {error}", file=sys.stderr)
        sys.exit(1)
