"""Datasheet curves of the whole supervisor, simulated on the netlists and headers of a sign-off run.

Usage: curves.py RUN OUT
  RUN  a sign-off run's folder, build/signoff/assurebor (its trimmed, trim_sweep and supervisor
       benches give each corner's header, netlist and trimmed code)
  OUT  folder for the PNGs and curves.csv

Runs here (ngspice, one thread each, four at a time): the threshold deck at the corner's code
at eight temperatures for tt, slow and fast; benches/curves/dip_depth.sp at five dip depths and
benches/curves/iq_supply.sp, both at tt. Read from RUN without a new run: the 32-code sweep
(trim_sweep) and the 1 ms ramps of the supervisor bench at tt.
"""
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

ROOT = trim.ROOT
CORNERS = ("tt", "slow", "fast")
TEMPS = (-40, -20, 0, 27, 50, 75, 100, 125)
DEPTHS = (1.00, 0.95, 0.90, 0.80, 0.70)
TRIP_V = 1.050


class CurveError(Exception):
    pass


# INPUTS FROM THE SIGN-OFF RUN
def corner_setup(run, corner):
    """(header text, netlist path, trimmed code) of a corner from the trimmed bench's 27 C run."""
    folder = Path(run) / "spec" / "trimmed" / f"{corner}_temp_27"
    header, netlist, log = folder / "header.spice", folder / "cells.spice", folder / "command.log"
    for path in (header, netlist, log):
        if not path.is_file():
            raise CurveError(f"{path} is missing; run the sign-off first")
    codes = re.findall(r"(?m)^code = (\d+)\s*$", log.read_text())
    if len(codes) != 1:
        raise CurveError(f"{log} gives {len(codes)} trimmed codes, expected one")
    return header.read_text(), netlist, int(codes[0])


def sweep_table(run):
    """{code: falling threshold} from the trim_sweep bench at tt."""
    log = Path(run) / "spec" / "trim_sweep" / "tt" / "command.log"
    if not log.is_file():
        raise CurveError(f"{log} is missing")
    table = {int(c): float(v) for c, v in re.findall(r"(?m)^\* code\s+(\d+): (\S+) V", log.read_text())}
    if sorted(table) != list(range(trim.CODES)):
        raise CurveError(f"{log} lacks codes {sorted(set(range(trim.CODES)) - set(table))}")
    return table


