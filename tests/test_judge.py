import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import judge  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 0.1e-6


def supply(points):
    """Piecewise-linear supply on a 0.1 us grid from (time, volts) pairs."""
    times, volts = zip(*points)
    time = np.arange(0, times[-1] + STEP / 2, STEP)
    return time, np.interp(time, times, volts)


def ideal_reset(time, vdd, fall=1.050, rise=1.085, delay=1e-6, settle=60e-6):
    """A supervisor that works: thresholds with hysteresis, a release timer and a detection delay."""
    rst = np.zeros_like(vdd)
    state, since = False, None
    for k, (t, v) in enumerate(zip(time, vdd)):
        if state and v < fall:
            since = since if since is not None else t
            if t - since >= delay:
                state, since = False, None
        elif not state and v > rise:
            since = since if since is not None else t
            if t - since >= settle:
                state, since = True, None
        else:
            since = None
        rst[k] = v if state else 0.0
    return rst


def run(time, vdd, rst, en=None):
    return {"time": time, "v(vdd)": vdd, "v(reset_n)": rst, "v(en)": vdd if en is None else en}


def write(tmp_path, data):
    path = tmp_path / "waves.txt"
    names = ["time", "v(vdd)", "v(reset_n)", "v(en)"]
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    return path


RAMPS = [(0, 0), (1000e-6, 1.2), (1600e-6, 1.2), (2600e-6, 0), (2700e-6, 0)]


# FUNCTION

def test_working_supervisor_has_no_error():
    time, vdd = supply(RAMPS)
    errors, lines = judge.function_errors(run(time, vdd, ideal_reset(time, vdd)), settle=400e-6)
    assert errors == 0
    assert sum("release" in line for line in lines) == 1 and sum("assert" in line for line in lines) == 1


def test_early_release_is_an_error():
    time, vdd = supply(RAMPS)
    errors, _ = judge.function_errors(run(time, vdd, ideal_reset(time, vdd, fall=0.90, rise=0.95)), settle=400e-6)
    assert errors == 2  # released too low on the way up, and held high too long on the way down


def test_missed_release_is_an_error():
    time, vdd = supply(RAMPS)
    errors, lines = judge.function_errors(run(time, vdd, np.zeros_like(vdd)), settle=400e-6)
    assert errors == 1 and "must be released" in lines[-1]


def test_inverted_reset_fails():
    time, vdd = supply(RAMPS)
    rst = vdd - ideal_reset(time, vdd)
    errors, _ = judge.function_errors(run(time, vdd, rst), settle=400e-6)
    assert errors >= 2


def test_en_low_must_hold():
    time, vdd = supply([(0, 0), (100e-6, 1.2), (1000e-6, 1.2)])
    en = np.where((time > 700e-6) & (time < 800e-6), 0.0, vdd)
    rst = ideal_reset(time, vdd)
    assert judge.function_errors(run(time, vdd, rst, en), settle=100e-6)[0] == 1
    assert judge.function_errors(run(time, vdd, np.where(en > 0.6, rst, 0.0), en), settle=100e-6)[0] == 0


# DIP

def dip_run(first, second):
    points = [(0, 1.2), (10e-6, 1.2), (10.1e-6, 0.9), (20e-6, 0.9), (20.1e-6, 1.2), (40e-6, 1.2),
              (40.1e-6, 0.9), (50e-6, 0.9), (50.1e-6, 1.2), (70e-6, 1.2)]
    time, vdd = supply(points)
    rst = vdd.copy()
    for start, delay in ((10e-6, first), (40e-6, second)):
        rst[(time >= start + delay) & (time < start + 10.5e-6)] = 0.0
    return run(time, vdd, rst)


def test_dip_delay_known_answer():
    delays = judge.dip_delays(dip_run(2.0e-6, 2.0e-6))
    # the supply crosses 1.050 V half way down its 100 ns edge
    assert delays == pytest.approx([1.95e-6, 1.95e-6], abs=0.06e-6)


@pytest.mark.parametrize("first, second", [(1.0e-6, 2.5e-6), (2.5e-6, 1.0e-6)])
def test_dip_worst_in_both_orders(first, second):
    assert max(judge.dip_delays(dip_run(first, second))) == pytest.approx(2.45e-6, abs=0.06e-6)


