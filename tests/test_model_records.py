import json
import math

import numpy as np
import pytest

from baysteer.model_records import (GROUPS, RecordError, draw_errors, electrode_sigma, linearity, model_deck, passing,
                                    read_bench, read_output, within_band)
from conftest import CASES

LSB = 0.4e-6


def parameters(**errors):
    values = {"transconductance": 3.2e-5, "unit": 0.0625}
    values |= {f"error_{name}": errors.get(name, 0.0) for name in GROUPS}
    return values


def test_draw_scales_sigma_by_group_size():
    normals = np.zeros(len(GROUPS))
    normals[GROUPS.index("t3")] = 2.0
    normals[GROUPS.index("b2")] = -1.0
    normals[GROUPS.index("b0")] = 1.0
    drawn = draw_errors(parameters(b0=0.01), 0.016, normals)
    assert drawn["error_t3"] == pytest.approx(2.0 * 0.016 / 4)
    assert drawn["error_b2"] == pytest.approx(-0.016 / 2)
    assert drawn["error_b0"] == pytest.approx(0.01 + 0.016)
    assert drawn["error_t4"] == 0.0
    assert drawn["unit"] == 0.0625


def test_draw_needs_one_normal_a_group():
    with pytest.raises(RecordError):
        draw_errors(parameters(), 0.016, np.zeros(len(GROUPS) - 1))


def test_linearity_of_a_known_step():
    # code 16 one LSB high: DNL +1 at 16 and -1 at 17 before the endpoint correction
    ideal = np.arange(256) * LSB
    bumped = ideal.copy()
    bumped[16] += LSB
    dnl_max, inl_max, dnl, _ = linearity([ideal, bumped])
    assert dnl_max[0] == pytest.approx(0, abs=1e-9)
    assert dnl_max[1] == pytest.approx(1, abs=1e-9)
    assert inl_max[1] == pytest.approx(1, abs=1e-9)
    assert dnl[1][15] == pytest.approx(1) and dnl[1][16] == pytest.approx(-1)


def test_linearity_refuses_a_falling_transfer():
    with pytest.raises(RecordError):
        linearity([np.arange(256)[::-1] * LSB])


@pytest.mark.parametrize("order", [1, -1])
def test_passing_counts_both_limits(order):
    dnl = [0.59, 0.61, 0.1, 0.2][::order]
    inl = [0.9, 0.3, 1.01, 1.0][::order]
    assert passing(dnl, inl) == 2


def test_passing_needs_matching_samples():
    with pytest.raises(RecordError):
        passing([0.1, 0.2], [0.1])


def test_band_is_five_percent_of_full_scale():
    assert within_band([102.4e-6, 107.5e-6, 107.6e-6, 97.3e-6, 97.2e-6]) == 3


def test_output_signs_and_pairs():
    currents = read_output(CASES / "model_output_short.txt", 2, 2)
    assert currents[0] == pytest.approx([1e-6, 1.4e-6])
    assert currents[1] == pytest.approx([2e-6, 2.4e-6])


def test_output_of_the_wrong_shape_fails():
    with pytest.raises(RecordError):
        read_output(CASES / "model_output_short.txt", 3, 2)


@pytest.mark.parametrize("name", ["model_output_garbled.txt", "no_such_file.txt"])
def test_garbled_or_missing_output_fails(name):
    with pytest.raises(RecordError):
        read_output(CASES / name, 2, 2)


def test_bench_record_needs_every_group(tmp_path):
    record = {"parameters": parameters(), "unit_sigma": 0.013}
    del record["parameters"]["error_b3"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    with pytest.raises(RecordError, match="error_b3"):
        read_bench(path)


def test_bench_record_reads_back(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"parameters": parameters(t0=0.002), "unit_sigma": 0.013}))
    values, sigma = read_bench(path)
    assert values["error_t0"] == 0.002 and sigma == 0.013
    path.write_text("{ not json")
    with pytest.raises(RecordError):
        read_bench(path)


def test_deck_gives_each_part_its_trim_code():
    deck = model_deck("title", {"temp": 27, "vdd": 1.2}, [(parameters(), 16), (parameters(), 5)], 255, 0.6)
    assert "vtrim4_0 trim4_0 0 {vdd*1}" in deck and "vtrim0_0 trim0_0 0 {vdd*0}" in deck
    assert "vtrim2_1 trim2_1 0 {vdd*1}" in deck and "vtrim0_1 trim0_1 0 {vdd*1}" in deck
    assert "vtrim1_1 trim1_1 0 {vdd*0}" in deck
    assert "vcode code 0 255" in deck and "\nop\n" in deck
    assert math.isclose(float(deck.split("transconductance=")[1].split()[0]), 3.2e-5)


def test_deck_holds_en_high_and_selects_the_range():
    led = model_deck("title", {"temp": 27, "vdd": 1.2}, [(parameters(), 16)], "sweep", 0.6)
    electrode = model_deck("title", {"temp": 27, "vdd": 1.2}, [(parameters(), 16)], "sweep", 0.6, electrode=True)
    pins = "trim4_0 trim3_0 trim2_0 trim1_0 trim0_0"
    assert f"n0 vdd 0 vref iout_0 dump {pins} vdd 0 t14 " in led
    assert f"n0 vdd 0 vref iout_0 dump {pins} vdd vdd t14 " in electrode


@pytest.mark.parametrize("record", [
    {"unit_sigma_electrode": 0.018},
    {"parameters": {"range_ratio": 0.125}},
    {"parameters": {"range_ratio": 0.125}, "unit_sigma_electrode": "0.018"},
    {"parameters": {"range_ratio": -0.125}, "unit_sigma_electrode": 0.018},
    {"parameters": {"range_ratio": 0.125}, "unit_sigma_electrode": 0.0},
])
def test_electrode_record_needs_its_sigma_and_ratio(record):
    with pytest.raises(RecordError):
        electrode_sigma(record)


def test_electrode_sigma_reads_back():
    assert electrode_sigma({"parameters": {"range_ratio": 0.125}, "unit_sigma_electrode": 0.018}) == 0.018
