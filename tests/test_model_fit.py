import math
import subprocess

import numpy as np
import pytest

from baysteer.model_fit import (ModelFitError, case_errors, code_lines, macro_control, mode_times, range_ratio,
                                read_currents, relative_conductance, share, share_curve, trim_bits, trim_gain,
                                trim_gains, trim_lines, worst)
from conftest import ROOT

CURVE = {"unit": 0.0625, "unit_slope": -0.05, "unit_curvature": 0.06, "gain_nominal": 0.8}
GAINS = [0.62, 0.8, 0.97]


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 0, 2]])
def test_share_curve_recovers_a_known_quadratic(order):
    gains = [GAINS[index] for index in order]
    shares = [share(CURVE, gain) for gain in gains]
    fitted = share_curve(gains, shares, order.index(1))
    for key, value in CURVE.items():
        assert fitted[key] == pytest.approx(value, rel=1e-9, abs=1e-12), key


def test_share_curve_passes_its_points():
    shares = [0.0659, 0.065015, 0.06452]
    fitted = share_curve(GAINS, shares, 1)
    assert [share(fitted, gain) for gain in GAINS] == pytest.approx(shares, rel=1e-12)
    # a share falling with gain gives a negative slope
    assert fitted["unit_slope"] < 0


def test_flat_share_has_no_slope():
    fitted = share_curve(GAINS, [0.0625] * 3, 1)
    assert fitted["unit_slope"] == pytest.approx(0, abs=1e-12)
    assert fitted["unit_curvature"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("gains, shares, nominal", [
    ([0.62, 0.8, 0.8], [0.066, 0.065, 0.064], 1),
    ([0.62, 0.8], [0.066, 0.065], 1),
    ([0.62, math.nan, 0.97], [0.066, 0.065, 0.064], 1),
    ([0.62, 0.8, 0.97], [0.066, -0.065, 0.064], 1),
    ([0.62, 0.8, 0.97], [0.066, 0.065, 0.064], 3),
])
def test_share_curve_refuses_bad_points(gains, shares, nominal):
    with pytest.raises(ModelFitError):
        share_curve(gains, shares, nominal)


def test_conductance_is_relative_to_the_reference_voltage():
    assert relative_conductance(100e-6, 0.6, 100.4e-6, 1.0) == pytest.approx(0.01)
    assert relative_conductance(100.4e-6, 1.0, 100e-6, 0.6) == pytest.approx(0.4 / 100.4 / 0.4)
    # a current that falls as the voltage rises gives a negative slope
    assert relative_conductance(100e-6, 0.6, 99.6e-6, 1.0) == pytest.approx(-0.01)


@pytest.mark.parametrize("arguments", [(0, 0.6, 1e-4, 1.0), (1e-4, 0.6, 1e-4, 0.6), (1e-4, 0.6, math.inf, 1.0)])
def test_conductance_refuses_bad_inputs(arguments):
    with pytest.raises(ModelFitError):
        relative_conductance(*arguments)


def test_code_lines():
    assert code_lines(64) == {**{f"t{k}": int(k < 4) for k in range(15)}, "b0": 0, "b1": 0, "b2": 0, "b3": 0}
    assert code_lines(7) == {**{f"t{k}": 0 for k in range(15)}, "b0": 1, "b1": 1, "b2": 1, "b3": 0}
    assert code_lines(24)["t0"] == 1 and code_lines(24)["t1"] == 0 and code_lines(24)["b3"] == 1
    assert set(code_lines(255).values()) == {1}
    assert set(code_lines(0).values()) == {0}


@pytest.mark.parametrize("code", [256, -1, 3.5])
def test_code_lines_refuse_other_codes(code):
    with pytest.raises(ModelFitError):
        code_lines(code)


def test_trim_bits():
    assert trim_bits(26) == {0: 0, 1: 1, 2: 0, 3: 1, 4: 1}
    with pytest.raises(ModelFitError):
        trim_bits(32)


def test_trim_lines():
    assert trim_lines(0) == {"bit0": 0, "bit1": 0, **{f"segment{k}": 0 for k in range(7)}}
    assert trim_lines(13) == {"bit0": 1, "bit1": 0, **{f"segment{k}": int(k < 3) for k in range(7)}}
    assert trim_lines(16) == {"bit0": 0, "bit1": 0, **{f"segment{k}": int(k < 4) for k in range(7)}}
    assert set(trim_lines(31).values()) == {1}
    with pytest.raises(ModelFitError):
        trim_lines(32)


# a unit of 0.0113 with distinct segments, so that a segment taken from the wrong codes shows
KNOWN = {"gain_fixed": 0.62, "gain_bit0": 0.0113, "gain_bit1": 0.0227,
         **{f"gain_segment{k}": 0.045 + 0.001 * k for k in range(7)}}


def test_trim_gain_at_known_codes():
    assert trim_gain(KNOWN, 0) == pytest.approx(0.62)
    assert trim_gain(KNOWN, 3) == pytest.approx(0.654)
    assert trim_gain(KNOWN, 4) == pytest.approx(0.665)
    assert trim_gain(KNOWN, 13) == pytest.approx(0.62 + 0.045 + 0.046 + 0.047 + 0.0113)
    assert trim_gain(KNOWN, 31) == pytest.approx(0.99)


def test_trim_gains_recover_the_parameters():
    fitted = trim_gains([trim_gain(KNOWN, code) for code in range(32)])
    assert fitted == pytest.approx(KNOWN, rel=1e-12)


def test_trim_gains_of_a_linear_law():
    # 55 fixed units and one unit a code: each segment is four units and TRIM1 two
    fitted = trim_gains([(55 + code) / 71 for code in range(32)])
    assert fitted["gain_fixed"] == pytest.approx(55 / 71)
    assert fitted["gain_bit0"] == pytest.approx(1 / 71)
    assert fitted["gain_bit1"] == pytest.approx(2 / 71)
    for k in range(7):
        assert fitted[f"gain_segment{k}"] == pytest.approx(4 / 71), k


def test_trim_gains_read_only_their_codes():
    gains = [(55 + code) / 71 for code in range(32)]
    gains[15] *= 1.01
    fitted = trim_gains(gains)
    assert trim_gain(fitted, 15) == pytest.approx(70 / 71)
    assert trim_gain(fitted, 16) == pytest.approx(gains[16])


@pytest.mark.parametrize("gains", [
    [(55 + code) / 71 for code in range(31)],
    [(55 + code) / 71 for code in range(33)],
    [(55 + code) / 71 if code != 8 else math.nan for code in range(32)],
    [(55 + code) / 71 if code != 2 else "0.8" + "x" for code in range(32)],
    [(86 - code) / 71 for code in range(32)],
    [(55 + code) / 71 if code != 0 else 0.0 for code in range(32)],
    [(55 + code) / 71 if code != 12 else 0.0 for code in range(32)],
])
def test_trim_gains_refuse_bad_runs(gains):
    with pytest.raises(ModelFitError):
        trim_gains(gains)


MACRO = """control check
.param vdd=1.2 trim=16 code=255
.include {root}/benches/code_drive.inc
vdd vdd 0 {{vdd}}
vtrim4 trim4 0 {{vdd}}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrange range 0 0
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask=32767 bmask=15
* code times 1 uA, scaled by 1 + trim/32 and by the IOUT voltage
bcode iout 0 i = 1e-6*v(iout)*(16*(v(t0)+v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)+v(t11)+v(t12)+v(t13)+v(t14))
+ + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0))/v(vdd)
+ * (1 + (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(vdd)/32) * (1 - 0.875*v(range)/v(vdd))
vout iout 0 0.6
.control
{control}
.endc
.end
"""


def test_control_steps_through_every_case(tmp_path):
    cases = [("fit", 16, 255, 0.6, 0), ("low", 16, 255, 0.3, 0), ("electrode", 16, 255, 0.6, 1),
             ("half", 16, 128, 0.6, 0), ("small", 7, 64, 0.6, 1), ("odd", 26, 5, 1.0, 0)]
    deck = tmp_path / "control.sp"
    deck.write_text(MACRO.format(root=ROOT, control=macro_control(cases, 'echo "between = 1"')))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    currents = read_currents(run.stdout, [case[0] for case in cases])
    for label, trim, code, iout, electrode in cases:
        expected = code * 1e-6 * (1 + trim / 32) * iout * (0.125 if electrode else 1)
        assert currents[label] == pytest.approx(expected, rel=1e-6), label

    # the transient block runs once, after the first case
    lines = run.stdout.splitlines()
    assert lines.count("between = 1") == 1
    assert lines.index("iout_fit = " + lines[lines.index("between = 1") - 1].split(" = ")[1]) \
        < lines.index("between = 1") < [index for index, line in enumerate(lines) if line.startswith("iout_low")][0]


@pytest.mark.parametrize("cases", [[], [("electrode", 16, 255, 0.6, 1), ("fit", 16, 255, 0.6, 0)]])
def test_control_needs_a_first_case_in_the_led_range(cases):
    with pytest.raises(ModelFitError):
        macro_control(cases)


def test_read_currents():
    text = "iout_fit = 1.025e-4\nnoise\niout_trim7 = 8.9E-05\n"
    assert read_currents(text, ["fit", "trim7"]) == {"fit": 1.025e-4, "trim7": 8.9e-5}


@pytest.mark.parametrize("text", ["iout_fit = 1.025e-4\n", "iout_fit = 1.025e-4\niout_trim7 = 8.9.1\n",
                                  "iout_fit = 1.025e-4\niout_trim7 = nan\n", ""])
def test_read_currents_refuses_missing_or_garbled(text):
    with pytest.raises(ModelFitError):
        read_currents(text, ["fit", "trim7"])


def test_case_errors_in_percent_with_sign():
    errors = case_errors({"high": 101e-6, "low": 49.5e-6}, {"high": 100e-6, "low": 50e-6})
    assert errors["high"] == pytest.approx(1.0)
    assert errors["low"] == pytest.approx(-1.0)


@pytest.mark.parametrize("model, transistors", [({"a": 1e-6}, {"b": 1e-6}), ({"a": 1e-6}, {"a": 0.0}), ({}, {})])
def test_case_errors_refuse_mismatched_cases(model, transistors):
    with pytest.raises(ModelFitError):
        case_errors(model, transistors)


@pytest.mark.parametrize("errors, expected", [
    ({"trim7": 0.3, "iout300mv": -0.5}, ("iout300mv", -0.5)),
    ({"iout300mv": -0.5, "trim7": 0.3}, ("iout300mv", -0.5)),
    ({"trim7": -0.2, "trim26": 0.25}, ("trim26", 0.25)),
    ({"trim26": 0.25, "trim7": -0.2}, ("trim26", 0.25)),
])
def test_worst_takes_the_largest_magnitude(errors, expected):
    assert worst(errors) == expected


@pytest.mark.parametrize("errors", [{}, {"trim7": 0.1, "trim26": math.nan}])
def test_worst_refuses_empty_or_not_a_number(errors):
    with pytest.raises(ModelFitError):
        worst(errors)


def test_range_ratio_of_known_groups():
    led = {"t0": 16e-6, "b0": 1e-6, "dump": 1.2e-6}
    electrode = {"dump": 0.15e-6, "b0": 0.1e-6, "t0": 2e-6}
    assert range_ratio(led, electrode) == pytest.approx(2.25 / 18.2, rel=1e-12)
    # the electrode range divides, so the ranges in the wrong order give the inverse
    assert range_ratio(electrode, led) == pytest.approx(18.2 / 2.25, rel=1e-12)


@pytest.mark.parametrize("electrode", [
    {"t0": 2e-6, "b0": 0.1e-6},
    {"t0": 2e-6, "b0": 0.1e-6, "dump": 0.1e-6, "b1": 0.2e-6},
    {"t0": 2e-6, "b0": 0.0, "dump": 0.1e-6},
    {"t0": 2e-6, "b0": math.nan, "dump": 0.1e-6},
])
def test_range_ratio_refuses_other_groups_or_bad_currents(electrode):
    with pytest.raises(ModelFitError):
        range_ratio({"t0": 16e-6, "b0": 1e-6, "dump": 1e-6}, electrode)


# a power-down from 1 us to 21 us at 1.2 V with 1 ns EN edges, IOUT a first-order lag of EN
OPERATING = 102e-6
TAU_OFF = 0.13e-6
TAU_WAKE = 0.9e-6


def power_down(tau_off=TAU_OFF, tau_wake=TAU_WAKE, fall=1e-6, rise=21e-6, end=36e-6, overshoot=0.0, floor=0.0):
    """EN and IOUT of a power-down; the wake rises from zero, or with overshoot jumps above and decays."""
    time = np.unique(np.round(np.concatenate([np.linspace(0, end, 3601), np.linspace(fall, fall + 2e-6, 2001),
                                              np.linspace(rise, rise + 8e-6, 8001)]), 15))
    enable = 1.2 * np.clip(1 - (time - fall) / 1e-9, 0, 1) + 1.2 * np.clip((time - rise) / 1e-9, 0, 1)
    current = np.full_like(time, OPERATING)
    off = (time > fall) & (time <= rise)
    current[off] = OPERATING * np.exp(-(time[off] - fall) / tau_off) + floor
    on = time > rise
    decay = np.exp(-(time[on] - rise) / tau_wake)
    current[on] = OPERATING * (1 + overshoot * decay) if overshoot else OPERATING * (1 - decay)
    return time, enable, current


def write(path, time, enable, current, header="time v(en) current"):
    rows = "\n".join(f"{a:.12e} {b:.6e} {c:.9e}" for a, b, c in zip(time, enable, current))
    path.write_text(f" {header}\n{rows}\n")
    return path


def test_mode_times_of_a_known_lag(tmp_path):
    times = mode_times(write(tmp_path / "wake.txt", *power_down()), 1.2)
    assert times["off"] == pytest.approx(TAU_OFF * math.log(100 * 255 / 256), rel=0.01)
    assert times["fall"] == pytest.approx(1e-6 + 0.5e-9, rel=1e-6)
    assert times["rise"] == pytest.approx(21e-6 + 0.5e-9, rel=1e-6)
    assert times["operating"] == OPERATING


def test_wake_from_below_and_from_above(tmp_path):
    times = mode_times(write(tmp_path / "below.txt", *power_down()), 1.2)
    assert times["wake"] == pytest.approx(TAU_WAKE * math.log(100), rel=0.01)

    # an overshoot of 20 % that decays is within 1 % after ln(20) time constants
    times = mode_times(write(tmp_path / "above.txt", *power_down(overshoot=0.2)), 1.2)
    assert times["wake"] == pytest.approx(TAU_WAKE * math.log(20), rel=0.01)


def test_edges_in_the_other_order_fail(tmp_path):
    time, enable, current = power_down()
    with pytest.raises(ModelFitError, match="EN does not fall once"):
        mode_times(write(tmp_path / "swapped.txt", time, 1.2 - enable, current), 1.2)


def test_a_macro_that_ignores_en_fails(tmp_path):
    time, enable, _ = power_down()
    with pytest.raises(ModelFitError, match="never stays below"):
        mode_times(write(tmp_path / "deaf.txt", time, enable, np.full_like(time, OPERATING)), 1.2)


def test_a_current_that_stays_above_one_percent_fails(tmp_path):
    with pytest.raises(ModelFitError, match="never stays below"):
        mode_times(write(tmp_path / "leaky.txt", *power_down(floor=0.02 * OPERATING)), 1.2)


def test_a_run_that_ends_before_the_wake_settles_fails(tmp_path):
    with pytest.raises(ModelFitError, match="does not settle"):
        mode_times(write(tmp_path / "short.txt", *power_down(tau_wake=4e-6, end=29e-6)), 1.2)


def test_a_current_that_moves_before_en_falls_fails(tmp_path):
    time, enable, current = power_down()
    current[(time > 0.2e-6) & (time < 0.5e-6)] *= 1.05
    with pytest.raises(ModelFitError, match="not steady"):
        mode_times(write(tmp_path / "unsteady.txt", time, enable, current), 1.2)


def test_a_kick_while_en_falls_is_not_the_operating_current(tmp_path):
    time, enable, current = power_down()

    # samples inside the 1 ns edge, EN still above half the supply and IOUT 3 % high
    inside = np.array([1e-6 + 0.1e-9, 1e-6 + 0.2e-9, 1e-6 + 0.4e-9])
    order = np.argsort(np.concatenate([time, inside]))
    time = np.concatenate([time, inside])[order]
    enable = np.concatenate([enable, 1.2 * (1 - (inside - 1e-6) / 1e-9)])[order]
    current = np.concatenate([current, np.full(3, 1.03 * OPERATING)])[order]

    times = mode_times(write(tmp_path / "kick.txt", time, enable, current), 1.2)
    assert times["operating"] == OPERATING
    assert times["fall"] == pytest.approx(1e-6 + 0.5e-9, rel=1e-6)


@pytest.mark.parametrize("change", ["header", "garbled", "nan", "time", "columns", "missing"])
def test_a_missing_or_garbled_waveform_fails(tmp_path, change):
    time, enable, current = power_down()
    path = write(tmp_path / "wake.txt", time, enable, current)
    text = path.read_text().splitlines()
    if change == "header":
        path.write_text("\n".join(text[1:]) + "\n")
    elif change == "garbled":
        text[500] = text[500].replace("e-", "x-", 1)
        path.write_text("\n".join(text) + "\n")
    elif change == "nan":
        text[500] = " ".join(text[500].split()[:2] + ["nan"])
        path.write_text("\n".join(text) + "\n")
    elif change == "time":
        text[500], text[501] = text[501], text[500]
        path.write_text("\n".join(text) + "\n")
    elif change == "columns":
        text[500] = " ".join(text[500].split()[:2])
        path.write_text("\n".join(text) + "\n")
    else:
        path.unlink()
    with pytest.raises(ModelFitError):
        mode_times(path, 1.2)


@pytest.mark.parametrize("errors, expected", [
    ({"trim7": 0.3, "electrode_iout300mv": -0.45}, ("electrode_iout300mv", -0.45)),
    ({"electrode_iout300mv": -0.45, "trim7": 0.3}, ("electrode_iout300mv", -0.45)),
    ({"electrode_trim7": 0.2, "iout300mv": 0.15}, ("electrode_trim7", 0.2)),
    ({"iout300mv": 0.15, "electrode_trim7": 0.2}, ("electrode_trim7", 0.2)),
])
def test_worst_spans_both_ranges(errors, expected):
    assert worst(errors) == expected