def read_waves(path):
    """Columns of an ngspice wrdata file with vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise CurveError(f"{path} is not a wrdata table")
    data = np.array([[float(x) for x in row] for row in rows])
    if data.ndim != 2:
        raise CurveError(f"{path} is not a wrdata table")
    return {name: data[:, i] for i, name in enumerate(names)}


# MEASURES
def crossing(time, wave, level, falling, after=0.0):
    """First time after `after` at which wave crosses level in the given direction (linear)."""
    sign = -1 if falling else 1
    above = sign * (wave - level) > 0
    for i in range(1, len(time)):
        if time[i] > after and above[i] and not above[i - 1]:
            t0, t1, w0, w1 = time[i - 1], time[i], wave[i - 1], wave[i]
            return t0 + (level - w0) * (t1 - t0) / (w1 - w0)
    raise CurveError(f"no {'falling' if falling else 'rising'} crossing of {level} after {after}")


def dip_delay(waves, t_dip):
    """VDD falling through 1.050 V to RESET_N falling through half the supply, in seconds."""
    time, vdd, reset = waves["time"], waves["v(vdd)"], waves["v(reset_n)"]
    t_vdd = crossing(time, vdd, TRIP_V, falling=True, after=t_dip)
    t_rst = crossing(time, reset - 0.5 * vdd, 0.0, falling=True, after=t_dip)
    if t_rst < t_vdd:
        raise CurveError("RESET_N fell before VDD crossed 1.050 V")
    return t_rst - t_vdd


def step_means(time, value, edges):
    """Mean of value over each window (start, end)."""
    means = []
    for start, end in edges:
        pick = (time >= start) & (time <= end)
        if pick.sum() < 2:
            raise CurveError(f"no points between {start} and {end}")
        means.append(float(np.trapezoid(value[pick], time[pick]) / (time[pick][-1] - time[pick][0])))
    return means


# RUNS
def run_deck(template, header, netlist, code, folder, stem, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + osdi_lines())
    text = template.replace("@EXTRA@", extra)
    return trim.simulate(text, header, netlist, code, folder, stem)


def osdi_lines():
    osdi = Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    names = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
    missing = [n for n in names if not (osdi / f"{n}.osdi").is_file()]
    if missing:
        raise CurveError(f"the kit's OSDI models {missing} are missing under {osdi}")
    return "set ng_nomodcheck\n" + "".join(f"osdi {osdi}/{n}.osdi\n" for n in names)


def temperature_runs(run, work):
    threshold = (ROOT / "benches" / "threshold.sp").read_text()
    jobs = []
    for corner in CORNERS:
        header, netlist, code = corner_setup(run, corner)
        for temp in TEMPS:
            folder = work / f"temp_{corner}_{temp}"
            jobs.append((corner, temp, code, threshold, trim.header_at(header, temp), netlist, folder))

    # a point whose run stops is kept as missing, named in curves.csv and the datasheet
    def one(job):
        corner, temp, code, template, header, netlist, folder = job
        try:
            log = run_deck(template, header, netlist, code, folder, "threshold")
        except trim.TrimError as error:
            print(f"* {corner} {temp} C: no threshold ({error})")
            return corner, temp, code, None, None
        return corner, temp, code, trim.parse_value(log, "fall_v"), trim.parse_value(log, "rise_v")

    with ThreadPoolExecutor(4) as pool:
        return list(pool.map(one, jobs))


def dip_runs(run, work):
    template = (ROOT / "benches" / "curves" / "dip_depth.sp").read_text()
    header, netlist, code = corner_setup(run, "tt")

    def one(depth):
        folder = work / f"dip_{depth:.2f}"
        run_deck(template, header, netlist, code, folder, "dip", f".param depth={depth}")
        return depth, dip_delay(read_waves(folder / "waves.txt"), 300e-6)

    with ThreadPoolExecutor(4) as pool:
        return list(pool.map(one, DEPTHS))


IQ_LEVELS = (1.32, 1.26, 1.20, 1.14, 1.08, 1.02, 0.96, 0.90)


def iq_run(run, work):
    header, netlist, code = corner_setup(run, "tt")
    folder = work / "iq_supply"
    run_deck((ROOT / "benches" / "curves" / "iq_supply.sp").read_text(), header, netlist, code, folder, "iq")
    waves = read_waves(folder / "waves.txt")
    # level k ends at 300 + 50 k us; the mean is taken over its last 30 us
    edges = [(270e-6 + 50e-6 * k, 300e-6 + 50e-6 * k) for k in range(len(IQ_LEVELS))]
    currents = step_means(waves["time"], waves["i(vi)"], edges)
    released = step_means(waves["time"], waves["v(reset_n)"] / np.maximum(waves["v(vdd)"], 1e-3), edges)
    return [(v, i * 1e6, r > 0.5) for v, i, r in zip(IQ_LEVELS, currents, released)]


# PLOTS
def small_figure():
    return plt.subplots(figsize=(5, 3.2), dpi=100)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_all(out, temps, table, dips, iq, ramps):
    fig, ax = small_figure()
    for corner in CORNERS:
        rows = sorted((t, f) for c, t, _, f, _ in temps if c == corner and f is not None)
        ax.plot([t for t, _ in rows], [f * 1e3 for _, f in rows], marker="o", label=corner)
    ax.axhspan(1025, 1075, color="0.9", zorder=0)
    ax.set(xlabel="temperature (C)", ylabel="falling threshold (mV)", title="Trimmed threshold")
    ax.legend()
    save(fig, out / "curve_threshold_temp.png")

    fig, ax = small_figure()
    for corner in CORNERS:
        rows = sorted((t, (r - f) * 1e3) for c, t, _, f, r in temps if c == corner and f is not None)
        ax.plot([t for t, _ in rows], [h for _, h in rows], marker="o", label=corner)
    ax.set(xlabel="temperature (C)", ylabel="hysteresis (mV)", title="Hysteresis at the trimmed code")
    ax.legend()
    save(fig, out / "curve_hysteresis_temp.png")

    fig, ax = small_figure()
    ax.plot(sorted(table), [table[c] for c in sorted(table)], marker=".")
    ax.axhline(TRIP_V, color="0.6", linewidth=0.8)
    ax.set(xlabel="trim code", ylabel="falling threshold (V)", title="Trim transfer, tt")
    save(fig, out / "curve_trim.png")

    fig, ax = small_figure()
    ax.plot([d for d, _ in dips], [t * 1e6 for _, t in dips], marker="o")
    ax.axhline(3.0, color="0.6", linewidth=0.8)
    ax.set(xlabel="dip bottom (V)", ylabel="detection delay (us)", title="Detection delay, tt")
    save(fig, out / "curve_delay_depth.png")

    fig, ax = small_figure()
    ax.plot([v for v, _, _ in iq], [i for _, i, _ in iq], marker="o")
    ax.set(xlabel="VDD (V)", ylabel="supply current (uA)", title="Quiescent current, tt (falling steps)")
    save(fig, out / "curve_iq.png")

    fig, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for ax, (name, waves) in zip(axes, ramps):
        ax.plot(waves["time"] * 1e3, waves["v(vdd)"], label="VDD", linewidth=0.8)
        ax.plot(waves["time"] * 1e3, waves["v(reset_n)"], label="RESET_N", linewidth=0.8)
        ax.set(xlabel="time (ms)", ylabel="V", title=name)
    axes[0].legend()
    save(fig, out / "curve_ramp.png")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    run, out = Path(argv[1]), Path(argv[2])
    work = ROOT / "build" / "curves"
    out.mkdir(parents=True, exist_ok=True)
    try:
        table = sweep_table(run)
        ramps = [(f"1 ms ramp {way}, tt", read_waves(run / "spec" / "supervisor" / "tt" / f"ramp_1ms_{way}.txt"))
                 for way in ("up", "down")]
        temps = temperature_runs(run, work)
        dips = dip_runs(run, work)
        iq = iq_run(run, work)
    except (CurveError, trim.TrimError) as error:
        raise SystemExit(f"curves.py: {error}")
    plot_all(out, temps, table, dips, iq, ramps)
    with open(out / "curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["curve", "corner", "x", "y", "unit"])
        for corner, temp, code, fall, rise in temps:
            if fall is None:
                writer.writerow(["fall_v", f"{corner} code {code}", temp, "stopped", "V"])
                continue
            writer.writerow(["fall_v", f"{corner} code {code}", temp, f"{fall:.6g}", "V"])
            writer.writerow(["hyst_mv", f"{corner} code {code}", temp, f"{(rise - fall) * 1e3:.4g}", "mV"])
        for depth, delay in dips:
            writer.writerow(["delay_us", "tt", depth, f"{delay * 1e6:.4g}", "us"])
        for vdd, current, released in iq:
            writer.writerow(["idd_ua", "tt released" if released else "tt in reset", vdd, f"{current:.4g}", "uA"])
    print(f"curves in {out}")


if __name__ == "__main__":
    main(sys.argv)
