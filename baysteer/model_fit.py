import math
import re
from pathlib import Path

import numpy as np

SEGMENTS = 15
BITS = 4
TRIM_BITS = 5
TRIM_SEGMENTS = 7
TRIM_CODES = 32
BAND = 0.01


class ModelFitError(ValueError):
    pass


def _finite(values, what):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise ModelFitError(f"{what} holds a value that is not a number: {values}")
    return values


def share_curve(gains, shares, nominal):
    """Unit share as unit * (1 + slope*x + curvature*x^2), x = gain/gain_nominal - 1, through three points.

    gains and shares are the trim gain and the unit share at three trim codes, and nominal is the index
    of the point that sets gain_nominal and unit."""
    gains = _finite(gains, "the trim gains")
    shares = _finite(shares, "the unit shares")
    if len(gains) != 3 or len(shares) != 3 or nominal not in range(3):
        raise ModelFitError("the unit share needs exactly three gains and three shares")
    if min(gains) <= 0 or min(shares) <= 0:
        raise ModelFitError(f"a trim gain or unit share is not positive: {gains}, {shares}")
    if len(set(gains)) != 3:
        raise ModelFitError(f"the three trim gains are not distinct: {gains}")

    gain_nominal, unit = gains[nominal], shares[nominal]
    (x1, r1), (x2, r2) = [(gain / gain_nominal - 1, share / unit - 1)
                          for index, (gain, share) in enumerate(zip(gains, shares)) if index != nominal]
    determinant = x1 * x2 * (x2 - x1)
    slope = (r1 * x2 * x2 - r2 * x1 * x1) / determinant
    curvature = (r2 * x1 - r1 * x2) / determinant
    return {"unit": unit, "unit_slope": slope, "unit_curvature": curvature, "gain_nominal": gain_nominal}


def share(parameters, gain):
    """Unit share at a trim gain, as the model computes it."""
    offset = gain / parameters["gain_nominal"] - 1
    return parameters["unit"] * (1 + parameters["unit_slope"] * offset + parameters["unit_curvature"] * offset ** 2)


def relative_conductance(current, voltage, other_current, other_voltage):
    """Slope of the output current as a share of its value at voltage, in 1/V."""
    current, voltage, other_current, other_voltage = _finite(
        [current, voltage, other_current, other_voltage], "the output conductance's inputs")
    if not current > 0 or not other_current > 0:
        raise ModelFitError(f"an output current is not positive: {current}, {other_current}")
    if voltage == other_voltage:
        raise ModelFitError(f"the output conductance needs two voltages, got {voltage} twice")
    return (other_current / current - 1) / (other_voltage - voltage)


