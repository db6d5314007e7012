"""Trim search of assurebor: the code whose falling threshold lies nearest the target at 27 C."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TARGET_V = 1.050
BITS = 5
CODES = 1 << BITS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(Exception):
    pass


# SEARCH

def search(threshold_of, target=TARGET_V, bits=BITS):
    """Return (code, thresholds seen). Bisection over the bits, then the nearer of the two neighbours.

    The threshold must rise with the code. Ties go to the lower code.
    """
    seen = {}

    def measure(code):
        if code not in seen:
            value = threshold_of(code)
            if value is None:
                raise TrimError(f"code {code} has no threshold")
            seen[code] = float(value)
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measure(trial) <= target:
            code = trial

    candidates = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    best = min(candidates, key=lambda one: (abs(measure(one) - target), one))
    _check_monotonic(seen)
    return best, dict(sorted(seen.items()))


def _check_monotonic(seen):
    ordered = sorted(seen.items())
    for (low_code, low_v), (high_code, high_v) in zip(ordered, ordered[1:]):
        if not high_v > low_v:
            raise TrimError(f"thresholds do not rise with the code: code {low_code} gives {low_v:.4f} V, "
                            f"code {high_code} gives {high_v:.4f} V")


def from_table(table):
    """A threshold function over a table {code: volts}; a missing code fails."""
    def threshold_of(code):
        if code not in table:
            raise TrimError(f"code {code} is missing from the threshold table")
        return table[code]
    return threshold_of


# NGSPICE

def nominal_header(text, temp=27):
    """The corner's header with nominal model sections and the trim temperature.

    The search must trim for the corner, never for one mismatch sample.
    """
    text = re.sub(r"(?m)^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text)
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    if count != 1:
        raise TrimError(f"the header has {count} .temp lines, expected one")
    return text


def parse_fall(text, name="fall_v"):
    """The falling threshold that a threshold run printed as 'fall_v = number'."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise TrimError(f"the ngspice output has no {name}")
    if len(found) > 1:
        raise TrimError(f"the ngspice output has {len(found)} values of {name}")
    if not re.fullmatch(NUMBER, found[0]):
        raise TrimError(f"{name} is not a number: {found[0]!r}")
    value = float(found[0])
    if not 0.5 < value < 1.5:
        raise TrimError(f"{name} = {value} V lies outside any threshold of this supervisor")
    return value


def deck_text(template, header, netlist, code):
    """A threshold deck at one code. The template sets each TRIM pin from the 0 or 1 in trim0 to trim4."""
    bits = " ".join(f"trim{bit}={code >> bit & 1}" for bit in range(BITS))
    for key in ("@HEADER@", "@NETLIST@", "@TRIM@"):
        if key not in template:
            raise TrimError(f"the threshold deck has no {key}")
    return template.replace("@HEADER@", header).replace("@NETLIST@", str(netlist)).replace("@TRIM@", f".param {bits}")


def run_code(template, header, netlist, code, folder):
    deck = Path(folder) / f"threshold_{code:02d}.sp"
    deck.write_text(deck_text(template, header, netlist, code))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"threshold_{code:02d}.log").write_text(log)
    if done.returncode != 0:
        raise TrimError(f"ngspice failed on code {code} (exit {done.returncode}); see {deck.with_suffix('.log')}")
    return parse_fall(log)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: trim.py THRESHOLD_DECK_TEMPLATE")
    header_path, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist:
        raise SystemExit("trim.py needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    template = Path(argv[1]).read_text()
    header = nominal_header(Path(header_path).read_text())
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="trim")
    code, seen = search(lambda one: run_code(template, header, netlist, one, folder))
    for one, volts in seen.items():
        print(f"* code {one:2d}: {volts:.5f} V")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        sys.exit(1)
