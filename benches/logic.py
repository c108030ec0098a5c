#!/usr/bin/env python3
# ============================================================================
# logic.py              Trim search RTL against the channel model
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from production.serial import CHANNELS, PRODUCTION, build_frame  # noqa: E402

BENCH = Path("benches/logic_tb.sv")
TOP = "logic_tb"
FIGURES = ("failures", "checks")

# The bench stops at its own cycle limit. This limit only catches a
# simulator that hangs without advancing time.
HANG_SECONDS = 1800

# a spread of codes, so that a slip of one bit or one field shows
PRODUCTION_CODES = [(13 * channel + 5) % 32 for channel in range(CHANNELS)]


def run(command, work):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{command[0]} hung for {HANG_SECONDS} s")
    sys.stderr.write(result.stderr)
    return result


def figures(lines, names):
    """{name: value} of lines 'name = N', each exactly once."""
    found = {}
    for line in lines:
        name = line.split("=")[0].strip()
        if name not in names:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise RuntimeError(f"garbled figure line '{line}'")
        if name in found:
            raise RuntimeError(f"{name} printed twice")
        found[name] = int(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} printed")
    return found


def simulate(bench, top, names, work, plusargs=()):
    root = Path.cwd()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    sources = sorted(root.glob("rtl/*.sv"))
    if not sources:
        raise RuntimeError("no RTL in rtl/*.sv")

    image = work / f"{top}.vvp"
    result = run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                  *map(str, sources), str(root / bench)], work)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed with exit code {result.returncode}")

    result = run(["vvp", "-n", str(image), *plusargs], work)
    lines = result.stdout.splitlines()
    (work / f"{top}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed with exit code {result.returncode}")
    found = figures(lines, names)
    for line in lines:
        if line.split("=")[0].strip() not in names:
            print(line, file=sys.stderr)
    return found


def work_folder():
    if not os.environ.get("SIGNOFF_DIR"):
        raise RuntimeError("SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"])


def main():
    work = work_folder()
    frame = work / "production_frame.txt"
    frame.write_text(build_frame(PRODUCTION_CODES, PRODUCTION, write=True) + "\n")
    plusargs = [f"+frame={frame}"] + (["+vcd"] if "--vcd" in sys.argv[1:] else [])

    found = simulate(BENCH, TOP, FIGURES, work, plusargs)
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    if found["checks"] == 0:
        raise RuntimeError("the bench ran no checks")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
