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
ROOT = Path(__file__).resolve().parents[1]
# the search needs only falling thresholds
SEARCH_DECK = ROOT / "benches/threshold_fall.sp"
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
    return header_at(text, temp)


def header_at(text, temp):
    """The header with its one .temp line set to temp; the model sections stay as they are."""
    text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    if count != 1:
        raise TrimError(f"the header has {count} .temp lines, expected one")
    return text


def parse_temps(text):
    """The temperatures of --temps, a comma-separated list of whole degrees."""
    try:
        temps = [int(one) for one in text.split(",")]
    except ValueError:
        raise TrimError(f"--temps needs whole degrees separated by commas, not {text!r}") from None
    if not temps or any(not -55 <= one <= 150 for one in temps):
        raise TrimError(f"--temps {text!r} lies outside -55 to 150 C")
    return temps


def parse_value(text, name):
    """The one value that a run printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise TrimError(f"the ngspice output has no {name}")
    if len(found) > 1:
        raise TrimError(f"the ngspice output has {len(found)} values of {name}")
    if not re.fullmatch(NUMBER, found[0]):
        raise TrimError(f"{name} is not a number: {found[0]!r}")
    return float(found[0])


def parse_fall(text, name="fall_v"):
    """The falling threshold that a threshold run printed as 'fall_v = number'."""
    value = parse_value(text, name)
    if not 0.5 < value < 1.5:
        raise TrimError(f"{name} = {value} V lies outside any threshold of this supervisor")
    return value


def declared_figures(template):
    """The figures that a bench deck names on its '* figures:' line."""
    found = re.findall(r"(?m)^\*[ \t]*figures:[ \t]*(.*)$", template)
    if len(found) != 1:
        raise TrimError(f"the bench deck has {len(found)} '* figures:' lines, expected one")
    return found[0].split()


def deck_text(template, header, netlist, code):
    """A deck at one code. The template sets each TRIM pin from the 0 or 1 in trim0 to trim4."""
    bits = " ".join(f"trim{bit}={code >> bit & 1}" for bit in range(BITS))
    for key in ("@HEADER@", "@NETLIST@", "@TRIM@"):
        if key not in template:
            raise TrimError(f"the threshold deck has no {key}")
    text = template.replace("@HEADER@", header).replace("@NETLIST@", str(netlist))
    return text.replace("@TRIM@", f".param {bits}").replace("@ROOT@", str(ROOT))


# The SG13G2 MOS models stop now and then with "Timestep too small" where a regenerative stage
# flips (design notes, entry on the time step). Such a run gave no result; it is run again with a
# smaller largest time step, up to six times, and each retry is printed.
RETRY_SCALES = (0.7, 0.5, 0.35, 0.25, 0.18, 0.125)
TRAN = re.compile(r"(?m)^(\.tran\s+)(\S+)(.*)$")


FINE = re.compile(r"(?m)^(\.param\s+fine\s*=\s*)(\S+)\s*$")


def smaller_step(text, scale):
    """The deck with the step of its one .tran line scaled, and its fine windows' breakpoint
    spacing (.param fine) with it, so that a retry also changes the steps inside the windows."""
    lines = TRAN.findall(text)
    if len(lines) != 1:
        raise TrimError(f"the deck has {len(lines)} .tran lines; a retry needs exactly one")
    step = parse_number(lines[0][1])
    text = TRAN.sub(lambda m: f"{m.group(1)}{step * scale:.6g}{m.group(3)}", text)
    fine = FINE.findall(text)
    if len(fine) > 1:
        raise TrimError(f"the deck has {len(fine)} '.param fine' lines, expected at most one")
    if fine:
        spacing = parse_number(fine[0][1])
        text = FINE.sub(lambda m: f"{m.group(1)}{spacing * scale:.6g}", text)
    return text


def parse_number(text):
    """A SPICE number with its scale suffix (1u, 0.1u, 5n)."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt]?)\w*", text.strip(), re.I)
    if not match or not re.fullmatch(NUMBER, match.group(1)):
        raise TrimError(f"{text!r} is not a SPICE number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2).lower()]
    return float(match.group(1)) * scale


def simulate(template, header, netlist, code, folder, stem):
    text = deck_text(template, header, netlist, code)
    deck = Path(folder) / f"{stem}_{code:02d}.sp"
    for attempt, scale in enumerate((1.0,) + RETRY_SCALES):
        run_text = text if scale == 1.0 else smaller_step(text, scale)
        deck.write_text(run_text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(log)
        # a DC deck has no step to shrink, so its stop is a plain failure
        if "Timestep too small" in log and attempt < len(RETRY_SCALES) and TRAN.search(text):
            print(f"* code {code}: ngspice stopped on a too small time step; run again with "
                  f"{RETRY_SCALES[attempt]:g} of the largest step and of the fine spacing")
            continue
        break
    if done.returncode != 0 or "Timestep too small" in log:
        raise TrimError(f"ngspice failed on code {code} (exit {done.returncode}); see {deck.with_suffix('.log')}")
    return log


def run_code(template, header, netlist, code, folder, stem="threshold"):
    return parse_fall(simulate(template, header, netlist, code, folder, stem))


def search_code(header, netlist, folder):
    """(code, thresholds seen) of the search on SEARCH_DECK under header."""
    template = SEARCH_DECK.read_text()
    return search(lambda one: run_code(template, header, netlist, one, folder, "search"))


def sweep_figures(table):
    """(lowest_v, highest_v, step_max_mv) of a full table of falling thresholds by code."""
    missing = [code for code in range(CODES) if code not in table]
    if missing:
        raise TrimError(f"the sweep lacks the codes {missing}")
    _check_monotonic(table)
    steps = [table[code + 1] - table[code] for code in range(CODES - 1)]
    return table[0], table[CODES - 1], max(steps) * 1000


def main(argv):
    """trim.py THRESHOLD_DECK [--code N | --sweep] [--own-models] [--temps T1,T2,...] [--bench DECK ...]

    Finds the corner's code (or takes N), then runs each DECK (default: the threshold deck) at that
    code on the corner's own header and prints the figures that it declares. --sweep runs the
    threshold deck at every code on the corner's own header and prints the trim range and step.
    The search itself runs the falling-only deck, SEARCH_DECK.
    --own-models trims each mismatch sample on its own models (at 27 C) instead of the corner's
    nominal ones; --temps runs the benches at each of those temperatures in turn.
    """
    args = argv[1:]
    options = {}
    for flag in ("--sweep", "--own-models"):
        if flag in args:
            options[flag] = True
            args.remove(flag)
    benches = []
    while len(args) > 1 and args[-2] in ("--code", "--bench", "--temps"):
        if args[-2] == "--bench":
            benches.insert(0, args[-1])
        else:
            options[args[-2]] = args[-1]
        args = args[:-2]
    if benches:
        options["--bench"] = benches
    if len(args) != 1 or ("--sweep" in options and len(options) > 1) or \
            ("--own-models" in options and "--code" in options):
        raise SystemExit("usage: trim.py THRESHOLD_DECK [--code N | --sweep] [--own-models] "
                         "[--temps T1,T2,...] [--bench DECK ...]")
    header_path, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist:
        raise SystemExit("trim.py needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    template = Path(args[0]).read_text()
    corner_header = Path(header_path).read_text()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="trim")
    temps = parse_temps(options["--temps"]) if "--temps" in options else None

    if "--sweep" in options:
        table = {code: run_code(template, corner_header, netlist, code, folder) for code in range(CODES)}
        for code, volts in table.items():
            print(f"* code {code:2d}: {volts:.5f} V")
        lowest, highest, step = sweep_figures(table)
        print(f"lowest_v = {lowest:.6g}")
        print(f"highest_v = {highest:.6g}")
        print(f"step_max_mv = {step:.4g}")
        return 0

    bench_paths = options.get("--bench", [args[0]])
    # each bench's figures are read before any simulation, so a bad deck fails at once
    benches = []
    for path in bench_paths:
        text = Path(path).read_text()
        benches.append((Path(path).stem, text, declared_figures(text)))
    if "--code" in options:
        code = int(options["--code"])
        if not 0 <= code < CODES:
            raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    else:
        own = "--own-models" in options
        header = header_at(corner_header, 27) if own else nominal_header(corner_header)
        code, seen = search_code(header, netlist, folder)
        models = "the sample's own models" if own else "nominal models"
        for one, volts in seen.items():
            print(f"* code {one:2d}: {volts:.5f} V at 27 C, {models}")

    runs = [(None, corner_header, "")] if temps is None else \
        [(temp, header_at(corner_header, temp), f"_{temp}c".replace("-", "m")) for temp in temps]
    for temp, header, suffix in runs:
        if temp is not None:
            print(f"* at {temp} C")
        for stem, text, names in benches:
            log = simulate(text, header, netlist, code, folder, stem + suffix)
            for name in names:
                print(f"{name} = {parse_value(log, name):.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        sys.exit(1)
