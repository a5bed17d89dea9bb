import math

import numpy as np
import pytest

from baysteer.startup import StartupError, overshoot, read_settings, read_waveform, settling, window_mean
from conftest import CASES, figures as printed

DC = 102e-6
RAMP_END = 1e-6


def grid(stop, start=0.0):
    """Sample times as a transient run gives them, fine at first and coarser later."""
    fine = np.arange(start, min(stop, start + 200e-6), 10e-9)
    coarse = np.arange(fine[-1] + 100e-9, stop, 100e-9)
    return np.concatenate([fine, coarse, [stop]])


def exponential(time, start, tau, final=DC, initial=0.0):
    shape = np.exp(-np.clip(time - start, 0, None) / tau)
    return final + (initial - final) * shape


def write(folder, time, current, settings="startup_1us.txt", names=False):
    rows = [f" {t:.8e}  {i:.8e} " for t, i in zip(time, current)]
    if names:
        rows.insert(0, " time            i(vout)         ")
    (folder / "startup.dat").write_text("\n".join(rows) + "\n")
    (folder / "startup.txt").write_text((CASES / settings).read_text())
    return folder


def good(stop=301e-6):
    time = grid(stop)
    return time, exponential(time, 0.5e-6, 2e-6)


def test_good_start():
    time, current = good()
    seconds, final = settling(time, current, RAMP_END, DC)
    assert seconds == pytest.approx(0.5e-6 + 2e-6 * math.log(100) - RAMP_END, abs=10e-9)
    assert final == pytest.approx(DC, rel=1e-9)


def test_settled_before_ramp_end():
    time = grid(1301e-6)
    current = exponential(time, 100e-6, 20e-6)
    seconds, final = settling(time, current, 1e-3, DC)
    assert seconds == 0
    assert final == pytest.approx(DC, rel=1e-9)


def test_late_start():
    time = grid(301e-6)
    current = exponential(time, 151e-6, 1e-6)
    seconds, _ = settling(time, current, RAMP_END, DC)
    assert seconds == pytest.approx(151e-6 + 1e-6 * math.log(100) - RAMP_END, abs=10e-9)


def test_overshoot_from_above():
    time = grid(301e-6)
    current = exponential(time, 2e-6, 3e-6, initial=1.1 * DC)
    seconds, _ = settling(time, current, RAMP_END, DC)
    assert seconds == pytest.approx(2e-6 + 3e-6 * math.log(10) - RAMP_END, abs=10e-9)


def test_last_excursion_counts():
    # inside the band by 10 us, then a 5% dip from 40 us to 41 us
    time, current = good()
    current = np.where((time >= 40e-6 - 1e-12) & (time <= 41e-6 + 1e-12), 0.95 * DC, current)
    seconds, _ = settling(time, current, RAMP_END, DC)
    assert seconds == pytest.approx(41e-6 - RAMP_END, abs=20e-9)


def bump(time, start, width, height, final=DC):
    """A settled current with a triangular excursion of height times the final value, from start over width."""
    shape = np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None)
    return final * (1 + height * shape)


def test_peak_known():
    time = grid(301e-6)
    current = np.where(time > 20e-6, bump(time, 20e-6, 4e-6, 0.07), exponential(time, 0.5e-6, 1e-6))
    _, final = settling(time, current, RAMP_END, DC)
    assert overshoot(time, current, RAMP_END, final, DC) == pytest.approx(7.0, abs=0.01)


def test_peak_twice_final():
    # the reference starts late and the units first carry twice their current
    time = grid(301e-6)
    current = np.where(time < 22e-6, 1e-9, bump(time, 22e-6, 3e-6, 1.0))
    seconds, final = settling(time, current, RAMP_END, DC)
    assert final == pytest.approx(DC, rel=1e-9)
    assert overshoot(time, current, RAMP_END, final, DC) == pytest.approx(100.0, abs=0.1)
    assert seconds == pytest.approx(25e-6 - 0.01 * 1.5e-6 - RAMP_END, abs=20e-9)


def test_peak_before_ramp_end_ignored():
    time = grid(301e-6)
    current = np.where(time < 0.8e-6, 2 * DC, DC)
    assert overshoot(time, current, RAMP_END, DC, DC) == pytest.approx(0.0, abs=1e-9)


def test_peak_of_dead_reference():
    time = grid(301e-6)
    current = np.where((time > 1e-6) & (time < 2e-6), 0.04 * DC, 1e-9)
    _, final = settling(time, current, RAMP_END, DC)
    assert overshoot(time, current, RAMP_END, final, DC) == pytest.approx(4.0, abs=0.01)


def test_peak_no_sample_after_ramp():
    time = grid(0.9e-6)
    with pytest.raises(StartupError, match="after the ramp"):
        overshoot(time, np.full_like(time, DC), RAMP_END, DC, DC)


def test_command_overshoot(run_module, tmp_path):
    time = grid(301e-6)
    current = np.where(time < 22e-6, 1e-9, bump(time, 22e-6, 3e-6, 1.0))
    done = run_module("startup", folder=write(tmp_path, time, current))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["peak_pct"] == pytest.approx(100.0, abs=0.1)


def test_dead_reference():
    time = grid(301e-6)
    current = np.full_like(time, 1e-9)
    seconds, final = settling(time, current, RAMP_END, DC)
    assert seconds == pytest.approx(301e-6)
    assert final == pytest.approx(1e-9)


