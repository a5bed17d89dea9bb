import math

import pytest

from baysteer.trim import TrimError, full_scale, parse_current, trim_code


@pytest.mark.parametrize("measured_ua, code", [
    (102.4, 16),
    (98.7, 19),
    (110.0, 11),
    (132.0, 0),
    (133.0, 0),
    (84.5, 31),
])
def test_code(measured_ua, code):
    assert trim_code(measured_ua * 1e-6) == code


def test_code_is_nearest():
    measured = 98.7e-6
    code = trim_code(measured)
    error = abs(full_scale(measured, code) - 102.4e-6)
    assert error < abs(full_scale(measured, code - 1) - 102.4e-6)
    assert error < abs(full_scale(measured, code + 1) - 102.4e-6)


def test_full_scale_prediction():
    assert full_scale(71e-6, 16) == pytest.approx(71e-6)
    assert full_scale(71e-6, 0) == pytest.approx(55e-6)
    assert full_scale(71e-6, 31) == pytest.approx(86e-6)


@pytest.mark.parametrize("measured_ua", [134.0, 83.9, 200.0, 50.0])
def test_out_of_range(measured_ua):
    with pytest.raises(TrimError, match="outside the trim range"):
        trim_code(measured_ua * 1e-6)


@pytest.mark.parametrize("measured", [0.0, -98.7e-6, math.nan, math.inf, -math.inf, None, "98.7uA", True])
def test_refused_value(measured):
    with pytest.raises(TrimError):
        trim_code(measured)


def test_microamperes_as_amperes():
    with pytest.raises(TrimError, match="amperes"):
        trim_code(98.7)


@pytest.mark.parametrize("text, amperes", [
    ("98.7uA", 98.7e-6),
    ("98.7 uA", 98.7e-6),
    ("0.0987mA", 98.7e-6),
    ("98700nA", 98.7e-6),
    ("9.87e-5A", 98.7e-6),
    ("98.7\u00b5A", 98.7e-6),
])
def test_units(text, amperes):
    assert parse_current(text) == pytest.approx(amperes, rel=1e-12)


@pytest.mark.parametrize("text", ["98.7", "98.7V", "98.7 mV", "98.7 UA", "98.7 kA", "", "uA", "abc",
                                  "nan uA", "inf uA", "98.7uA 3", "9 8.7uA", "98.7u"])
def test_garbage(text):
    with pytest.raises(TrimError):
        parse_current(text)


@pytest.mark.parametrize("args, code", [
    (["98.7uA"], 19),
    (["98.7", "uA"], 19),
    (["98.7 uA"], 19),
    (["132uA"], 0),
    (["84.5uA"], 31),
    (["0.1024mA"], 16),
])
def test_command(run_module, args, code):
    done = run_module("trim", *args)
    assert done.returncode == 0, done.stderr
    assert done.stdout == f"{code}\n"
    assert done.stderr == ""


@pytest.mark.parametrize("args", [[], ["98.7"], ["98.7V"], ["garbage"], ["nanuA"], ["1e999uA"], ["-98.7uA"],
                                  ["0uA"], ["134uA"], ["83.9uA"]])
def test_command_refuses(run_module, args):
    done = run_module("trim", *args)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("trim: ")
