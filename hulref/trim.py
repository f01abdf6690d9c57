"""One-point trim of RPTAT from a VREF reading at code 16."""

import math
import sys

# Q1 base-emitter voltage at 27 C
VBE1 = 0.769

# One code moves RPTAT by this share of the centre-code RPTAT
STEP = 0.001968

TARGET = 1.200
CENTRE_CODE = 16
LOWEST_CODE = 0
HIGHEST_CODE = 31

# A reading outside this span is not a working part
READING_MIN = 0.9
READING_MAX = 1.5


def trim_code(vref16):
    """Code for a 1.2 V range reading at 27 C, 3.3 V and code 16.

    Returns (code, clamped). The same code serves the 2.4 V range, which
    doubles the same VTRIM.
    """
    try:
        reading = float(vref16)
    except (TypeError, ValueError):
        raise ValueError(f"reading {vref16!r} is not a number") from None
    if not math.isfinite(reading):
        raise ValueError(f"reading {vref16!r} is not finite")
    if not READING_MIN <= reading <= READING_MAX:
        raise ValueError(
            f"reading {reading} V is outside {READING_MIN} to {READING_MAX} V, not a working part"
        )

    volts_per_code = STEP * (reading - VBE1)
    steps = (TARGET - reading) / volts_per_code
    code = CENTRE_CODE + math.floor(steps + 0.5)

    if code < LOWEST_CODE:
        return LOWEST_CODE, True
    if code > HIGHEST_CODE:
        return HIGHEST_CODE, True
    return code, False


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m hulref.trim VREF16 (volts, 1.2 V range, code 16)", file=sys.stderr)
        return 2
    try:
        code, clamped = trim_code(argv[0])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    print(f"clamped = {int(clamped)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
