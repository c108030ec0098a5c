#!/usr/bin/env python3
# ============================================================================
# logic_reset.py        Unknown outputs of the trim logic after reset
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic import simulate, work_folder  # noqa: E402

BENCH = Path("benches/logic_reset_tb.sv")
TOP = "logic_reset_tb"
FIGURES = ("unknowns", "checks")


def main():
    work = work_folder()
    found = simulate(BENCH, TOP, FIGURES, work)
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    if found["checks"] == 0:
        raise RuntimeError("the reset test checked nothing")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
