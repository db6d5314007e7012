"""Tap lengths of bor_divider_ret from its measured tap-ratio table (ret_divider_dc)."""

import re
import sys
from pathlib import Path

import numpy as np

from tune_divider import CODES, TuneError, below, length_for, ohms, read_lengths, total, write_lengths


# TABLE

def read_ratios(text):
    """(low, high): tap over VRET at each code with HYS low and high, from the ppm lines."""
    tables = {"low": {}, "high": {}}
    for side, code, ppm in re.findall(r"(?m)^ratio_(low|high)_ppm_c(\d+)\s*=\s*(\S+)", text):
        code = int(code)
        if code in tables[side]:
            raise TuneError(f"ratio_{side} of code {code} appears twice")
        tables[side][code] = float(ppm) * 1e-6
    for side, table in tables.items():
        missing = [code for code in range(CODES) if code not in table]
        if missing:
            raise TuneError(f"the table lacks ratio_{side} of the codes {missing}")
    return tuple(np.array([tables[side][code] for code in range(CODES)]) for side in ("low", "high"))


# LADDER

def hysteresis_share(lengths, code=16):
    """rise / fall - 1 at a code from the lengths alone: RH shorted against RH in."""
    whole, under = total(lengths), below(lengths)[code]
    rh = ohms(lengths["RH"])
    return (under / whole) / ((under - rh) / (whole - rh)) - 1


def tune(low, high, lengths, vref, lowest, step, hysteresis):
    """New lengths that put code c at lowest + c * step on VRET; the total stays.

    vref holds the comparator offset. The measured ratio differs from the lengths' own by the
    foot, the contacts and the switches; that difference is carried over, so a second pass
    lands closer. RH is set for the hysteresis (volts) at code 16, scaled by measured over
    modelled hysteresis.
    """
    if not np.all(np.diff(low) < 0):
        raise TuneError("the measured ratio does not fall with the code")
    whole = total(lengths)
    error = low - below(lengths) / whole
    target = lowest + step * np.arange(CODES)
    wanted = whole * (vref / target - error)
    share = hysteresis / target[16]
    scale = hysteresis_share(lengths) / (low[16] / high[16] - 1)
    rh = share * whole * wanted[16] / ((1 + share) * whole - wanted[16]) * scale
    tuned = dict(lengths)
    tuned["RH"] = length_for(rh)
    for i in range(CODES - 1):
        tuned[f"RS{i}"] = length_for(wanted[i] - wanted[i + 1])
    bottom = (wanted[-1] - ohms(tuned["RH"])) / 10
    top = (whole - wanted[0]) / 8
    for i in range(10):
        tuned[f"RB{i}"] = length_for(bottom)
    for i in range(8):
        tuned[f"RT{i}"] = length_for(top)
    return tuned


def main(argv):
    if len(argv) != 8:
        raise SystemExit("usage: tune_divider_ret.py TABLE_LOG SCHEMATIC VREF_V OFFSET_MV LOWEST_V STEP_MV HYSTERESIS_MV")
    low, high = read_ratios(Path(argv[1]).read_text())
    path = Path(argv[2])
    schematic = path.read_text()
    lengths = read_lengths(schematic)
    vref = float(argv[3]) + float(argv[4]) / 1000
    tuned = tune(low, high, lengths, vref, float(argv[5]), float(argv[6]) / 1000, float(argv[7]) / 1000)
    for name in sorted(tuned):
        if tuned[name] != lengths[name]:
            print(f"* {name}: {lengths[name]:.2f} -> {tuned[name]:.2f} um")
    print(f"* total {total(tuned) / 1e6:.4f} Mohm")
    path.write_text(write_lengths(schematic, tuned))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TuneError as error:
        print(f"tune_divider_ret.py: {error}", file=sys.stderr)
        sys.exit(1)
