import math
import sys
from pathlib import Path

import numpy as np

from baysteer import run_folder

SEGMENTS = [f"t{k}" for k in range(15)]
BITS = [f"b{k}" for k in range(4)]
GROUPS = ["zero", *SEGMENTS, *BITS]
DNL_LIMIT = 0.6
INL_LIMIT = 1.0


class LinearityError(ValueError):
    pass


def read_groups(path):
    """Current of each group alone, in amperes, from lines of '<name> <current>'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LinearityError(f"can't read {path}: {error.strerror}") from None

    currents = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}, line {number}"
        if len(words) != 2:
            raise LinearityError(f"{where}: expected '<group> <current in A>', got {line.strip()!r}")
        name, value = words
        if name not in GROUPS:
            raise LinearityError(f"{where}: unknown group {name!r}")
        if name in currents:
            raise LinearityError(f"{where}: group {name} is given twice")
        try:
            current = float(value)
        except ValueError:
            raise LinearityError(f"{where}: {value!r} is not a number") from None
        if not math.isfinite(current):
            raise LinearityError(f"{where}: the current of {name} is {value}")
        if current < 0:
            raise LinearityError(f"{where}: the current of {name} is negative ({value} A)")
        currents[name] = current

    if missing := [name for name in GROUPS if name not in currents]:
        raise LinearityError(f"{path}: no current for {', '.join(missing)}")
    return currents


def code_currents(currents):
    """Output current at each of the 256 codes, built from the groups' unit currents."""
    zero = currents["zero"]
    segment = np.array([currents[name] - zero for name in SEGMENTS])
    bit = np.array([currents[name] - zero for name in BITS])

    codes = np.arange(256)
    on_segments = np.arange(15)[None, :] < (codes >> 4)[:, None]
    on_bits = (codes[:, None] >> np.arange(4)[None, :]) & 1
    return zero + on_segments @ segment + on_bits @ bit


def endpoint_fit(output):
    """DNL for codes 1 to 255 and INL for codes 0 to 255, in LSB of the endpoint line."""
    lsb = (output[-1] - output[0]) / (len(output) - 1)
    if not lsb > 0:
        raise LinearityError(f"the endpoint LSB is {lsb:g} A, so the output does not rise with the code")
    dnl = np.diff(output) / lsb - 1
    inl = (output - output[0]) / lsb - np.arange(len(output))
    return dnl, inl


def figures(currents):
    dnl, inl = endpoint_fit(code_currents(currents))
    dnl_lsb = float(np.max(np.abs(dnl)))
    inl_lsb = float(np.max(np.abs(inl)))
    return {"dnl_lsb": dnl_lsb, "inl_lsb": inl_lsb, "pass": int(dnl_lsb <= DNL_LIMIT and inl_lsb <= INL_LIMIT)}


def main(argv=None):
    words = sys.argv[1:] if argv is None else argv
    try:
        place = run_folder(words, LinearityError)
        result = figures(read_groups(place / "groups.txt" if place.is_dir() else place))
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"pass = {result['pass']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