def test_dip_without_assert_fails():
    time, vdd = supply([(0, 1.2), (10e-6, 1.2), (10.1e-6, 0.9), (20e-6, 0.9)])
    with pytest.raises(judge.JudgeError, match="no RESET_N assert"):
        judge.dip_delays(run(time, vdd, vdd.copy()))


# LOW SUPPLY

def test_low_voltage_known_answer():
    time, vdd = supply([(0, 0), (1320e-6, 1.32), (1400e-6, 1.32), (2720e-6, 0)])
    release_v, hold_ratio, fall_v = judge.low_voltage(run(time, vdd, ideal_reset(time, vdd, settle=0)))
    assert release_v == pytest.approx(1.085, abs=0.002)
    assert fall_v == pytest.approx(1.049, abs=0.002)
    assert hold_ratio == 0.0


def test_low_voltage_sees_a_partial_rise():
    time, vdd = supply([(0, 0), (1320e-6, 1.32), (1400e-6, 1.32), (2720e-6, 0)])
    rst = ideal_reset(time, vdd, settle=0)
    rst[(vdd > 0.7) & (vdd < 0.8) & (time < 1000e-6)] *= 0  # keep the edges clean
    rst = np.where((vdd > 0.7) & (vdd < 0.8) & (time < 1000e-6), 0.3 * vdd, rst)
    assert judge.low_voltage(run(time, vdd, rst))[1] == pytest.approx(0.3)


# INPUT

def test_round_trip(tmp_path):
    time, vdd = supply(RAMPS)
    data = judge.load(write(tmp_path, run(time, vdd, ideal_reset(time, vdd))))
    assert judge.function_errors(data, settle=400e-6)[0] == 0


