import math
import sys
from pathlib import Path

import numpy as np

from baysteer import run_folder

WINDOW_S = 50e-6
BAND = 0.01
DEAD_SHARE = 0.5
SETTINGS = ("ramp_end_s", "dc_a")


class StartupError(ValueError):
    pass


def read_waveform(path):
    """Time and IOUT current from ngspice wrdata of one vector, with or without its name row."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StartupError(f"can't read {path}: {error.strerror}") from None

    # wr_vecnames puts a row of names first
    if lines and lines[0].split() and lines[0].split()[0] == "time":
        lines = lines[1:]

    rows = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise StartupError(f"{path}: expected time and current, got {len(words)} columns; write one vector")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise StartupError(f"{path}: {line.strip()!r} is not two numbers") from None

    if len(rows) < 2:
        raise StartupError(f"{path} holds {len(rows)} samples")
    time, current = np.array(rows).T
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise StartupError(f"{path} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise StartupError(f"{path}: the time does not rise from one sample to the next")
    return time, current


def read_settings(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StartupError(f"can't read {path}: {error.strerror}") from None

    settings = {}
    for line in lines:
        words = line.replace("=", " ").split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in SETTINGS:
            raise StartupError(f"{path}: expected 'ramp_end_s <value>' or 'dc_a <value>', got {line.strip()!r}")
        name, value = words
        if name in settings:
            raise StartupError(f"{path}: {name} is given twice")
        try:
            settings[name] = float(value)
        except ValueError:
            raise StartupError(f"{path}: {value!r} is not a number") from None
        if not math.isfinite(settings[name]):
            raise StartupError(f"{path}: {name} is {value}")

    if missing := [name for name in SETTINGS if name not in settings]:
        raise StartupError(f"{path}: no {' or '.join(missing)}")
    if settings["dc_a"] <= 0:
        raise StartupError(f"{path}: dc_a must be a positive current sunk at IOUT, not {settings['dc_a']:g}")
    if settings["ramp_end_s"] < 0:
        raise StartupError(f"{path}: ramp_end_s is negative")
    return settings


def window_mean(time, current, start):
    """Time-weighted mean from start to the end of the run."""
    inside = time > start
    times = np.concatenate([[start], time[inside]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside]])
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (times[-1] - times[0]))


def settling(time, current, ramp_end, dc):
    """Settling time after the ramp in seconds, and the final current."""
    if time[-1] - ramp_end < WINDOW_S:
        raise StartupError(f"the run ends {(time[-1] - ramp_end) * 1e6:.3g} us after the ramp, "
                           f"less than the {WINDOW_S * 1e6:g} us that the final value needs")
    final = window_mean(time, current, time[-1] - WINDOW_S)
    run = float(time[-1] - time[0])

    # a reference that never started or stalled off its operating point counts as the whole run
    if final < DEAD_SHARE * dc or abs(final - dc) > BAND * dc:
        return run, final

    outside = np.flatnonzero(np.abs(current - final) > BAND * final)
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last == len(time) - 1:
        return max(0.0, float(time[-1]) - ramp_end), final

    # the crossing into the band, between the last sample outside and the next
    edge = final + math.copysign(BAND * final, current[last] - final)
    share = (edge - current[last]) / (current[last + 1] - current[last])
    crossing = float(time[last] + share * (time[last + 1] - time[last]))
    return max(0.0, crossing - ramp_end), final


def overshoot(time, current, ramp_end, final, dc):
    """Rise of the current above its final value after the ramp, in percent of the final value.

    A dead reference has no final value to compare with, so its rise is taken in percent of the DC value.
    """
    after = time >= ramp_end
    if not np.any(after):
        raise StartupError("no sample after the ramp")
    base = final if final >= DEAD_SHARE * dc else dc
    return float((np.max(current[after]) - final) / base * 100)


def main(argv=None):
    words = sys.argv[1:] if argv is None else argv
    try:
        folder = run_folder(words, StartupError)
        settings = read_settings(folder / "startup.txt")
        time, current = read_waveform(folder / "startup.dat")
        seconds, final = settling(time, current, settings["ramp_end_s"], settings["dc_a"])
        peak = overshoot(time, current, settings["ramp_end_s"], final, settings["dc_a"])
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    print(f"t_us = {seconds * 1e6:.3f}")
    print(f"peak_pct = {peak:.3f}")
    print(f"final_ua = {final * 1e6:.3f}")
    print(f"dc_ua = {settings['dc_a'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
