# ============================================================================
# simulation.py         ngspice runs and figures for command benches
# ============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """Return {name: float} for each name printed as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled value for {match.group(1)}: {line.strip()}")
            if not math.isfinite(value):
                raise ValueError(f"non-finite value for {match.group(1)}: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


def standard_cell(name):
    """The kit's SPICE subcircuit of one standard cell, as text."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    match = re.search(rf"^\.subckt {name} .*?^\.ends", library.read_text(), re.M | re.S)
    if not match:
        raise ValueError(f"{name} not found in {library}")
    return match.group(0)


def run(path, text, cwd):
    """Write the deck, run ngspice in batch mode and return its log."""
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=cwd,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path.name} (exit {result.returncode})")
    return log


def code_scan(codes, node):
    """Control lines: an operating point at each trim code, echoing
    baseline_CODE from node. The supply stays the placeholder VDD."""
    bits = "\n".join(f"  let b{bit} = floor($code / {2 ** bit}) - 2 * floor($code / {2 ** (bit + 1)})"
                     for bit in range(4, -1, -1))
    alters = "\n".join(f"  alter vt{bit} dc = b{bit} * VDD" for bit in range(4, -1, -1))
    return (f"foreach code {codes}\n{bits}\n{alters}\n  op\n"
            f'  echo "baseline_$code = $&v({node})"\nend\n')
