import math
import re
import sys

TARGET_A = 102.4e-6
MEASURED_CODE = 16
FIXED_UNITS = 55
CODES = range(32)

UNITS = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "\u00b5A": 1e-6, "\u03bcA": 1e-6, "nA": 1e-9}
CURRENT = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z\u00b5\u03bc]+)\s*")


class TrimError(ValueError):
    pass


def parse_current(text):
    """A current written with its unit, such as 98.7uA or 98.7 uA, in amperes."""
    match = CURRENT.fullmatch(text or "")
    if not match:
        raise TrimError(f"{text!r} is not a current with a unit (A, mA, uA or nA), such as 98.7uA")
    number, unit = match.groups()
    if unit not in UNITS:
        raise TrimError(f"{text!r} is not in a current unit: use A, mA, uA or nA")
    return float(number) * UNITS[unit]


def full_scale(measured_a, code):
    """Full scale predicted at a trim code from the one taken at code 16."""
    return measured_a * (FIXED_UNITS + code) / (FIXED_UNITS + MEASURED_CODE)


def trim_code(measured_a):
    """The trim code whose predicted full scale lies nearest 102.4 uA."""
    if isinstance(measured_a, bool) or not isinstance(measured_a, (int, float)):
        raise TrimError(f"the full scale must be a number of amperes, not {measured_a!r}")
    if not math.isfinite(measured_a):
        raise TrimError(f"the full scale {measured_a} is not a finite number")
    if measured_a <= 0:
        raise TrimError(f"the full scale {measured_a:g} A is not positive")

    # full scale is linear in the code, so the nearest current is at the nearest code
    ideal = TARGET_A * (FIXED_UNITS + MEASURED_CODE) / measured_a - FIXED_UNITS
    code = math.floor(ideal + 0.5)
    if code not in CODES:
        hint = "" if 1e-6 < measured_a < 1e-3 else " (the API takes amperes)"
        raise TrimError(
            f"a full scale of {measured_a * 1e6:.4g} uA at code {MEASURED_CODE} needs trim code {code}, "
            f"outside the trim range {CODES.start} to {CODES.stop - 1}{hint}")
    return code


def main(argv=None):
    words = sys.argv[1:] if argv is None else argv
    try:
        if not words:
            raise TrimError("give the full scale measured at trim code 16, such as 98.7uA")
        print(trim_code(parse_current(" ".join(words))))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