@pytest.mark.parametrize("share", [0.95, 1.05])
def test_stalled_reference(share):
    time = grid(301e-6)
    current = exponential(time, 0.5e-6, 2e-6, final=share * DC)
    seconds, final = settling(time, current, RAMP_END, DC)
    assert seconds == pytest.approx(301e-6)
    assert final == pytest.approx(share * DC, rel=1e-9)


def test_final_inside_dc_band():
    time = grid(301e-6)
    current = exponential(time, 0.5e-6, 2e-6, final=0.995 * DC)
    seconds, _ = settling(time, current, RAMP_END, DC)
    assert seconds == pytest.approx(0.5e-6 + 2e-6 * math.log(100) - RAMP_END, abs=10e-9)


def test_final_is_time_weighted():
    # 101.5 uA for the first half of the window on a dense grid, 102.5 uA on a sparse one
    time = np.concatenate([np.linspace(0, 276e-6, 27601), np.linspace(276.01e-6, 301e-6, 11)])
    current = np.where(time < 276e-6 + 5e-9, 101.5e-6, 102.5e-6)
    final = window_mean(time, current, 251e-6)
    assert final == pytest.approx(102.0e-6, rel=2e-4)


def test_final_window_is_last_50_us():
    time = grid(301e-6)
    current = np.where(time < 251e-6, 101.0e-6, 102.5e-6)
    _, final = settling(time, current, RAMP_END, 102.5e-6)
    assert final == pytest.approx(102.5e-6, rel=1e-4)


def test_shortest_run():
    time = grid(RAMP_END + 60e-6)
    seconds, _ = settling(time, exponential(time, 0.5e-6, 1e-6), RAMP_END, DC)
    assert seconds == pytest.approx(0.5e-6 + 1e-6 * math.log(100) - RAMP_END, abs=10e-9)


def test_too_short():
    time = grid(RAMP_END + 40e-6)
    with pytest.raises(StartupError, match="after the ramp"):
        settling(time, exponential(time, 0.5e-6, 2e-6), RAMP_END, DC)


@pytest.mark.parametrize("names", [False, True])
def test_command(run_module, tmp_path, names):
    done = run_module("startup", folder=write(tmp_path, *good(), names=names))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == pytest.approx({"t_us": 8.710, "peak_pct": 0.0, "final_ua": 102.0, "dc_ua": 102.0},
                                                 abs=2e-3)


def test_command_dead(run_module, tmp_path):
    time = grid(301e-6)
    done = run_module("startup", folder=write(tmp_path, time, np.full_like(time, 1e-9)))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["t_us"] == pytest.approx(301.0)


def test_command_with_path(run_module, tmp_path):
    write(tmp_path, *good())
    done = run_module("startup", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["t_us"] == pytest.approx(8.710, abs=2e-3)


def spoil_waveform(folder, line):
    path = folder / "startup.dat"
    rows = path.read_text().splitlines()
    rows[len(rows) // 2] = line
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("line", [" 1.0e-04  nan ", " 1.0e-04  inf ", " 1.0e-04  1.0e-04  1.0e-04 ",
                                  " 1.0e-04 ", " 1.0e-04  1.0e-O4 ", " 1.0e-04  garbage ", " 1.0e-05  1.0e-04 "])
def test_bad_waveform(run_module, tmp_path, line):
    write(tmp_path, *good())
    spoil_waveform(tmp_path, line)
    with pytest.raises(StartupError):
        read_waveform(tmp_path / "startup.dat")
    done = run_module("startup", folder=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("startup: ")


def test_two_vectors(tmp_path):
    time, current = good()
    rows = [f" {t:.8e}  {i:.8e}  {t:.8e}  {1.2:.8e} " for t, i in zip(time, current)]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(StartupError, match="one vector"):
        read_waveform(tmp_path / "startup.dat")


@pytest.mark.parametrize("text", ["", "ramp_end_s 1e-06\n", "dc_a 1.02e-04\n", "ramp_end_s 1e-06\ndc_a nan\n",
                                  "ramp_end_s 1e-06\ndc_a -1.02e-04\n", "ramp_end_s 1e-06\ndc_a 0\n",
                                  "ramp_end_s 1e-06\ndc_a 1.02e-04\ndc_a 1.02e-04\n",
                                  "ramp_end_s 1us\ndc_a 1.02e-04\n", "ramp_end_s inf\ndc_a 1.02e-04\n",
                                  "ramp_end 1e-06\ndc_a 1.02e-04\n"])
def test_bad_settings(run_module, tmp_path, text):
    write(tmp_path, *good())
    (tmp_path / "startup.txt").write_text(text)
    with pytest.raises(StartupError):
        read_settings(tmp_path / "startup.txt")
    done = run_module("startup", folder=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("startup: ")


@pytest.mark.parametrize("name", ["startup.dat", "startup.txt"])
def test_missing_file(run_module, tmp_path, name):
    write(tmp_path, *good())
    (tmp_path / name).unlink()
    done = run_module("startup", folder=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "can't read" in done.stderr


def test_command_too_short(run_module, tmp_path):
    time = grid(RAMP_END + 40e-6)
    done = run_module("startup", folder=write(tmp_path, time, exponential(time, 0.5e-6, 2e-6)))
    assert done.returncode != 0
    assert "after the ramp" in done.stderr


def test_command_settled_before_ramp_end(run_module, tmp_path):
    time = grid(1301e-6)
    done = run_module("startup", folder=write(tmp_path, time, exponential(time, 100e-6, 20e-6), "startup_1ms.txt"))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == {"t_us": 0.0, "peak_pct": 0.0, "final_ua": 102.0, "dc_ua": 102.0}
