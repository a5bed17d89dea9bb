import math

import pytest

from baysteer import layout_rules as rules
from conftest import draw_gds, figures

TIE = (0, 0, 1, 1)


def tie_case(folder, *areas, extra=None):
    boxes = {rules.ACTIV: [TIE, *areas], rules.PSD: [TIE]}
    boxes.update(extra or {})
    return draw_gds(folder / "top.gds", boxes)


def measured(path):
    return figures(rules.report(*rules.measure(*rules.load(path))))


def printed(path):
    return rules.report(*rules.measure(*rules.load(path)))


# tie distance

@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_tie_distance_at_limit(tmp_path, run_module, distance, violations):
    path = tie_case(tmp_path, (distance, 0, distance + 1, 1))
    result = run_module("layout_rules", str(path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tie_distance_um"] == pytest.approx(distance, abs=0.05)
    assert values["lu_b_violations"] == violations
    assert values["wide_space_violations"] == 0


def test_long_area_with_one_end_near_a_tie(tmp_path):
    # the near end is 1 um from the tie, so the area touches the tie grown by 20 um
    values = measured(tie_case(tmp_path, (2, 0, 40, 1)))
    assert values["lu_b_violations"] == 1
    assert values["tie_distance_um"] == pytest.approx(39.0, abs=0.05)


def test_distance_is_round_not_octagonal(tmp_path):
    # 20.5 um from the tie's corner at 22.5 degrees, inside an octagon of 20 um
    # but outside the circle
    angle = math.radians(22.5)
    x, y = 1 + 20.5 * math.cos(angle), 1 + 20.5 * math.sin(angle)
    values = measured(tie_case(tmp_path, (x - 1, y - 1, x, y)))
    assert values["lu_b_violations"] == 1
    assert values["tie_distance_um"] == pytest.approx(20.5, abs=0.05)


def test_farthest_point_inside_an_area(tmp_path):
    # ties on both sides, the farthest line runs through the middle of the area
    path = tie_case(tmp_path, (0, 40, 1, 41), (0, 2, 1, 39), extra={rules.PSD: [TIE, (0, 40, 1, 41)]})
    values = measured(path)
    assert values["tie_distance_um"] == pytest.approx(19.5, abs=0.05)
    assert values["lu_b_violations"] == 0


def test_area_in_a_well_is_left_out(tmp_path):
    path = tie_case(tmp_path, (5, 0, 6, 1), (40, 0, 41, 1), extra={rules.NWELL: [(39, -1, 42, 2)]})
    values = measured(path)
    assert values["tie_distance_um"] == pytest.approx(5.0, abs=0.05)
    assert values["lu_b_violations"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_of_two_areas(tmp_path, order):
    near, far = (20.5, 0, 21.5, 1), (-22, 0, -21, 1)
    text = printed(tie_case(tmp_path, *[near, far][::order]))
    values = figures(text)
    assert values["lu_b_violations"] == 2
    assert values["tie_distance_um"] == pytest.approx(22.0, abs=0.05)
    assert "at x -22.000 um" in text


# wide-metal spacing

NEIGHBOUR_UM = {"M1.e": 0.2, "TM2.bR": 2.0}


def spacing_case(folder, rule, space, width, run):
    name, layer, _, _, _ = rule
    neighbour = NEIGHBOUR_UM.get(name, 0.25 if name.endswith(".e") else 1.0)
    line = (0, 0, run + 10, width)
    beside = (5, width + space, 5 + run, width + space + neighbour)
    return tie_case(folder, (3, 0, 4, 1), extra={layer: [line, beside]})


@pytest.mark.parametrize("rule", rules.WIDE_RULES, ids=[rule[0] for rule in rules.WIDE_RULES])
@pytest.mark.parametrize("space_step, width_step, run_step, violations", [
    (-0.01, 0.01, 0.01, 1),
    (0.01, 0.01, 0.01, 0),
    (-0.01, -0.01, 0.01, 0),
    (-0.01, 0.01, -0.01, 0),
])
def test_wide_space_at_limits(tmp_path, rule, space_step, width_step, run_step, violations):
    name, _, space, width, run = rule
    path = spacing_case(tmp_path, rule, space + space_step, width + width_step, run + run_step)
    values = measured(path)
    figure = f"{name.lower().replace('.', '_')}_violations"
    assert values[figure] == violations
    assert values["wide_space_violations"] == violations


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_two_spaces(tmp_path, order):
    lines = [(0, 0, 5, 0.5), (1, 0.7, 3, 0.9), (20, 0, 25, 0.5), (21, 0.71, 23, 0.91)]
    if order < 0:
        lines = lines[2:] + lines[:2]
    text = printed(tie_case(tmp_path, (3, 0, 4, 1), extra={rules.METAL1: lines}))
    assert figures(text)["m1_e_violations"] == 2
    assert "least space 0.200 um at x 2.000 um" in text


def test_two_wide_lines(tmp_path):
    lines = [(0, 0, 5, 0.5), (0, 0.7, 5, 1.2)]
    values = measured(tie_case(tmp_path, (3, 3, 4, 4), extra={rules.METAL3: lines}))
    assert values["m3_e_violations"] == 1


def test_notch_of_one_line(tmp_path):
    # a U of one polygon, with arms 0.2 um apart
    arms = [(0, 0, 5, 0.5), (0, 0.7, 5, 1.2), (5, 0, 6, 1.2)]
    values = measured(tie_case(tmp_path, (3, 3, 4, 4), extra={rules.METAL2: arms}))
    assert values["m2_e_violations"] == 1


def test_top_metal_inside_inductor_is_left_out(tmp_path):
    rule = next(rule for rule in rules.WIDE_RULES if rule[0] == "TM2.bR")
    path = spacing_case(tmp_path, rule, 4.9, 6.0, 60.0)
    assert measured(path)["tm2_br_violations"] == 1
    path = tie_case(tmp_path, (3, 0, 4, 1), extra={rules.TOPMETAL2: [(0, 0, 70, 6), (5, 10.9, 65, 12.9)],
                                                   rules.IND: [(-1, -1, 71, 14)]})
    assert measured(path)["tm2_br_violations"] == 0


# inputs that must fail

def test_missing_gds(tmp_path, run_module):
    result = run_module("layout_rules", str(tmp_path / "source_array.gds"))
    assert result.returncode != 0
    assert "no GDS" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("content", [b"", b"not a stream file\n" * 20])
def test_empty_or_garbled_gds(tmp_path, run_module, content):
    path = tmp_path / "source_array.gds"
    path.write_bytes(content)
    result = run_module("layout_rules", str(path))
    assert result.returncode != 0
    assert result.stderr
    assert " = " not in result.stdout


def test_missing_cell(tmp_path, run_module):
    path = tie_case(tmp_path, (3, 0, 4, 1))
    result = run_module("layout_rules", str(path), "source_array")
    assert result.returncode != 0
    assert "no cell source_array" in result.stderr


@pytest.mark.parametrize("boxes, message", [
    ({rules.ACTIV: [TIE], rules.PSD: [TIE]}, "no N+"),
    ({rules.ACTIV: [(3, 0, 4, 1)]}, "no substrate tie"),
])
def test_no_area_or_no_tie(tmp_path, run_module, boxes, message):
    result = run_module("layout_rules", str(draw_gds(tmp_path / "top.gds", boxes)))
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
