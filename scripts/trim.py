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
# a sweep's 10 mV steps may judge a threshold this close to the target on either side
SIGN_TOLERANCE_V = 0.001


class TrimError(Exception):
    pass


# SEARCH

def search(threshold_of, target=TARGET_V, bits=BITS, below=None):
    """Return (code, thresholds seen). Bisection over the bits, then the nearer of the two neighbours.

    The threshold must rise with the code. Ties go to the lower code. below(code), where given,
    answers the bisection's question (does the code's threshold lie at or under the target?)
    without measuring the threshold; only the two neighbours are then measured, and each answer
    must agree with them to SIGN_TOLERANCE_V.
    """
    seen = {}
    answers = {}

    def measure(code):
        if code not in seen:
            value = threshold_of(code)
            if value is None:
                raise TrimError(f"code {code} has no threshold")
            seen[code] = float(value)
        return seen[code]

    def is_below(code):
        if below is None:
            return measure(code) <= target
        answers[code] = bool(below(code))
        return answers[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if is_below(trial):
            code = trial

    candidates = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    best = min(candidates, key=lambda one: (abs(measure(one) - target), one))
    _check_monotonic(seen)
    for one, answer in answers.items():
        if one in seen and answer != (seen[one] <= target) and abs(seen[one] - target) > SIGN_TOLERANCE_V:
            raise TrimError(f"code {one}: the sweep to {target} V says the threshold lies "
                            f"{'under' if answer else 'over'} it, the measured one is {seen[one]:.5f} V")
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


# ONE SIMULATOR FOR A SEARCH
# Starting ngspice and reading the models costs about 1.3 s, a threshold from the deck's three
# sweeps about 5 s and a plain sweep to the target about 1.4 s, most of each sweep its first point
# (slow, one thread). A search therefore keeps one ngspice in pipe mode: each code
# is set by altering the pin resistors, the bisection asks only whether RESET_N is still released
# at the target, and only the two codes beside the target are measured with the deck's own sweeps.

CONTROL = re.compile(r"(?ms)^\.control\s*\n(.*?)^\.endc\s*\n")
MARK = "@@done@@"


class Session:
    """One ngspice process in pipe mode holding a threshold deck without its .control block."""

    def __init__(self, template, header, netlist, folder, stem="search"):
        blocks = CONTROL.findall(template)
        if len(blocks) != 1:
            raise TrimError(f"the threshold deck has {len(blocks)} .control blocks, expected one")
        self.sweeps = blocks[0]
        # a pin resistor Rt<bit><h|l> that the deck lacks fails at its first alter
        self.folder = Path(folder)
        deck = self.folder / f"{stem}.sp"
        deck.write_text(CONTROL.sub("", deck_text(template, header, netlist, 0)))
        self.log_path = deck.with_suffix(".log")
        self.log = []
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)

    def send(self, commands):
        """The output of the commands, up to the mark that follows them."""
        try:
            self.process.stdin.write(commands.rstrip("\n") + f"\necho {MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        lines = []
        for line in self.process.stdout:
            if line.strip() == MARK:
                break
            lines.append(line)
        else:
            self.log.extend(lines)
            self.close()
            raise TrimError(f"ngspice stopped during a search (exit {self.process.returncode}); "
                            f"see {self.log_path}")
        self.log.extend(lines)
        text = "".join(lines)
        errors = [line for line in lines if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b", line)
                  or "failed!" in line or "aborted" in line]
        if errors:
            self.close()
            raise TrimError(f"ngspice reported {errors[0].strip()!r} during a search; see {self.log_path}")
        return text

    def set_code(self, code):
        lines = []
        for bit in range(BITS):
            high = code >> bit & 1
            lines.append(f"alter rt{bit}h = {'1e3' if high else '1e12'}")
            lines.append(f"alter rt{bit}l = {'1e12' if high else '1e3'}")
        self.send("\n".join(lines))

    def fall(self, code):
        """The falling threshold of the code, from the deck's own sweeps."""
        self.set_code(code)
        self.send(f"echo * code {code}: the deck's sweeps")
        return parse_fall(self.send(self.sweeps))

    def below(self, code, target=TARGET_V, top=1.32, step=0.01):
        """Whether RESET_N, released at top, is still released at target: the code's falling
        threshold lies under the target."""
        self.set_code(code)
        count = max(1, round((top - target) / step))
        text = self.send(f"""echo * code {code}: sweep from {top} V to {target} V
alter vv0 dc = {top}
alter vdir dc = -1
alter vk1 dc = 1
alter vk2 dc = 1
dc vx 0 {top - target:.9g} {(top - target) / count:.9g}
let margin = v(reset_n) - 0.5 * v(vdd)
let first_margin = margin[0]
let last_margin = margin[{count}]
let last_vdd = v(vdd)[{count}]
print first_margin last_margin last_vdd""")
        first, last = parse_value(text, "first_margin"), parse_value(text, "last_margin")
        end = parse_value(text, "last_vdd")
        if abs(end - target) > 1e-6:
            raise TrimError(f"code {code}: the sweep ended at {end} V, not at {target} V")
        if first < 0:
            raise TrimError(f"code {code}: RESET_N is not released at {top} V")
        return last > 0

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                rest, _ = self.process.communicate(timeout=30)
                self.log.append(rest or "")
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log_path.write_text("".join(self.log))


def search_code(header, netlist, folder):
    """(code, thresholds seen) of the search on SEARCH_DECK under header, in one ngspice."""
    session = Session(SEARCH_DECK.read_text(), header, netlist, folder)
    try:
        return search(session.fall, below=session.below)
    finally:
        session.close()


def sweep_figures(table):
    """(lowest_v, highest_v, step_max_mv) of a full table of falling thresholds by code."""
    missing = [code for code in range(CODES) if code not in table]
    if missing:
        raise TrimError(f"the sweep lacks the codes {missing}")
    _check_monotonic(table)
    steps = [table[code + 1] - table[code] for code in range(CODES - 1)]
    return table[0], table[CODES - 1], max(steps) * 1000


def events_text(template, values):
    """The bench deck with its @EVENTS@ line set to the levels that the events deck found."""
    count = template.count("@EVENTS@")
    if values is None:
        if count:
            raise TrimError("the bench deck has @EVENTS@ but no --events deck gives its levels")
        return template
    if count != 1:
        raise TrimError(f"the bench deck has {count} @EVENTS@ lines; --events needs exactly one")
    line = ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return template.replace("@EVENTS@", line)


def main(argv):
    """trim.py THRESHOLD_DECK [--code N | --sweep] [--own-models] [--temps T1,T2,...]
    [--events DECK] [--bench DECK ...]

    Finds the corner's code (or takes N), then runs each DECK (default: the threshold deck) at that
    code on the corner's own header and prints the figures that it declares. --sweep runs the
    threshold deck's sweeps at every code in one ngspice on the corner's own header and prints
    the trim range and step.
    The search itself runs the falling-only deck, SEARCH_DECK.
    --own-models trims each mismatch sample on its own models (at 27 C) instead of the corner's
    nominal ones; --temps runs the benches at each of those temperatures in turn. --events runs a
    DC deck at the code on the same header first and sets the levels it declares, as .param
    lines, in place of each bench deck's @EVENTS@ (where its fine-step windows go).
    """
    args = argv[1:]
    options = {}
    for flag in ("--sweep", "--own-models"):
        if flag in args:
            options[flag] = True
            args.remove(flag)
    benches = []
    while len(args) > 1 and args[-2] in ("--code", "--bench", "--temps", "--events"):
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
                         "[--temps T1,T2,...] [--events DECK] [--bench DECK ...]")
    header_path, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist:
        raise SystemExit("trim.py needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    template = Path(args[0]).read_text()
    corner_header = Path(header_path).read_text()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="trim")
    temps = parse_temps(options["--temps"]) if "--temps" in options else None

    if "--sweep" in options:
        # all 32 codes in one ngspice, each with the deck's own sweeps
        session = Session(template, corner_header, netlist, folder, "sweep")
        try:
            table = {code: session.fall(code) for code in range(CODES)}
        finally:
            session.close()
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
    events = None
    if "--events" in options:
        text = Path(options["--events"]).read_text()
        events = (Path(options["--events"]).stem, text, declared_figures(text))
        if not events[2]:
            raise TrimError("the events deck declares no figures")
    for stem, text, _ in benches:
        events_text(text, {} if events else None)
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
        values = None
        if events:
            log = simulate(events[1], header, netlist, code, folder, events[0] + suffix)
            values = {name: parse_value(log, name) for name in events[2]}
            print("* levels for the windows: " + ", ".join(f"{name} {value:.4f}" for name, value in values.items()))
        for stem, text, names in benches:
            log = simulate(events_text(text, values), header, netlist, code, folder, stem + suffix)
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