@pytest.mark.parametrize("name, message", [
    ("no_such_waves.txt", "no waveform file"),
    ("waves_garbled.txt", "not a number"),
    ("waves_no_reset.txt", "lacks the columns v\\(reset_n\\)"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(judge.JudgeError, match=message):
        judge.load(CASES / name)


def test_run_that_stopped_early_fails(tmp_path):
    time, vdd = supply(RAMPS)
    data = judge.load(write(tmp_path, run(time, vdd, ideal_reset(time, vdd))))
    judge.check_end(data, 2700e-6)
    with pytest.raises(judge.JudgeError, match="before 5900.00 us"):
        judge.check_end(data, 5900e-6)


def test_main_sums_errors_over_runs(tmp_path, capsys):
    time, vdd = supply(RAMPS)
    good = run(time, vdd, ideal_reset(time, vdd))
    bad = run(time, vdd, np.zeros_like(vdd))      # never released: one missed release
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first, second = write(tmp_path / "a", good), write(tmp_path / "b", bad)
    assert judge.main(["judge.py", "function", f"{first}:2700", f"{second}:2700"]) == 0
    assert capsys.readouterr().out.strip().endswith("errors = 1")
    with pytest.raises(judge.JudgeError, match="before"):
        judge.main(["judge.py", "function", f"{first}:2800"])


def test_repeated_time_is_kept_once_and_falling_time_fails(tmp_path):
    time, vdd = supply(RAMPS)
    data = run(time, vdd, ideal_reset(time, vdd))
    path = write(tmp_path, data)
    lines = path.read_text().splitlines()
    lines.insert(100, lines[100])                     # the same time twice
    path.write_text("\n".join(lines) + "\n")
    assert len(judge.load(path)["time"]) == len(time)
    lines[200], lines[201] = lines[201], lines[200]   # time runs backwards once
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(judge.JudgeError, match="time does not rise"):
        judge.load(path)


# RETENTION CHANNEL

def ret_data(vret_points, delay=1e-6, fall=0.790, rise=0.815, reset_low=(), ret_en_low=()):
    """A retention channel that works, on a steady 1.2 V supply: RET_N follows VRET with
    hysteresis after delay, and is low at once while RESET_N or RET_EN is low."""
    time, vret = supply(vret_points)
    vdd = np.full_like(time, 1.2)
    low = np.zeros(time.shape, bool)
    for begin, end in reset_low:
        low |= (time >= begin) & (time < end)
    off = np.zeros(time.shape, bool)
    for begin, end in ret_en_low:
        off |= (time >= begin) & (time < end)
    ret = np.zeros_like(time)
    state, since = True, None
    for k, (t, v) in enumerate(zip(time, vret)):
        want = v > rise if not state else v > fall
        if want != state:
            since = since if since is not None else t
            if t - since >= delay:
                state, since = want, None
        else:
            since = None
        ret[k] = 1.2 if state and not low[k] and not off[k] else 0.0
    return {"time": time, "v(vdd)": vdd, "v(reset_n)": np.where(low, 0.0, 1.2), "v(en)": vdd,
            "v(vret)": vret, "v(ret_n)": ret, "v(ret_en)": np.where(off, 0.0, 1.2)}


DIP = [(0, 0.9), (20e-6, 0.9), (20.1e-6, 0.70), (40.1e-6, 0.70), (40.2e-6, 0.9), (80e-6, 0.9)]


def test_ret_working_channel_no_errors():
    data = ret_data(DIP, reset_low=[(50e-6, 55e-6)], ret_en_low=[(60e-6, 65e-6)])
    errors, _ = judge.ret_function_errors(data, 10e-6)
    assert errors == 0


def test_ret_delay_known_answer():
    # VRET passes 0.790 V half way down the 100 ns edge; RET_N falls 1 us later
    delay = judge.ret_dip_delay(ret_data(DIP), 10e-6)
    assert delay == pytest.approx(1.05e-6, abs=0.11e-6)
    with pytest.raises(judge.JudgeError, match="never fell"):
        judge.ret_dip_delay(ret_data(DIP), 50e-6)


def test_ret_stuck_high_and_stuck_low_are_errors():
    data = ret_data(DIP)
    stuck_high = dict(data, **{"v(ret_n)": np.full_like(data["time"], 1.2)})
    errors, lines = judge.ret_function_errors(stuck_high, 10e-6)
    assert errors == 1 and "must be held" in lines[-1]
    stuck_low = dict(data, **{"v(ret_n)": np.where(data["time"] < 60e-6, data["v(ret_n)"], 0.0)})
    errors, lines = judge.ret_function_errors(stuck_low, 10e-6)
    assert errors == 1 and "must be released" in lines[-1]


def test_ret_ignores_reset_low():
    # RET_N left high while RESET_N is low is an error
    data = ret_data(DIP, reset_low=[(50e-6, 55e-6)])
    data["v(ret_n)"] = np.where((data["time"] >= 50e-6) & (data["time"] < 55e-6), 1.2, data["v(ret_n)"])
    errors, _ = judge.ret_function_errors(data, 10e-6)
    assert errors == 1


def test_crosstalk_counts():
    time = np.arange(0, 100e-6, STEP)
    vdd = np.full_like(time, 1.06)
    ret = np.where((time // 10e-6) % 2 == 0, 1.06, 0.0)
    reset = np.where((time > 70e-6) & (time < 72e-6), 0.0, 1.06)
    vref = 0.414 + np.where((time > 33e-6) & (time < 33.3e-6), 0.002, 0.0) \
        - np.where((time > 44e-6) & (time < 44.3e-6), 0.003, 0.0)
    data = {"time": time, "v(vdd)": vdd, "v(reset_n)": reset, "v(vret)": vdd,
            "v(ret_n)": ret, "v(xdut.vref)": vref}
    reset_edges, ret_edges, excursion = judge.crosstalk(data, 5e-6)
    assert reset_edges == 2
    assert ret_edges == 9
    # edges before the start or after the end are not counted; RESET_N low at the start fails
    assert judge.crosstalk(data, 69e-6)[0] == 2
    assert judge.crosstalk(data, 73e-6)[0] == 0
    assert judge.crosstalk(data, 5e-6, 60e-6)[:2] == (0, 5)
    with pytest.raises(judge.JudgeError, match="not released"):
        judge.crosstalk(data, 71e-6)
    assert excursion == pytest.approx(0.003, abs=1e-6)
    # the window's own excursion: 2 mV up to 40 us
    assert judge.crosstalk(data, 5e-6, 40e-6)[2] == pytest.approx(0.002, abs=1e-6)
    # the larger excursion wins whichever sign it has
    data["v(xdut.vref)"] = 0.414 - (vref - 0.414)
    assert judge.crosstalk(data, 5e-6)[2] == pytest.approx(0.003, abs=1e-6)


def test_enable_hold_and_release_known_answer():
    # RET_EN low until 20 us and from 40 to 60 us; RET_N released 1 us after each rise
    data = ret_data([(0, 0.9), (100e-6, 0.9)], ret_en_low=[(0, 20e-6), (40e-6, 60e-6)])
    data["v(ret_n)"] = np.where((data["time"] >= 20e-6) & (data["time"] < 21e-6), 0.0, data["v(ret_n)"])
    data["v(ret_n)"] = np.where((data["time"] >= 60e-6) & (data["time"] < 61.5e-6), 0.0, data["v(ret_n)"])
    assert judge.enable_hold(data, [(1e-6, 19e-6), (41e-6, 59e-6)]) == 0.0
    assert judge.enable_hold(data, [(1e-6, 19e-6), (41e-6, 62e-6)]) == pytest.approx(1.0)
    assert judge.enable_release(data, 10e-6) == pytest.approx(1.0e-6, abs=0.11e-6)
    assert judge.enable_release(data, 30e-6) == pytest.approx(1.5e-6, abs=0.11e-6)
    with pytest.raises(judge.JudgeError, match="never rises"):
        judge.enable_release(data, 70e-6)
    with pytest.raises(judge.JudgeError, match="too few samples"):
        judge.enable_hold(data, [(200e-6, 300e-6)])


def test_enable_release_missing_fails():
    data = ret_data([(0, 0.9), (100e-6, 0.9)], ret_en_low=[(0, 20e-6)])
    data["v(ret_n)"] = np.zeros_like(data["time"])
    with pytest.raises(judge.JudgeError, match="not released after RET_EN"):
        judge.enable_release(data, 10e-6)


def test_windows_garbled_fails():
    windows = judge._windows("110:130,140:155", "--hold-us")
    assert np.allclose(windows, [(110e-6, 130e-6), (140e-6, 155e-6)], rtol=0, atol=1e-12)
    for bad in ("110-130", "130:110", "110:x", ""):
        with pytest.raises(judge.JudgeError, match="--hold-us"):
            judge._windows(bad, "--hold-us")


def write_ret(path, data):
    names = ["time"] + [name for name in judge.RET_NAMES + ("v(xdut.vref)",) if name in data]
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    return path


def test_ret_main_enable_and_crosstalk(tmp_path, capsys):
    # RET_EN low to 20 us; VRET dips at 30 us; VRET toggles ten times from 50 us; RET_EN low 160 to 170 us
    points = [(0, 0.9), (30e-6, 0.9), (30.1e-6, 0.70), (40e-6, 0.70), (40.1e-6, 0.9)]
    for k in range(10):
        d = 50e-6 + 10e-6 * k
        points += [(d, 0.9), (d + 0.1e-6, 0.70), (d + 5e-6, 0.70), (d + 5.1e-6, 0.9)]
    points += [(200e-6, 0.9)]
    data = ret_data(points, ret_en_low=[(0, 20e-6), (160e-6, 170e-6)])
    data["v(xdut.vref)"] = 0.414 + np.where((data["time"] > 165e-6) & (data["time"] < 166e-6), 0.0012, 0.0)
    path = write_ret(tmp_path / "ret.txt", data)
    args = ["judge.py", "ret", f"{path}:200:25", "--settle-us", "5", "--hold-us", "2:19",
            "--release-us", "10", "--crosstalk-us", "48:155:200"]
    assert judge.main(args) == 0
    out = capsys.readouterr().out
    assert "enable_ratio = 0.00000" in out
    assert "enable_release_us = 0." in out or "enable_release_us = 1." in out
    assert "reset_edges = 0" in out
    assert "vref_toggle_mv = 0.0000" in out and "vref_enable_mv = 1.2000" in out
    # a run without VREF, a garbled window and too few toggles fail
    with pytest.raises(judge.JudgeError, match="lacks"):
        judge.main(args[:2] + [str(write_ret(tmp_path / "novref.txt", {k: v for k, v in data.items()
                                                                         if k != "v(xdut.vref)"}))] + args[3:])
    with pytest.raises(judge.JudgeError, match="TOGGLES:ENABLE:END"):
        judge.main(args[:-1] + ["48:155"])
    with pytest.raises(judge.JudgeError, match="fewer than the 20"):
        judge.main(args[:-1] + ["100:155:200"])
    with pytest.raises(SystemExit):
        judge.main(["judge.py", "function", str(path), "--hold-us", "2:19"])


def test_ret_garbled_file_fails(tmp_path):
    path = tmp_path / "ret.txt"
    path.write_text("time v(vdd) v(reset_n)\n0 1.2 1.2\n")
    with pytest.raises(judge.JudgeError, match="lacks"):
        judge.load(path, judge.RET_NAMES)
