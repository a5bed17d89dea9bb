import re
import subprocess

import pytest

from baysteer.model_fit import mode_times
from conftest import ROOT

OSDI = ROOT / "build/model/baysteer.osdi"

DECK = """model check
vdd vdd 0 1.2
vref vref 0 0.25
vtrim4 trim4 0 {trim4}
vtrim3 trim3 0 {trim3}
vtrim2 trim2 0 {trim2}
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
vhigh high 0 1.2
vlow low 0 0
ven en_source 0 {en}
ren en_source en 1k
vrange range 0 {range}
n1 vdd 0 vref iout dump trim4 trim3 trim2 trim1 trim0 en range {lines} fit
.model fit baysteer transconductance=32e-6 gain_fixed=0.6 gain_bit0=0.01 gain_segment0=0.05 gain_segment1=0.05
+ gain_segment2=0.05 gain_segment3=0.05 unit=0.0625
+ error_b0=0.1 error_t14=-0.05 relative_conductance=0.01 vref_out=0.6 range_ratio=0.13 {curve}
vout iout 0 {iout}
vdump dump 0 1.2
.control
pre_osdi {osdi}
op
let out = -i(vout)
let dump = -i(vdump)
echo "out = $&out"
echo "dump = $&dump"
.endc
.end
"""


def run(tmp_path, lines, trim4="1.2", trim0="0", iout=0.6, curve="", trim3="0", trim2="0", trim1="0", en="1.2",
        electrode="0"):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is not built: run make all")
    deck = tmp_path / "check.sp"
    deck.write_text(DECK.format(lines=" ".join(lines), trim4=trim4, trim3=trim3, trim2=trim2, trim1=trim1, trim0=trim0,
                                iout=iout, osdi=OSDI, curve=curve, en=en, range=electrode))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    values = dict(re.findall(r"^(out|dump) = (\S+)$", result.stdout, re.MULTILINE))
    assert result.returncode == 0 and len(values) == 2, result.stdout + result.stderr
    return float(values["out"]), float(values["dump"])


# pins T14..T0, B3..B0
ALL_OFF = ["low"] * 19
UNIT = 32e-6 * 0.25 * 0.8 * 0.0625


def test_code_one_is_b0_with_its_error(tmp_path):
    out, dump = run(tmp_path, ALL_OFF[:-1] + ["high"])
    assert out == pytest.approx(1.1 * UNIT, rel=1e-6)
    # IDUMP at 1.2 V sits 0.6 V above vref_out
    assert dump == pytest.approx((255 - 0.05 * 16) * UNIT * 1.006, rel=1e-6)


def test_top_segment_and_trim_bit(tmp_path):
    out, _ = run(tmp_path, ["high"] + ALL_OFF[1:], trim0="1.2")
    assert out == pytest.approx(16 * 0.95 * UNIT * 0.81 / 0.8, rel=1e-6)


def test_output_conductance_about_vref_out(tmp_path):
    at_reference, _ = run(tmp_path, ["high"] * 19)
    low, _ = run(tmp_path, ["high"] * 19, iout=0.3)
    assert at_reference == pytest.approx((255 - 0.8 + 0.1) * UNIT, rel=1e-6)
    assert low / at_reference == pytest.approx(1 - 0.01 * 0.3, rel=1e-5)


CURVE = "unit_slope=0.4 unit_curvature=2 gain_nominal=0.8"


def test_share_follows_the_trim_gain(tmp_path):
    # echo prints six digits, so the share's effects of 0.5 % and more are compared to 2e-5
    # gain 0.8 is the nominal, so the share is unit there
    nominal, _ = run(tmp_path, ["high"] * 19, curve=CURVE)
    assert nominal == pytest.approx((255 - 0.8 + 0.1) * UNIT, rel=2e-5)

    # gain 0.6 lies 0.25 below: 1 - 0.4*0.25 + 2*0.25^2 = 1.025
    low, _ = run(tmp_path, ["high"] * 19, trim4="0", curve=CURVE)
    assert low == pytest.approx((255 - 0.8 + 0.1) * UNIT * 0.6 / 0.8 * 1.025, rel=2e-5)

    # gain 0.81 lies 0.0125 above: 1 + 0.4*0.0125 + 2*0.0125^2
    high, _ = run(tmp_path, ["high"] * 19, trim0="1.2", curve=CURVE)
    assert high == pytest.approx((255 - 0.8 + 0.1) * UNIT * 0.81 / 0.8 * (1 + 0.005 + 0.0003125), rel=2e-5)


# segment k weighs 0.01 (k + 1) and TRIM1 0.02, so a segment decoded at the wrong code moves the gain
SEGMENTS = " ".join(f"gain_segment{k}={0.01 * (k + 1):g}" for k in range(7)) + " gain_bit1=0.02"


@pytest.mark.parametrize("trim, gain", [(0, 0.6), (3, 0.63), (4, 0.61), (8, 0.63), (13, 0.67), (22, 0.77),
                                        (27, 0.84), (31, 0.91)])
def test_trim_segments_follow_trim_4_to_2(tmp_path, trim, gain):
    levels = {f"trim{bit}": "1.2" if (trim >> bit) & 1 else "0" for bit in range(5)}
    out, _ = run(tmp_path, ["high"] * 19, curve=SEGMENTS, **levels)
    assert out == pytest.approx((255 - 0.8 + 0.1) * UNIT * gain / 0.8, rel=1e-5)


def test_electrode_range_scales_every_group_and_the_dump(tmp_path):
    code_one = ALL_OFF[:-1] + ["high"]
    out, dump = run(tmp_path, code_one)
    electrode_out, electrode_dump = run(tmp_path, code_one, electrode="1.2")
    assert electrode_out == pytest.approx(0.13 * out, rel=1e-6)
    assert electrode_dump == pytest.approx(0.13 * dump, rel=1e-6)


def test_power_down_sinks_nothing(tmp_path):
    out, dump = run(tmp_path, ["high"] * 19, en="0")
    assert abs(out) < 1e-15 and abs(dump) < 1e-15


WAKE = """model wake check
vdd vdd 0 1.2
vref vref 0 0.25
vhigh high 0 1.2
ven en_source 0 1.2
ren en_source en 1k
n1 vdd 0 vref iout dump high 0 0 0 0 en 0 {lines} fit
.model fit baysteer wake_time=4u off_time=0.6u
vout iout 0 0.6
vdump dump 0 1.2
.control
pre_osdi {osdi}
alter @ven[pwl] = [ 0 1.2 1u 1.2 1.001u 0 21u 0 21.001u 1.2 ]
tran 10n 40u 0 20n
let current = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata {path} v(en) current
.endc
.end
"""


def test_wake_and_off_times_are_the_parameters(tmp_path):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is not built: run make all")
    deck = tmp_path / "wake.sp"
    waveform = tmp_path / "wake.txt"
    deck.write_text(WAKE.format(lines=" ".join(["high"] * 19), osdi=OSDI, path=waveform))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    times = mode_times(waveform, 1.2)
    assert times["wake"] == pytest.approx(4e-6, rel=0.01)
    assert times["off"] == pytest.approx(0.6e-6, rel=0.01)