def code_lines(code):
    """Levels of the decoder lines at a code: segment k is on below code // 16, bit k follows the code."""
    if not 0 <= code <= 255 or int(code) != code:
        raise ModelFitError(f"{code} is not an 8-bit code")
    lines = {f"t{k}": int(k < code // 16) for k in range(SEGMENTS)}
    lines |= {f"b{k}": (code >> k) & 1 for k in range(BITS)}
    return lines


def trim_bits(trim):
    if not 0 <= trim <= 31 or int(trim) != trim:
        raise ModelFitError(f"{trim} is not a 5-bit trim code")
    return {bit: (trim >> bit) & 1 for bit in range(TRIM_BITS)}


def trim_lines(trim):
    """Levels of the trim mirror's switched groups: TRIM1 and TRIM0 as bits, segment k on while TRIM[4:2] exceeds k."""
    bits = trim_bits(trim)
    lines = {"bit0": bits[0], "bit1": bits[1]}
    lines |= {f"segment{k}": int(k < trim // 4) for k in range(TRIM_SEGMENTS)}
    return lines


def trim_gains(gains):
    """Trim gain parameters from I_T / I_REF at the 32 trim codes, in code order.

    The fit is exact at codes 0, 1, 2 and every multiple of 4, which are the only codes it reads."""
    try:
        gains = _finite(gains, "the trim gains")
    except (TypeError, ValueError) as error:
        raise ModelFitError(f"the trim gains are not numbers: {error}") from None
    if len(gains) != TRIM_CODES:
        raise ModelFitError(f"the trim gain fit needs {TRIM_CODES} codes, got {len(gains)}")
    if not gains[0] > 0:
        raise ModelFitError(f"the trim gain at code 0 is not positive: {gains[0]}")

    parameters = {"gain_fixed": gains[0], "gain_bit0": gains[1] - gains[0], "gain_bit1": gains[2] - gains[0]}
    for k in range(TRIM_SEGMENTS):
        parameters[f"gain_segment{k}"] = gains[4 * (k + 1)] - gains[4 * k]
    if falling := [name for name, value in parameters.items() if not value > 0]:
        raise ModelFitError(f"the trim gain does not rise with {', '.join(falling)}: {gains}")
    return parameters


def trim_gain(parameters, trim):
    """Trim gain at a trim code, as the model decodes it."""
    return parameters["gain_fixed"] + sum(parameters[f"gain_{name}"] * level
                                          for name, level in trim_lines(trim).items())


def macro_control(cases, transient=""):
    """Control block that runs one operating point of the macro deck for each case, in order.

    cases are (label, trim, code, iout, electrode), with electrode 1 for RANGE high. The deck itself
    must be written for the first case in the LED range, whose supply level the later cases reuse for
    their logic sources. transient, a block of control lines, runs right after the first case."""
    if not cases:
        raise ModelFitError("no case to run")
    if cases[0][4]:
        raise ModelFitError(f"the first case {cases[0][0]} must be in the LED range, as the deck is written")
    read = ["let current = -i(vout)", 'echo "iout_{label} = $&current"']
    lines = ["op", "let supply = v(vdd)", 'set supply = "$&supply"']
    lines += [line.format(label=cases[0][0]) for line in read]
    if transient:
        lines += ["", transient.rstrip("\n")]
    for label, trim, code, iout, electrode in cases[1:]:
        lines.append("")
        for bit, high in trim_bits(trim).items():
            lines.append(f"alter vtrim{bit} dc = {'$supply' if high else 0}")
        # the decoder lines sit inside the code_drive instance xcode
        for name, high in code_lines(code).items():
            lines.append(f"alter v.xcode.v{name} dc = {'$supply' if high else 0}")
        lines += [f"alter vrange dc = {'$supply' if electrode else 0}", f"alter vout dc = {iout}", "op"]
        lines += [line.format(label=label) for line in read]
    return "\n".join(lines) + "\n"


def read_currents(text, labels, prefix="iout"):
    """The 'prefix_label = value' lines of a run's output, one for every label, each a finite number."""
    found = {}
    for label, value in re.findall(rf"^{prefix}_(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            found[label] = float(value)
        except ValueError:
            raise ModelFitError(f"{prefix}_{label} reads {value}, not a number") from None
    if missing := [label for label in labels if label not in found]:
        raise ModelFitError(f"the run printed no {', '.join(f'{prefix}_{label}' for label in missing)}")
    return {label: _finite([found[label]], f"{prefix}_{label}")[0] for label in labels}


def case_errors(model, transistors):
    """Model current against the transistors' for every case, in percent."""
    if set(model) != set(transistors) or not model:
        raise ModelFitError(f"the model and transistor cases differ: {sorted(model)} against {sorted(transistors)}")
    errors = {}
    for label, reference in transistors.items():
        if not reference > 0:
            raise ModelFitError(f"the transistors sink {reference} A in case {label}")
        errors[label] = (model[label] / reference - 1) * 100
    return errors


def worst(errors):
    """The case with the largest |error|, and that error with its sign."""
    if not errors:
        raise ModelFitError("no case to compare")
    values = dict(zip(errors, _finite(errors.values(), "the case errors")))
    label = max(values, key=lambda name: abs(values[name]))
    return label, values[label]


def range_ratio(led, electrode):
    """Sum of the group currents with RANGE high over their sum with RANGE low, from the same groups."""
    if not led or set(led) != set(electrode):
        raise ModelFitError(f"the two ranges hold different groups: {sorted(led)} against {sorted(electrode)}")
    names = sorted(led)
    low = _finite([led[name] for name in names], "the LED range's group currents")
    high = _finite([electrode[name] for name in names], "the electrode range's group currents")
    if min(low) <= 0 or min(high) <= 0:
        raise ModelFitError(f"a group current is not positive: {dict(zip(names, low))}, {dict(zip(names, high))}")
    return sum(high) / sum(low)


def read_mode_waveform(path):
    """Time, EN voltage and IOUT current from wrdata with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelFitError(f"can't read {path}: {error.strerror}") from None
    if not lines or lines[0] != ["time", "v(en)", "current"]:
        raise ModelFitError(f"{path} does not start with the names time, v(en) and current")
    try:
        rows = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise ModelFitError(f"{path} holds a row that is not numbers") from None
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] != 3:
        raise ModelFitError(f"{path} does not hold rows of time, v(en) and current")
    if not np.all(np.isfinite(rows)):
        raise ModelFitError(f"{path} holds a value that is not finite")
    time, enable, current = rows.T
    if np.any(np.diff(time) <= 0):
        raise ModelFitError(f"{path}: the time does not rise from one sample to the next")
    return time, enable, current


def _crossing(time, values, index, level):
    """Time at which values pass level between samples index and index + 1."""
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def enable_edges(time, enable, supply):
    """Times at which EN falls and then rises through half the supply, each exactly once."""
    high = enable > supply / 2
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) != 2 or not high[0] or high[changes[0] + 1] or not high[-1]:
        raise ModelFitError(f"EN does not fall once and rise once through {supply / 2:g} V in the run")
    fall, rise = (_crossing(time, enable, index, supply / 2) for index in changes)
    return fall, rise


def operating_current(time, current, leaves):
    """IOUT before EN leaves its high level, which must be steady within BAND."""
    before = time < leaves
    if np.count_nonzero(before) < 2:
        raise ModelFitError("the run holds no samples before EN falls")
    level = float(current[0])
    if not level > 0:
        raise ModelFitError(f"IOUT sinks {level:g} A before EN falls")
    if np.any(np.abs(current[before] / level - 1) > BAND):
        raise ModelFitError("IOUT is not steady within 1 % before EN falls")
    return level


def off_time(time, current, fall, rise, full_scale):
    """From EN falling until IOUT stays below BAND of full scale, up to EN rising."""
    if not full_scale > 0 or not time[0] < fall < rise <= time[-1]:
        raise ModelFitError(f"no power-down to time: full scale {full_scale:g} A, EN falls at {fall:g} s, "
                            f"rises at {rise:g} s, run of {time[0]:g} to {time[-1]:g} s")
    level = BAND * full_scale
    if np.interp(fall, time, current) <= level:
        raise ModelFitError("IOUT is already below 1 % of full scale when EN falls")

    # from the last sample before the edge to the last one before EN rises
    window = np.arange(np.searchsorted(time, fall) - 1, np.searchsorted(time, rise))
    if current[window[-1]] > level:
        raise ModelFitError(f"IOUT never stays below 1 % of full scale ({level:g} A) before EN rises")
    above = window[current[window] > level]
    if above.size == 0:
        raise ModelFitError("IOUT is below 1 % of full scale at the sample before EN falls")
    return _crossing(time, current, above[-1], level) - fall


def wake_time(time, current, rise, final):
    """From EN rising until IOUT stays within BAND of final to the end of the run."""
    if not final > 0 or not time[0] < rise < time[-1]:
        raise ModelFitError(f"no wake to time: final {final:g} A, EN rises at {rise:g} s, run ends at {time[-1]:g} s")
    if abs(np.interp(rise, time, current) - final) <= BAND * final:
        raise ModelFitError("IOUT is already within 1 % of its final value when EN rises")

    window = np.arange(np.searchsorted(time, rise) - 1, len(time))
    outside = window[np.abs(current[window] - final) > BAND * final]
    if outside.size == 0:
        raise ModelFitError("IOUT is within 1 % of its final value at the sample before EN rises")
    last = outside[-1]
    if last == len(time) - 1:
        raise ModelFitError("IOUT does not settle within 1 % of its final value by the end of the run")
    edge = final + math.copysign(BAND * final, current[last] - final)
    return _crossing(time, current, last, edge) - rise


def mode_times(path, supply):
    """Wake and off times of a run of the macro at code 255 in which EN falls and rises once."""
    time, enable, current = read_mode_waveform(path)
    fall, rise = enable_edges(time, enable, supply)

    # the switch drive kicks IOUT while EN is still above half the supply, so the operating current is
    # judged up to where EN leaves 95 % of the supply
    below = np.flatnonzero(enable < 0.95 * supply)
    leaves = min(fall, float(time[below[0]])) if below.size else fall
    operating = operating_current(time, current, leaves)
    off = off_time(time, current, fall, rise, operating * 256 / 255)
    return {"wake": wake_time(time, current, rise, operating), "off": off,
            "operating": operating, "fall": fall, "rise": rise}
