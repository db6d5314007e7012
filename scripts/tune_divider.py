"""Tap lengths of bor_divider from a measured 32-code threshold sweep of the whole supervisor."""

import re
import sys
from pathlib import Path

import numpy as np

CODES = 32
# rppd at w = 0.5 um, tt, 27 C: R = OHM_PER_UM * l + END_OHM (ngspice op at l = 5, 50 and 127.31 um)
OHM_PER_UM = 507.8
END_OHM = 140.0
DIGITS = 2  # lengths in um, 10 nm grid


class TuneError(Exception):
    pass


# SWEEP AND SCHEMATIC

def read_sweep(text):
    """{code: falling threshold} from the '* code NN: V V' lines of a trim_sweep run."""
    table = {}
    for code, volts in re.findall(r"(?m)^\*\s*code\s+(\d+):\s*(\S+)\s*V", text):
        code = int(code)
        if code in table:
            raise TuneError(f"code {code} appears twice in the sweep")
        table[code] = float(volts)
    missing = [code for code in range(CODES) if code not in table]
    if missing:
        raise TuneError(f"the sweep lacks the codes {missing}")
    return table


def read_lengths(schematic):
    """{instance: length in um} of the ladder's rppd segments."""
    found = re.findall(r"\{name=(R[TSBH]\d*) w=\S+ l=(\S+)e-6 model=rppd", schematic)
    lengths = {name: float(length) for name, length in found}
    names = ladder_names()
    if sorted(lengths) != sorted(names):
        raise TuneError(f"the schematic's ladder has {sorted(lengths)}, expected {sorted(names)}")
    return lengths


def ladder_names():
    return ([f"RT{i}" for i in range(8)] + [f"RS{i}" for i in range(CODES - 1)]
            + [f"RB{i}" for i in range(10)] + ["RH"])


def write_lengths(schematic, lengths):
    def replace(match):
        name = match.group(1)
        return f"{{name={name} w={match.group(2)} l={lengths[name]:.{DIGITS}f}e-6 model=rppd"
    return re.sub(r"\{name=(R[TSBH]\d*) w=(\S+) l=\S+e-6 model=rppd", replace, schematic)


# LADDER

def ohms(length):
    return OHM_PER_UM * length + END_OHM


def length_for(resistance):
    length = (resistance - END_OHM) / OHM_PER_UM
    if length < 1.0:
        raise TuneError(f"a segment of {resistance:.0f} ohm would be shorter than 1 um")
    return round(length, DIGITS)


def below(lengths):
    """Resistance under each tap t0 (code 0, nearest VDD) to t31, hysteresis segment included."""
    bottom = sum(ohms(lengths[f"RB{i}"]) for i in range(10)) + ohms(lengths["RH"])
    taps = [bottom]
    for i in reversed(range(CODES - 1)):
        taps.insert(0, taps[0] + ohms(lengths[f"RS{i}"]))
    return np.array(taps)


def total(lengths):
    return below(lengths)[0] + sum(ohms(lengths[f"RT{i}"]) for i in range(8))


def tune(table, lengths, lowest, step, hysteresis=None):
    """New lengths that put code c at lowest + c * step; the total stays.

    With hysteresis (volts) RH is set so that code 16 rises that much above its fall, for a VREF
    that does not follow VDD; otherwise RH stays.

    The trip satisfies VDD * k(code) = F(VDD), where F is VREF plus the offset, both depending on
    VDD. F is sampled at the measured thresholds and fitted by a quadratic.
    """
    whole = total(lengths)
    ratio = below(lengths) / whole
    volts = np.array([table[code] for code in range(CODES)])
    if not np.all(np.diff(volts) > 0):
        raise TuneError("the measured thresholds do not rise with the code")
    fit = np.polyfit(volts, volts * ratio, 2)
    target = lowest + step * np.arange(CODES)
    wanted = whole * np.polyval(fit, target) / target
    tuned = dict(lengths)
    if hysteresis is not None:
        # fall / rise = k / k_reset, k_reset = (below - RH) / (total - RH)
        share = hysteresis / target[16]
        tuned["RH"] = length_for(share * whole * wanted[16] / ((1 + share) * whole - wanted[16]))
    for i in range(CODES - 1):
        tuned[f"RS{i}"] = length_for(wanted[i] - wanted[i + 1])
    bottom = (wanted[-1] - ohms(tuned["RH"])) / 10
    top = (whole - wanted[0]) / 8
    for i in range(10):
        tuned[f"RB{i}"] = length_for(bottom)
    for i in range(8):
        tuned[f"RT{i}"] = length_for(top)
    residual = np.max(np.abs(np.polyval(fit, volts) - volts * ratio))
    return tuned, residual


def main(argv):
    if len(argv) not in (5, 6):
        raise SystemExit("usage: tune_divider.py SWEEP_LOG SCHEMATIC LOWEST_V STEP_MV [HYSTERESIS_MV]")
    table = read_sweep(Path(argv[1]).read_text())
    path = Path(argv[2])
    schematic = path.read_text()
    lengths = read_lengths(schematic)
    hysteresis = float(argv[5]) / 1000 if len(argv) == 6 else None
    tuned, residual = tune(table, lengths, float(argv[3]), float(argv[4]) / 1000, hysteresis)
    print(f"* fit residual {residual * 1e6:.1f} uV at the comparator input")
    for name in ladder_names():
        if tuned[name] != lengths[name]:
            print(f"* {name}: {lengths[name]:.2f} -> {tuned[name]:.2f} um")
    path.write_text(write_lengths(schematic, tuned))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TuneError as error:
        print(f"tune_divider.py: {error}", file=sys.stderr)
        sys.exit(1)
