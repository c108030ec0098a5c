# ============================================================================
# test_serial.py        Tests of the trim logic's serial frames
# ============================================================================
import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from production import serial  # noqa: E402
from production.serial import FrameError, Settings  # noqa: E402
from production.trimcodes import Choice  # noqa: E402

# channel c holds code c + 1, channel 31 holds 0
CODES = [(channel + 1) % 32 for channel in range(32)]
HEADER = "1" + "110" + "0000000001111000" + "0000000000101000" + "00001000"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_production_header_by_hand():
    frame = serial.build_frame(CODES)
    assert len(frame) == 204 == serial.FRAME_BITS
    assert frame[:44] == HEADER


def test_codes_by_hand():
    frame = serial.build_frame(CODES)
    assert frame[44:49] == "00000"     # channel 31
    assert frame[49:54] == "11111"     # channel 30
    assert frame[54:59] == "11110"     # channel 29
    assert frame[194:199] == "00010"   # channel 1
    assert frame[199:204] == "00001"   # channel 0


def test_parse_by_hand():
    codes = "00000" + "".join(format(code, "05b") for code in range(31, 0, -1))
    frame = serial.parse_frame("0" + "011" + "0000000000000101" + "0000000000001100"
                               + "00000111" + codes)
    assert frame.write is False
    assert frame.settings == Settings(strobes=8, settle=5, spacing=12, window=7)
    assert frame.codes == tuple(CODES)


def test_read_only_frame():
    assert serial.build_frame(CODES, write=False)[0] == "0"


def test_production_settings():
    assert serial.PRODUCTION == Settings(strobes=64, settle=120, spacing=40, window=8)


# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", range(20))
def test_round_trip(seed):
    rng = random.Random(seed)
    codes = [rng.randrange(32) for _ in range(32)]
    settings = Settings(strobes=1 << rng.randrange(8), settle=rng.randrange(1 << 16),
                        spacing=rng.randrange(1 << 16), window=rng.randrange(256))
    write = bool(seed & 1)
    frame = serial.parse_frame(serial.build_frame(codes, settings, write))
    assert frame == serial.Frame(write, settings, tuple(codes))


def test_field_limits_fit():
    settings = Settings(strobes=128, settle=65535, spacing=65535, window=255)
    frame = serial.parse_frame(serial.build_frame([31] * 32, settings))
    assert frame.settings == settings
    assert serial.build_frame([31] * 32, settings) == "1" * 204


def test_codes_from_choices():
    choices = {channel: Choice(code, 1.0, True) for channel, code in enumerate(CODES)}
    assert serial.codes_from_choices(choices) == CODES


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("length", [0, 203, 205])
def test_wrong_length_refused(length):
    with pytest.raises(FrameError, match="bits, expected 204"):
        serial.parse_frame("0" * length)


@pytest.mark.parametrize("character", ["2", "x", " ", "-"])
def test_non_binary_refused(character):
    frame = serial.build_frame(CODES)
    with pytest.raises(FrameError, match="non-binary"):
        serial.parse_frame(frame[:100] + character + frame[101:])


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, "7"])
def test_code_outside_range_refused(code):
    codes = list(CODES)
    codes[17] = code
    with pytest.raises(FrameError, match="channel 17: code"):
        serial.build_frame(codes)


@pytest.mark.parametrize("count", [31, 33])
def test_wrong_code_count_refused(count):
    with pytest.raises(FrameError, match=f"{count} codes"):
        serial.build_frame([0] * count)


@pytest.mark.parametrize("strobes", [0, 3, 96, 256, -64])
def test_strobes_not_a_power_of_two_refused(strobes):
    with pytest.raises(FrameError, match="strobes"):
        serial.build_frame(CODES, Settings(strobes=strobes))


@pytest.mark.parametrize("field, value", [("settle", 65536), ("settle", -1),
                                          ("spacing", 70000), ("window", 256),
                                          ("window", 8.0)])
def test_setting_outside_field_refused(field, value):
    with pytest.raises(FrameError, match=f"{field} .* does not fit"):
        serial.build_frame(CODES, Settings(**{field: value}))


def test_missing_choice_refused():
    choices = {channel: Choice(16, 1.0, True) for channel in range(31)}
    with pytest.raises(FrameError, match=r"channels \[31\]"):
        serial.codes_from_choices(choices)


def test_extra_choice_refused():
    choices = {channel: Choice(16, 1.0, True) for channel in range(33)}
    with pytest.raises(FrameError, match="outside 0 to 31"):
        serial.codes_from_choices(choices)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_build_and_parse(tmp_path, capsys):
    assert serial.main(["build", "--codes", ",".join(map(str, CODES))]) == 0
    frame = capsys.readouterr().out.strip()
    assert frame == serial.build_frame(CODES)
    path = tmp_path / "frame.txt"
    path.write_text(frame + "\n")
    assert serial.main(["parse", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "strobes = 64" in lines and "code_0 = 1" in lines and "code_31 = 0" in lines


def test_command_codes_from_scans(tmp_path, capsys):
    # every channel scanned at codes 15 to 17, the chosen one on the common vth
    vth_mv = 861.0
    chosen = [15 + channel % 3 for channel in range(32)]
    rows = ["channel,code,vth_mv,hits,events"]
    for channel in range(32):
        for code in (15, 16, 17):
            mean = vth_mv + (code - chosen[channel]) * 1.6
            for step in range(-10, 11):
                vth = mean + 2.0 * step + 0.3
                fraction = 0.5 * (1.0 + math.erf((vth - mean) / (math.sqrt(2.0) * 6.0)))
                rows.append(f"{channel},{code},{vth:.1f},{round(200 * fraction)},200")
    path = tmp_path / "scans.csv"
    path.write_text("\n".join(rows) + "\n")
    assert serial.main(["build", "--scans", str(path), "--vth-mv", str(vth_mv)]) == 0
    frame = serial.parse_frame(capsys.readouterr().out)
    assert frame.codes == tuple(chosen)
    assert frame.settings == serial.PRODUCTION and frame.write


def test_command_refuses_bad_code(capsys):
    assert serial.main(["build", "--codes", ",".join(["40"] * 32)]) == 1
    assert "code 40 outside" in capsys.readouterr().err
