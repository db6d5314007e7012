"""Plots VDD, HOLD_N and RESET_N of the supervisor bench's runs (wrdata files from
benches/supervisor/*.sp), placed one after the other on one time axis.

Usage: plot_supervisor.py PNG WAVES [WAVES ...]
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_supervisor.py PNG WAVES [WAVES ...]")
    parts, offset = [], 0.0
    for path in argv[2:]:
        lines = open(path).read().splitlines()
        header = lines[0].split()
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
        part = {name: data[:, header.index(name)] for name in header}
        part["time"] = part["time"] + offset
        offset = part["time"][-1]
        parts.append(part)
    column = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
    time = column["time"] * 1e3
    fig, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 5))
    for axis, name, label in zip(axes, ("v(vdd)", "v(xdut.hold_n)", "v(reset_n)"), ("VDD", "HOLD_N", "RESET_N")):
        axis.plot(time, column[name], linewidth=0.8)
        axis.set_ylabel(f"{label} (V)")
        axis.set_ylim(-0.1, 1.4)
        axis.grid(True, linewidth=0.3)
    axes[0].plot(time, column["v(en)"], linewidth=0.6, linestyle="--", label="EN")
    axes[0].legend(loc="lower right", fontsize=7)
    axes[-1].set_xlabel("time (ms)")
    fig.suptitle("assurebor supervisor bench, its four runs end to end, tt", fontsize=10)
    fig.tight_layout()
    for part in parts[1:]:
        for axis in axes:
            axis.axvline(part["time"][0] * 1e3, color="grey", linewidth=0.5, linestyle=":")
    fig.savefig(argv[1], dpi=80)


if __name__ == "__main__":
    main(sys.argv)
