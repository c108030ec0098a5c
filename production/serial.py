# ============================================================================
# serial.py             Serial frames of the array's trim logic
# ============================================================================
"""Serial frames of the trim logic.

A frame is written as a string of '0' and '1', in the order the bits are
shifted in on sdi and out on sdo, so its first character is the write bit.
The fields follow from the top of the shift register:

    write     1   settings and codes are written when 1
    n_log2    3   strobes a bit, N = 2 ** n_log2
    settle   16   clock cycles from a code step to the latch clear
    spacing  16   clock cycles from one strobe to the next
    window    8   clock cycles from a strobe's rise to the latch read
    codes   160   channel 31 bit 4 first, channel 0 bit 0 last

A frame read back on sdo has the same layout with the write bit at 0.

    python3 -m production.serial build --codes CODE,CODE,...  > FRAMEFILE
    python3 -m production.serial build --scans SCANFILE...     > FRAMEFILE
    python3 -m production.serial parse FRAMEFILE
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from production.trimcodes import CODES, choose_codes, common_vth_mv, fit_scans, read_scans

CHANNELS = 32
CODE_BITS = 5
SETTING_BITS = {"n_log2": 3, "settle": 16, "spacing": 16, "window": 8}
FRAME_BITS = 1 + sum(SETTING_BITS.values()) + CHANNELS * CODE_BITS
MAX_STROBES = 1 << ((1 << SETTING_BITS["n_log2"]) - 1)


class FrameError(ValueError):
    """A frame, code or setting that the serial register cannot hold."""


@dataclass(frozen=True)
class Settings:
    strobes: int = 64
    settle: int = 120
    spacing: int = 40
    window: int = 8

    def fields(self):
        """{field: value} in frame order, after checking that each fits."""
        strobes = self.strobes
        if isinstance(strobes, bool) or not isinstance(strobes, int) \
                or not 1 <= strobes <= MAX_STROBES or strobes & (strobes - 1):
            raise FrameError(f"strobes {strobes!r} is not a power of two from 1 to {MAX_STROBES}")
        values = {"n_log2": strobes.bit_length() - 1, "settle": self.settle,
                  "spacing": self.spacing, "window": self.window}
        for name, value in values.items():
            limit = (1 << SETTING_BITS[name]) - 1
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= limit:
                raise FrameError(f"{name} {value!r} does not fit its {SETTING_BITS[name]}-bit "
                                 f"field (0 to {limit})")
        return values


PRODUCTION = Settings()


@dataclass(frozen=True)
class Frame:
    write: bool
    settings: Settings
    codes: tuple


# ----------------------------------------------------------------------------
# Frames
# ----------------------------------------------------------------------------

def check_codes(codes):
    codes = list(codes)
    if len(codes) != CHANNELS:
        raise FrameError(f"{len(codes)} codes, expected {CHANNELS}")
    for channel, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise FrameError(f"channel {channel}: code {code!r} outside 0 to {CODES - 1}")
    return codes


def build_frame(codes, settings=PRODUCTION, write=True):
    """Bit string of a frame, first bit shifted in first."""
    codes = check_codes(codes)
    values = settings.fields()
    bits = ["1" if write else "0"]
    for name, width in SETTING_BITS.items():
        bits.append(format(values[name], f"0{width}b"))
    for code in reversed(codes):
        bits.append(format(code, f"0{CODE_BITS}b"))
    return "".join(bits)


def parse_frame(bits):
    """Frame from a bit string, as read on sdo or written by build_frame."""
    text = bits.strip()
    if len(text) != FRAME_BITS:
        raise FrameError(f"{len(text)} bits, expected {FRAME_BITS}")
    wrong = sorted(set(text) - {"0", "1"})
    if wrong:
        raise FrameError(f"non-binary characters {''.join(wrong)!r} in the frame")

    position = 1
    values = {}
    for name, width in SETTING_BITS.items():
        values[name] = int(text[position:position + width], 2)
        position += width
    settings = Settings(1 << values["n_log2"], values["settle"], values["spacing"],
                        values["window"])
    codes = [int(text[position + CODE_BITS * index:position + CODE_BITS * (index + 1)], 2)
             for index in range(CHANNELS)]
    return Frame(text[0] == "1", settings, tuple(reversed(codes)))


def codes_from_choices(choices):
    """Codes of every channel from trimcodes.choose_codes."""
    missing = [channel for channel in range(CHANNELS) if channel not in choices]
    if missing:
        raise FrameError(f"no code chosen for channels {missing}")
    extra = sorted(channel for channel in choices if channel not in range(CHANNELS))
    if extra:
        raise FrameError(f"channels {extra} outside 0 to {CHANNELS - 1}")
    return check_codes(choices[channel].code for channel in range(CHANNELS))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def whole_list(text):
    try:
        return [int(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of whole numbers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m production.serial",
                                     description="Serial frames of the array's trim logic.")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="print a frame")
    source = build.add_mutually_exclusive_group(required=True)
    source.add_argument("--codes", type=whole_list, help="32 codes, channel 0 first")
    source.add_argument("--scans", nargs="+", metavar="SCANFILE",
                        help="threshold scans of every channel, codes by the trim procedure")
    build.add_argument("--vth-mv", type=float,
                       help="common vth of the scans (default: average channel at mid-code)")
    build.add_argument("--strobes", type=int, default=PRODUCTION.strobes)
    build.add_argument("--settle", type=int, default=PRODUCTION.settle)
    build.add_argument("--spacing", type=int, default=PRODUCTION.spacing)
    build.add_argument("--window", type=int, default=PRODUCTION.window)
    build.add_argument("--read", action="store_true", help="write bit 0, a read-only frame")

    parse = commands.add_parser("parse", help="decode a frame")
    parse.add_argument("frame", help="file holding the frame's bits")

    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            codes = args.codes
            if codes is None:
                fits = fit_scans(read_scans(args.scans))
                vth = args.vth_mv if args.vth_mv is not None else common_vth_mv(fits)
                codes = codes_from_choices(choose_codes(fits, vth))
            settings = Settings(args.strobes, args.settle, args.spacing, args.window)
            print(build_frame(codes, settings, write=not args.read))
        else:
            frame = parse_frame(Path(args.frame).read_text())
            print(f"write = {int(frame.write)}")
            for name, value in vars(frame.settings).items():
                print(f"{name} = {value}")
            for channel, code in enumerate(frame.codes):
                print(f"code_{channel} = {code}")
    except (OSError, ValueError) as error:
        print(f"serial: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
