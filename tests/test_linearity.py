import numpy as np
import pytest

from baysteer.linearity import LinearityError, code_currents, endpoint_fit, figures, read_groups
from conftest import CASES, figures as printed

UNIT = 0.4e-6
ZERO = 2e-9


def groups(**errors):
    """Group currents with the given errors in units on an ideal array."""
    currents = {"zero": ZERO}
    currents |= {f"t{k}": ZERO + (16 + errors.get(f"t{k}", 0)) * UNIT for k in range(15)}
    currents |= {f"b{k}": ZERO + (2**k + errors.get(f"b{k}", 0)) * UNIT for k in range(4)}
    return currents


def write(folder, text):
    (folder / "groups.txt").write_text(text)
    return folder


def test_code_map():
    output = code_currents(groups())
    assert output == pytest.approx(ZERO + np.arange(256) * UNIT, rel=1e-12, abs=1e-18)


def test_code_map_segment_and_bits():
    # code 0x35 turns on t0 to t2 and bits 0 and 2
    currents = {name: 0.0 for name in groups()}
    currents |= {"t0": 1.0, "t2": 10.0, "t3": 100.0, "b0": 1000.0, "b1": 1e4, "b2": 1e5}
    assert code_currents(currents)[0x35] == pytest.approx(1.0 + 10.0 + 1000.0 + 1e5)


def test_ideal_case():
    result = figures(read_groups(CASES / "groups_ideal.txt"))
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["pass"] == 1


def test_worst_dnl_at_first_boundary():
    result = figures(read_groups(CASES / "groups_first_worst.txt"))
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.5, abs=1e-6)


def test_worst_dnl_at_last_boundary():
    result = figures(read_groups(CASES / "groups_last_worst.txt"))
    assert result["dnl_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.4, abs=1e-6)


def test_endpoint_lsb():
    # one segment 0.5 units high also moves the endpoint line
    dnl, inl = endpoint_fit(code_currents(groups(t0=0.5)))
    assert dnl[16 - 1] == pytest.approx(254 * 0.5 / 255.5, abs=1e-9)
    assert dnl[17 - 1] == pytest.approx(-0.5 / 255.5, abs=1e-9)
    assert inl[16] == pytest.approx(0.5 * 239 / 255.5, abs=1e-9)
    assert inl[0] == inl[255] == pytest.approx(0, abs=1e-9)
    assert figures(groups(t0=0.5))["dnl_lsb"] == pytest.approx(127 / 255.5, abs=1e-9)


def test_binary_bits():
    dnl, inl = endpoint_fit(code_currents(groups(b0=0.2, b1=-0.2)))
    assert dnl[:4] == pytest.approx([0.2, -0.4, 0.2, 0.0], abs=1e-9)
    assert inl[:4] == pytest.approx([0.0, 0.2, -0.2, 0.0], abs=1e-9)
    result = figures(groups(b0=0.2, b1=-0.2))
    assert result["dnl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("errors, inl_lsb", [
    ({"t0": 0.7, "t1": -0.7}, 0.7),
    ({"t13": -0.9, "t14": 0.9}, 0.9),
])
def test_worst_inl_early_and_late(errors, inl_lsb):
    assert figures(groups(**errors))["inl_lsb"] == pytest.approx(inl_lsb, abs=1e-9)


@pytest.mark.parametrize("errors, passed", [
    ({"t0": 0.59, "t1": -0.59}, 1),
    ({"t0": 0.61, "t1": -0.61}, 0),
    ({**{f"t{k}": 0.16 for k in range(7)}, **{f"t{k}": -0.16 for k in range(7, 14)}}, 0),
    ({**{f"t{k}": 0.14 for k in range(7)}, **{f"t{k}": -0.14 for k in range(7, 14)}}, 1),
])
def test_pass(errors, passed):
    assert figures(groups(**errors))["pass"] == passed


def test_command(run_module, tmp_path):
    write(tmp_path, (CASES / "groups_first_worst.txt").read_text())
    done = run_module("linearity", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == pytest.approx({"dnl_lsb": 0.5, "inl_lsb": 0.5, "pass": 1})


def test_command_with_path(run_module):
    done = run_module("linearity", str(CASES / "groups_last_worst.txt"))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == pytest.approx({"dnl_lsb": 0.4, "inl_lsb": 0.4, "pass": 1})


def test_command_failing_array(run_module, tmp_path):
    lines = (CASES / "groups_ideal.txt").read_text().replace("t0 6.402000e-06", f"t0 {ZERO + 16.7 * UNIT:.6e}")
    done = run_module("linearity", folder=write(tmp_path, lines))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["pass"] == 0


def replace_line(name, line):
    text = (CASES / "groups_ideal.txt").read_text().splitlines()
    return "\n".join(line if old.split()[0] == name else old for old in text) + "\n"


@pytest.mark.parametrize("text", [
    replace_line("t3", ""),
    replace_line("t3", "t3 6.402000e-06\nt3 6.402000e-06"),
    replace_line("zero", ""),
    replace_line("b2", "b2 1.6e-06A"),
    replace_line("b2", "b2 garbage"),
    replace_line("b2", "b2"),
    replace_line("b2", "b2 1.6e-06 1.6e-06"),
    replace_line("t7", "t7 nan"),
    replace_line("t7", "t7 inf"),
    replace_line("t7", "t7 -6.402000e-06"),
    replace_line("t7", "t15 6.402000e-06"),
    "",
    "\n".join(f"{name} 1e-6" for name in groups()) + "\n",
    "\n".join(f"{name} {2e-9 if name == 'zero' else 1e-9}" for name in groups()) + "\n",
])
def test_bad_input(run_module, tmp_path, text):
    with pytest.raises(LinearityError):
        figures(read_groups(write(tmp_path, text) / "groups.txt"))
    done = run_module("linearity", folder=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("linearity: ")


def test_missing_file(run_module, tmp_path):
    with pytest.raises(LinearityError, match="can't read"):
        read_groups(tmp_path / "groups.txt")
    done = run_module("linearity", folder=tmp_path)
    assert done.returncode != 0
    assert "can't read" in done.stderr


def test_no_folder(run_module):
    done = run_module("linearity")
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
