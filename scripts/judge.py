"""Judges RESET_N against the supply in a whole-supervisor run written by ngspice's wrdata."""

import os
import sys
from pathlib import Path

import numpy as np

VMIN = 0.6           # below this supply nothing is promised
FALL_LOW = 1.025     # lowest falling threshold the specification allows
RISE_HIGH = 1.135    # highest rising threshold: 1.075 V plus 60 mV of hysteresis
TRIP = 1.050         # the supply level that starts the detection delay
DELAY = 3e-6         # detection delay allowed after the supply falls through TRIP
EN_DELAY = 1e-6      # RESET_N must follow EN low within this time
HOLD_RATIO = 0.1     # RESET_N at most this share of the supply while held

# RETENTION CHANNEL
RET_FALL_LOW = 0.770   # lowest falling threshold on VRET after programming
RET_RISE_HIGH = 0.850  # highest rising threshold on VRET
RET_TRIP = 0.790       # the VRET level that starts the retention detection delay
RET_NAMES = ("v(vdd)", "v(reset_n)", "v(en)", "v(vret)", "v(ret_n)", "v(ret_en)")


class JudgeError(Exception):
    pass


# DATA

def load(path, names=("v(vdd)", "v(reset_n)", "v(en)")):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise JudgeError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise JudgeError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in ("time",) + tuple(names) if name not in header]
    if missing:
        raise JudgeError(f"{path} lacks the columns {' '.join(missing)}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise JudgeError(f"{path} holds a value that is not a number: {error}") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(header):
        raise JudgeError(f"{path} has too few rows or ragged rows")
    step = np.diff(table[:, header.index("time")])
    if np.any(step < 0):
        raise JudgeError(f"{path}: time does not rise")
    # ngspice's smallest steps can print the same time twice; keep the later sample
    table = table[np.append(step > 0, True)]
    return {name: table[:, header.index(name)] for name in ("time",) + tuple(names)}


def crossings(time, signal, level, direction):
    """Times at which signal crosses level (arrays or scalar), rising (+1) or falling (-1)."""
    above = (signal - level) > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for k in index:
        rising = above[k + 1]
        if (direction > 0) != bool(rising):
            continue
        d0, d1 = (signal - level)[k], (signal - level)[k + 1]
        result.append(time[k] + (time[k + 1] - time[k]) * d0 / (d0 - d1))
    return result


def reset_edges(data):
    """RESET_N crossing half the supply, with the supply at that instant."""
    time, vdd, rst = data["time"], data["v(vdd)"], data["v(reset_n)"]
    live = vdd > 0.3
    margin = np.where(live, rst - 0.5 * vdd, -1.0)
    edges = [(t, "release") for t in crossings(time, margin, 0.0, +1)]
    edges += [(t, "assert") for t in crossings(time, margin, 0.0, -1)]
    return sorted((t, kind, float(np.interp(t, time, vdd))) for t, kind in edges)


# FUNCTION

def _since(time, events, window):
    """True where the latest of events lies within window before the sample."""
    mark = np.full(time.shape, -np.inf)
    for t in events:
        mark = np.where(time >= t, np.maximum(mark, t), mark)
    return time - mark <= window


def _held_for(time, condition, duration):
    """True where condition has held without a break for at least duration."""
    start = np.full(time.shape, np.nan)
    begun = None
    for k, ok in enumerate(condition):
        if ok and begun is None:
            begun = time[k]
        if not ok:
            begun = None
        start[k] = np.nan if begun is None else begun
    return np.nan_to_num(time - start, nan=-1.0) >= duration


def _intervals(time, flags):
    runs, begun = [], None
    for k, bad in enumerate(flags):
        if bad and begun is None:
            begun = k
        if not bad and begun is not None:
            runs.append((time[begun], time[k - 1]))
            begun = None
    if begun is not None:
        runs.append((time[begun], time[-1]))
    return runs


def function_errors(data, settle):
    """Missed and false events of RESET_N: (errors, lines to print).

    RESET_N must be under 0.1 of the supply wherever the supply is at least VMIN and either EN has
    been low for EN_DELAY or the supply has been under FALL_LOW for longer than DELAY since it last
    fell through TRIP. It must be above half the supply wherever EN and a supply above RISE_HIGH
    have both held for settle seconds.
    """
    time, vdd, rst, en = data["time"], data["v(vdd)"], data["v(reset_n)"], data["v(en)"]
    enabled = en > 0.5 * vdd
    disabled_long = _held_for(time, ~enabled, EN_DELAY)
    fell = crossings(time, vdd, TRIP, -1)
    low_supply = (vdd < FALL_LOW) & ~_since(time, fell, DELAY)
    must_low = (vdd >= VMIN) & (disabled_long | low_supply)
    must_high = _held_for(time, enabled & (vdd > RISE_HIGH), settle)

    lines = []
    for t, kind, volts in reset_edges(data):
        lines.append(f"* event: RESET_N {kind} at {t * 1e6:.2f} us, VDD {volts:.4f} V")
    errors = 0
    for begin, end in _intervals(time, must_low & (rst > HOLD_RATIO * vdd)):
        errors += 1
        lines.append(f"* error: RESET_N high while it must be held, {begin * 1e6:.2f} to {end * 1e6:.2f} us")
    for begin, end in _intervals(time, must_high & (rst < 0.5 * vdd)):
        errors += 1
        lines.append(f"* error: RESET_N low while it must be released, {begin * 1e6:.2f} to {end * 1e6:.2f} us")
    return errors, lines


def dip_delays(data):
    """Detection delay of each supply fall through TRIP: to RESET_N crossing half the supply."""
    asserts = [t for t, kind, _ in reset_edges(data) if kind == "assert"]
    delays = []
    for t in crossings(data["time"], data["v(vdd)"], TRIP, -1):
        later = [a for a in asserts if a >= t - 1e-9]
        if not later:
            raise JudgeError(f"no RESET_N assert after the supply fell through {TRIP} V at {t * 1e6:.2f} us")
        delays.append(later[0] - t)
    if not delays:
        raise JudgeError(f"the supply never fell through {TRIP} V")
    return delays


# RETENTION CHANNEL

def ret_edges(data):
    """RET_N crossing half the supply, with VRET at that instant."""
    time, vdd, ret = data["time"], data["v(vdd)"], data["v(ret_n)"]
    margin = np.where(vdd > 0.3, ret - 0.5 * vdd, -1.0)
    edges = [(t, "release") for t in crossings(time, margin, 0.0, +1)]
    edges += [(t, "assert") for t in crossings(time, margin, 0.0, -1)]
    return sorted((t, kind, float(np.interp(t, time, data["v(vret)"]))) for t, kind in edges)


def ret_function_errors(data, settle):
    """Missed and false events of RET_N: (errors, lines to print).

    RET_N must be under 0.1 of the supply wherever the supply is at least VMIN and EN, RET_EN or
    RESET_N has been low for EN_DELAY, or VRET has been under RET_FALL_LOW for longer than DELAY
    since it last fell through RET_TRIP. It must be above half the supply wherever EN, RET_EN,
    RESET_N released and VRET above RET_RISE_HIGH have all held for settle seconds.
    """
    time, vdd, vret = data["time"], data["v(vdd)"], data["v(vret)"]
    ret = data["v(ret_n)"]
    enabled = (data["v(en)"] > 0.5 * vdd) & (data["v(ret_en)"] > 0.5 * vdd)
    released = data["v(reset_n)"] > 0.5 * vdd
    off_long = _held_for(time, ~enabled, EN_DELAY) | _held_for(time, ~released, EN_DELAY)
    fell = crossings(time, vret, RET_TRIP, -1)
    low_rail = (vret < RET_FALL_LOW) & ~_since(time, fell, DELAY)
    must_low = (vdd >= VMIN) & (off_long | low_rail)
    must_high = _held_for(time, enabled & released & (vret > RET_RISE_HIGH), settle)

    lines = [f"* event: RET_N {kind} at {t * 1e6:.2f} us, VRET {volts:.4f} V"
             for t, kind, volts in ret_edges(data)]
    errors = 0
    for begin, end in _intervals(time, must_low & (ret > HOLD_RATIO * vdd)):
        errors += 1
        lines.append(f"* error: RET_N high while it must be held, {begin * 1e6:.2f} to {end * 1e6:.2f} us")
    for begin, end in _intervals(time, must_high & (ret < 0.5 * vdd)):
        errors += 1
        lines.append(f"* error: RET_N low while it must be released, {begin * 1e6:.2f} to {end * 1e6:.2f} us")
    if not np.any(must_high):
        raise JudgeError("RET_N is never due to be released in this run")
    return errors, lines


def ret_dip_delay(data, after):
    """Detection delay of the first VRET fall through RET_TRIP at or after 'after' seconds."""
    falls = [t for t in crossings(data["time"], data["v(vret)"], RET_TRIP, -1) if t >= after]
    if not falls:
        raise JudgeError(f"VRET never fell through {RET_TRIP} V after {after * 1e6:.2f} us")
    asserts = [t for t, kind, _ in ret_edges(data) if kind == "assert" and t >= falls[0] - 1e-9]
    if not asserts:
        raise JudgeError(f"no RET_N assert after VRET fell through {RET_TRIP} V at {falls[0] * 1e6:.2f} us")
    return asserts[0] - falls[0]


def crosstalk(data, start, end=None):
    """(RESET_N edges, RET_N edges, largest VREF excursion from its value at start, in volts)
    from start to end (the run's end if None). RESET_N must be released at start."""
    time = data["time"]
    end = time[-1] if end is None else end
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise JudgeError(f"the run has too few samples from {start * 1e6:.2f} to {end * 1e6:.2f} us")
    if np.interp(start, time, data["v(reset_n)"]) < 0.5 * np.interp(start, time, data["v(vdd)"]):
        raise JudgeError(f"RESET_N is not released at {start * 1e6:.2f} us")
    reset = len([t for t, _, _ in reset_edges(data) if start <= t <= end])
    ret = len([t for t, _, _ in ret_edges(data) if start <= t <= end])
    vref = data["v(xdut.vref)"]
    excursion = float(np.max(np.abs(vref[inside] - np.interp(start, time, vref))))
    return reset, ret, excursion


def enable_hold(data, windows):
    """Highest RET_N over the supply inside the windows [(begin, end), ...] in seconds."""
    time = data["time"]
    ratios = []
    for begin, end in windows:
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise JudgeError(f"the run has too few samples from {begin * 1e6:.2f} to {end * 1e6:.2f} us")
        ratios.append(float(np.max(data["v(ret_n)"][inside] / data["v(vdd)"][inside])))
    if not ratios:
        raise JudgeError("no enable window to judge")
    return max(ratios)


def enable_release(data, after):
    """Time from RET_EN rising through half the supply, at or after 'after' seconds, to RET_N's
    next release."""
    time, vdd = data["time"], data["v(vdd)"]
    rises = [t for t in crossings(time, data["v(ret_en)"] - 0.5 * vdd, 0.0, +1) if t >= after]
    if not rises:
        raise JudgeError(f"RET_EN never rises after {after * 1e6:.2f} us")
    releases = [t for t, kind, _ in ret_edges(data) if kind == "release" and t >= rises[0]]
    if not releases:
        raise JudgeError(f"RET_N is not released after RET_EN rose at {rises[0] * 1e6:.2f} us")
    return releases[0] - rises[0]


def _windows(text, option):
    """'A:B,C:D' in microseconds as [(A, B), (C, D)] in seconds."""
    try:
        pairs = [[float(one) * 1e-6 for one in part.split(":")] for part in text.split(",")]
    except ValueError:
        raise JudgeError(f"{option} needs BEGIN:END pairs in microseconds, not {text!r}") from None
    if not pairs or any(len(pair) != 2 or pair[1] <= pair[0] for pair in pairs):
        raise JudgeError(f"{option} needs BEGIN:END pairs in microseconds, not {text!r}")
    return [tuple(pair) for pair in pairs]


# LOW SUPPLY

def low_voltage(data):
    """(release_v, hold_ratio, fall_v) of a slow ramp from 0 up to the top and back down.

    release_v is the supply at the first release. hold_ratio is the highest RESET_N over the supply
    while the supply lies between VMIN and the falling threshold of the same run, on the way up and
    on the way down once the falling edge has passed.
    """
    time, vdd, rst = data["time"], data["v(vdd)"], data["v(reset_n)"]
    edges = reset_edges(data)
    releases = [e for e in edges if e[1] == "release"]
    asserts = [e for e in edges if e[1] == "assert"]
    if not releases:
        raise JudgeError("RESET_N was never released")
    if not asserts:
        raise JudgeError("RESET_N never fell on the way down")
    release_t, _, release_v = releases[0]
    fall_t, _, fall_v = asserts[-1]
    if fall_t < release_t:
        raise JudgeError("the last assert comes before the first release")
    settled = _since(time, [fall_t], 5e-6)
    judged = (vdd >= VMIN) & (vdd <= fall_v) & ~settled & ((time < release_t) | (time > fall_t))
    if not np.any(judged):
        raise JudgeError("no sample lies between VMIN and the falling threshold")
    hold_ratio = float(np.max(rst[judged] / vdd[judged]))
    return release_v, hold_ratio, fall_v


def check_end(data, end):
    """A run that stopped early (a simulator error) must not be judged on its first part."""
    if end is not None and data["time"][-1] < end * (1 - 1e-6):
        raise JudgeError(f"the run ends at {data['time'][-1] * 1e6:.2f} us, before {end * 1e6:.2f} us")


def _take_seconds(args, option, default):
    """Removes 'option N' (N in microseconds) from args and returns N in seconds, or default."""
    if option not in args:
        return default
    k = args.index(option)
    value = float(args[k + 1]) * 1e-6
    del args[k:k + 2]
    return value


def main(argv):
    modes = ("function", "dip", "lv", "ret")
    if len(argv) < 2 or argv[1] not in modes:
        raise SystemExit("usage: judge.py function|dip|lv|ret [WAVES[:END_US] ...] [--settle-us N] "
                         "[--end-us N] [--dip-us N] [--hold-us A:B,...] [--release-us N] "
                         "[--crosstalk-us A:B:C]")
    mode = argv[1]
    args = argv[2:]
    end = _take_seconds(args, "--end-us", None)
    settle = _take_seconds(args, "--settle-us", 400e-6)
    dip = _take_seconds(args, "--dip-us", None)
    texts = {}
    for option in ("--hold-us", "--release-us", "--crosstalk-us"):
        if option in args:
            k = args.index(option)
            if k + 1 >= len(args):
                raise SystemExit(f"judge.py: {option} needs a value")
            texts[option] = args[k + 1]
            del args[k:k + 2]
    if texts and mode != "ret":
        raise SystemExit("judge.py: --hold-us, --release-us and --crosstalk-us are for ret")
    holds = _windows(texts["--hold-us"], "--hold-us") if "--hold-us" in texts else None
    release = float(texts["--release-us"]) * 1e-6 if "--release-us" in texts else None
    talk = None
    if "--crosstalk-us" in texts:
        try:
            talk = [float(one) * 1e-6 for one in texts["--crosstalk-us"].split(":")]
        except ValueError:
            talk = []
        if len(talk) != 3 or not talk[0] < talk[1] < talk[2]:
            raise JudgeError(f"--crosstalk-us needs TOGGLES:ENABLE:END in microseconds, "
                             f"not {texts['--crosstalk-us']!r}")
    paths = args or [str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "waves.txt")]
    if mode not in ("function", "ret") and len(paths) != 1:
        raise SystemExit("judge.py: dip and lv judge one run")
    if (holds or release is not None or talk) and len(paths) != 1:
        raise SystemExit("judge.py: --hold-us, --release-us and --crosstalk-us judge one run")
    total = 0
    delays = []
    for item in paths:
        # WAVES or WAVES:END_US, the time at which that run must end; for ret also
        # WAVES:END_US:DIP_US, the run whose VRET dip after DIP_US gives the detection delay
        path, _, end_us = item.partition(":")
        end_us, _, dip_us = end_us.partition(":")
        if dip_us:
            if mode != "ret":
                raise SystemExit("judge.py: only ret takes a dip time in a run's name")
            dip = float(dip_us) * 1e-6
        if mode == "ret":
            data = load(path, RET_NAMES + (("v(xdut.vref)",) if talk else ()))
        else:
            data = load(path)
        check_end(data, float(end_us) * 1e-6 if end_us else end)
        if mode == "ret":
            errors, lines = ret_function_errors(data, settle)
            print(f"* run {Path(path).name}")
            print("\n".join(lines))
            total += errors
            if dip_us:
                delays.append(ret_dip_delay(data, dip))
            if holds:
                print(f"enable_ratio = {enable_hold(data, holds):.5f}")
            if release is not None:
                print(f"enable_release_us = {enable_release(data, release) * 1e6:.4f}")
            if talk:
                reset, ret, excursion = crosstalk(data, talk[0], talk[1])
                if ret < 20:
                    raise JudgeError(f"RET_N switched {ret} times, fewer than the 20 that VRET's ten toggles ask")
                reset_en, _, excursion_en = crosstalk(data, talk[1], talk[2])
                print(f"* RET_N edges while VRET toggles: {ret}")
                print(f"reset_edges = {reset + reset_en}")
                print(f"vref_toggle_mv = {excursion * 1e3:.4f}")
                print(f"vref_enable_mv = {excursion_en * 1e3:.4f}")
        elif mode == "function":
            errors, lines = function_errors(data, settle)
            print(f"* run {Path(path).name}")
            print("\n".join(lines))
            total += errors
        elif argv[1] == "dip":
            delays = dip_delays(data)
            for k, delay in enumerate(delays):
                print(f"* dip {k + 1}: {delay * 1e6:.3f} us")
            print(f"delay_us = {max(delays) * 1e6:.4f}")
        else:
            release_v, hold_ratio, fall_v = low_voltage(data)
            print(f"release_v = {release_v:.5f}")
            print(f"hold_ratio = {hold_ratio:.5f}")
            print(f"* falling threshold of the run: {fall_v:.5f} V")
    if mode in ("function", "ret"):
        print(f"errors = {total}")
    if mode == "ret":
        if len(delays) != 1:
            raise JudgeError(f"{len(delays)} runs name a VRET dip; ret needs exactly one")
        print(f"delay_us = {delays[0] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except JudgeError as error:
        print(f"judge.py: {error}", file=sys.stderr)
        sys.exit(1)
