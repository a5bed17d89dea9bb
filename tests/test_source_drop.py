from collections import defaultdict

import pytest

from baysteer import source_drop as drop
from conftest import draw_gds, figures

UNIT_A = 0.4e-6
METAL2_PER_UM = drop.SHEET_OHM[drop.METAL2]
METAL3_PER_UM = drop.SHEET_OHM[drop.METAL3]


def stack(boxes, labels, x, drain):
    """A bottom device of unit size and its cascode in one active, source to the left, drain to the right.

    The source is strapped up to a Metal2 rail along y = 2 to 3 um by one via.
    """
    boxes[drop.ACTIV].append((x, 0, x + 14.5, 5))
    boxes[drop.GATPOLY] += [(x + 1, -0.5, x + 8.5, 5.5), (x + 9.5, -0.5, x + 13.5, 5.5)]
    labels += [((5, 25), "VBN", x + 4, -0.25), ((5, 25), "VCAS", x + 11, -0.25)]
    boxes[drop.CONT] += [(x + 0.2, 0.5, x + 0.8, 4.5), (x + 13.7, 2, x + 14.3, 3)]
    boxes[drop.METAL1] += [(x, 0, x + 1, 5), (x + 13.6, 1.9, x + 14.4, 3.1)]
    labels.append(((8, 25), drain, x + 14, 2.5))
    boxes[drop.VIAS[0]].append((x + 0.4, 2.4, x + 0.6, 2.6))


def diode(boxes, labels, x):
    """The cascode gate diode, gate and drain on VCAS, its source strapped like a stack's."""
    boxes[drop.ACTIV].append((x, 0, x + 6, 2.2))
    boxes[drop.GATPOLY].append((x + 1, -0.5, x + 5, 2.7))
    labels.append(((5, 25), "VCAS", x + 3, -0.25))
    boxes[drop.CONT] += [(x + 0.2, 0.5, x + 0.8, 1.7), (x + 5.2, 0.5, x + 5.8, 1.7)]
    boxes[drop.METAL1] += [(x, 0, x + 1, 2.2), (x + 5.1, 0.4, x + 5.9, 1.8)]
    labels.append(((8, 25), "VCAS", x + 5.5, 1.1))
    boxes[drop.METAL2].append((x, 0.9, x + 1, 3))
    boxes[drop.VIAS[0]].append((x + 0.4, 1.0, x + 0.6, 1.2))


def rail_case(folder, units, reference=10.0, parallel=False, pin=True, diodes=()):
    """A Metal2 rail from a VSS pin at x = 0 past the reference finger and the units (source x positions)."""
    boxes, labels = defaultdict(list), []
    stack(boxes, labels, reference, "STACK_DRAIN")
    for x in units:
        stack(boxes, labels, x, "DRAIN")
    for x in diodes:
        diode(boxes, labels, x)
    end = max([*units, *diodes]) + 1
    boxes[drop.METAL2].append((0, 2, end, 3))
    if parallel:
        # a Metal3 rail over it, joined at the reference and at the farthest unit
        boxes[drop.METAL3].append((reference + 0.3, 2, end - 0.3, 3))
        for x in (reference, max(units)):
            boxes[drop.VIAS[1]].append((x + 0.4, 2.4, x + 0.6, 2.6))
    if pin:
        boxes[(10, 2)].append((0, 2, 0.2, 3))
        labels.append(((10, 2), "VSS", 0.1, 2.5))
    return draw_gds(folder / "top.gds", boxes, labels)


def result(path):
    return drop.source_drop(*drop.load(path))


def test_uniform_rail(tmp_path):
    values = result(rail_case(tmp_path, [60.0]))
    assert values["units"] == 1
    assert values["reference_fingers"] == 1
    assert values["unit_current_ua"] == pytest.approx(0.4)
    expected = UNIT_A * METAL2_PER_UM * 50.0 * 1e3
    assert values["source_drop_mv"] == pytest.approx(expected, rel=0.005)


def test_two_rails_in_parallel(tmp_path):
    values = result(rail_case(tmp_path, [60.0], parallel=True))
    lower = METAL2_PER_UM * 50.0
    upper = METAL3_PER_UM * 50.0 + 2 * drop.VIA_OHM[1]
    expected = UNIT_A * lower * upper / (lower + upper) * 1e3
    assert values["source_drop_mv"] == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("units", [[40.0, 80.0], [80.0, 40.0]])
def test_farthest_of_two_units(tmp_path, units):
    values = result(rail_case(tmp_path, units))
    # the far unit's current passes the near one: 0.8 uA over 30 um, then 0.4 uA over 40 um
    expected = UNIT_A * METAL2_PER_UM * (2 * 30.0 + 40.0) * 1e3
    assert values["units"] == 2
    assert values["source_drop_mv"] == pytest.approx(expected, rel=0.005)
    assert values["place"][0] == pytest.approx(80.5)


def test_cascode_gate_diode_current(tmp_path):
    # the diode beyond the unit sinks its 2 uA through the same stretch of rail
    values = result(rail_case(tmp_path, [60.0], diodes=[80.0]))
    expected = (UNIT_A + drop.CASCODE_BIAS_A) * METAL2_PER_UM * 50.0 * 1e3
    assert values["source_drop_mv"] == pytest.approx(expected, rel=0.005)


def test_command_prints_figures(tmp_path, run_module):
    run = run_module("source_drop", str(rail_case(tmp_path, [60.0])))
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["units"] == 1
    assert values["source_drop_mv"] == pytest.approx(UNIT_A * METAL2_PER_UM * 50.0 * 1e3, rel=0.005)


def test_missing_gds(tmp_path, run_module):
    run = run_module("source_drop", str(tmp_path / "source_array.gds"))
    assert run.returncode != 0
    assert "no GDS" in run.stderr
    assert " = " not in run.stdout


def test_garbled_gds(tmp_path, run_module):
    path = tmp_path / "source_array.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + b"garbled" * 40)
    run = run_module("source_drop", str(path))
    assert run.returncode != 0
    assert run.stderr
    assert " = " not in run.stdout


def test_no_vss_pin(tmp_path, run_module):
    run = run_module("source_drop", str(rail_case(tmp_path, [60.0], pin=False)))
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_no_reference(tmp_path, run_module):
    boxes, labels = defaultdict(list), []
    stack(boxes, labels, 10.0, "DRAIN")
    boxes[drop.METAL2].append((0, 2, 11, 3))
    boxes[(10, 2)].append((0, 2, 0.2, 3))
    labels.append(((10, 2), "VSS", 0.1, 2.5))
    run = run_module("source_drop", str(draw_gds(tmp_path / "top.gds", boxes, labels)))
    assert run.returncode != 0
    assert "no reference" in run.stderr
