import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import curves  # noqa: E402


# CROSSINGS AND DIP DELAY

def dip_waves(delay, t_dip=300e-6):
    """VDD falls linearly 1.2 -> 0.9 V in 100 ns; RESET_N falls `delay` after VDD passes 1.05 V."""
    time = np.linspace(299e-6, 310e-6, 11001)
    vdd = np.interp(time, [0, t_dip, t_dip + 0.1e-6, 1], [1.2, 1.2, 0.9, 0.9])
    t_cross = t_dip + 0.05e-6
    reset = np.where(time < t_cross + delay, vdd, 0.0)
    return {"time": time, "v(vdd)": vdd, "v(reset_n)": reset}


def test_dip_delay_known_answer():
    assert curves.dip_delay(dip_waves(2.0e-6), 300e-6) == pytest.approx(2.0e-6, abs=2e-9)


def test_dip_delay_scales():
    # a factor of 2 in the delay must show
    short = curves.dip_delay(dip_waves(0.7e-6), 300e-6)
    long = curves.dip_delay(dip_waves(1.4e-6), 300e-6)
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_crossing_direction():
    time = np.linspace(0, 1, 101)
    wave = np.sin(2 * np.pi * time)  # rises through 0.5 at 1/12, falls through it at 5/12
    assert curves.crossing(time, wave, 0.5, falling=False) == pytest.approx(1 / 12, abs=2e-3)
    assert curves.crossing(time, wave, 0.5, falling=True) == pytest.approx(5 / 12, abs=2e-3)


def test_dip_without_reset_fails():
    waves = dip_waves(2.0e-6)
    waves["v(reset_n)"] = waves["v(vdd)"].copy()
    with pytest.raises(curves.CurveError):
        curves.dip_delay(waves, 300e-6)


# STEP MEANS

def test_step_means_known_answer():
    time = np.linspace(0, 4e-6, 401)
    value = np.where(time < 2e-6, 1e-6, 3e-6)
    first, second = curves.step_means(time, value, [(0.5e-6, 1.5e-6), (2.5e-6, 3.5e-6)])
    assert first == pytest.approx(1e-6) and second == pytest.approx(3e-6)


def test_step_means_empty_window_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(curves.CurveError):
        curves.step_means(time, time, [(2e-6, 3e-6)])


# INPUTS

def test_sweep_table_missing_code_fails(tmp_path):
    folder = tmp_path / "spec" / "trim_sweep" / "tt"
    folder.mkdir(parents=True)
    lines = [f"* code {code:2d}: {0.93 + code * 0.0078:.5f} V" for code in range(31)]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(curves.CurveError):
        curves.sweep_table(tmp_path)


def test_sweep_table_known_answer(tmp_path):
    folder = tmp_path / "spec" / "trim_sweep" / "tt"
    folder.mkdir(parents=True)
    lines = [f"* code {code:2d}: {0.93 + code * 0.0078:.5f} V" for code in range(32)]
    (folder / "command.log").write_text("\n".join(lines) + "\nlowest_v = 0.93\n")
    table = curves.sweep_table(tmp_path)
    assert table[0] == pytest.approx(0.93) and table[31] == pytest.approx(0.93 + 31 * 0.0078)


def test_corner_setup_missing_run_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.corner_setup(tmp_path, "tt")


def test_corner_setup_two_codes_fails(tmp_path):
    folder = tmp_path / "spec" / "trimmed" / "tt_temp_27"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".temp 27\n")
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "command.log").write_text("code = 15\ncode = 16\n")
    with pytest.raises(curves.CurveError):
        curves.corner_setup(tmp_path, "tt")


def test_read_waves_garbled_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(vdd)\n 0 1.2\n 1e-6\n")
    with pytest.raises(curves.CurveError):
        curves.read_waves(path)


def test_read_waves_missing_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_waves(tmp_path / "waves.txt")
