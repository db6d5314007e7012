"""Trim search of assurebor: the code whose falling threshold lies nearest the target at 27 C."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

TARGET_V = 1.050
RET_TARGET_V = 0.790
# the retention channel is programmed, and its model compared, at this supply
RET_VDD = 1.2
BITS = 5
CODES = 1 << BITS
ROOT = Path(__file__).resolve().parents[1]
# the search needs only falling thresholds
SEARCH_DECK = ROOT / "benches/threshold_fall.sp"
RET_SEARCH_DECK = ROOT / "benches/ret_threshold_fall.sp"
RET_DECK = ROOT / "benches/ret_threshold.sp"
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


def header_vdd(text, vdd):
    """The header with its one '.param vdd=' line set to vdd."""
    text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
    if count != 1:
        raise TrimError(f"the header has {count} '.param vdd=' lines, expected one")
    return text


def parse_list(text, option, low, high, kind=float):
    """The values of a comma-separated option (--temps, --vdds), each within low to high."""
    try:
        values = [kind(one) for one in text.split(",")]
    except ValueError:
        raise TrimError(f"{option} needs numbers separated by commas, not {text!r}") from None
    if not values or any(not low <= one <= high for one in values):
        raise TrimError(f"{option} {text!r} lies outside {low} to {high}")
    return values


def parse_temps(text):
    """The temperatures of --temps, a comma-separated list of whole degrees."""
    return parse_list(text, "--temps", -55, 150, int)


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
    if not 0.4 < value < 1.5:
        raise TrimError(f"{name} = {value} V lies outside any threshold of this supervisor")
    return value


def declared_figures(template):
    """The figures that a bench deck names on its '* figures:' line."""
    found = re.findall(r"(?m)^\*[ \t]*figures:[ \t]*(.*)$", template)
    if len(found) != 1:
        raise TrimError(f"the bench deck has {len(found)} '* figures:' lines, expected one")
    return found[0].split()


def deck_text(template, header, netlist, code, ret_code=None):
    """A deck at one code. The template sets each TRIM pin from the 0 or 1 in trim0 to trim4, and
    each RTRIM pin from rtrim0 to rtrim4 where a retention code is given."""
    bits = " ".join(f"trim{bit}={code >> bit & 1}" for bit in range(BITS))
    if ret_code is not None:
        bits += " " + " ".join(f"rtrim{bit}={ret_code >> bit & 1}" for bit in range(BITS))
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


def simulate(template, header, netlist, code, folder, stem, ret_code=None):
    text = deck_text(template, header, netlist, code, ret_code)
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
# On a retention deck (benches/ret_circuit.inc) the same ngspice runs the main channel's search
# and then the retention channel's, both with the one search().

RET_TOP = 0.95       # VRET where every retention sweep down starts
RET_POWER_UP = 0.33  # x over which VDD rises from 0 V, where that path is taken
RET_ATTEMPTS = ((1e12, False), (1.1e12, False), (0.9e12, False), (1e12, True))
RET_FAILED = ("could not be simulated", "simulation(s) aborted", "Timestep too small")
# the lowest supply of a retention threshold lies this far over the main falling threshold
RET_LOW_MARGIN = 0.005
# largest current of the main latch's tie during a VRET leg (benches/ret_circuit.inc): far over the
# off pull-ups' leakage into HYS (tens of nA at ff, 125 C), far under what a flipping latch needs
# (its on pull-up, tens of uA)
HOLD_LIMIT = 1e-6


def crossing(level, margin, direction):
    """level where margin first crosses zero, falling (direction -1) or rising (+1), linearly
    between the points around it as ngspice's meas does; None where it never does."""
    for k in range(len(margin) - 1):
        one, two = margin[k], margin[k + 1]
        if (direction < 0 and one > 0 >= two) or (direction > 0 and one < 0 <= two):
            return level[k] + (level[k + 1] - level[k]) * one / (one - two)
    return None


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"no sweep file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise TrimError(f"{path} lacks the columns {' '.join(missing)}")
    rows = []
    for line in lines[1:]:
        if line.strip():
            try:
                rows.append([float(one) for one in line.split()])
            except ValueError:
                raise TrimError(f"{path} holds a value that is not a number: {line!r}") from None
    if not rows or any(len(row) != len(header) for row in rows):
        raise TrimError(f"{path} has no rows or ragged rows")
    return {name: np.array([row[header.index(name)] for row in rows]) for name in names}


CONTROL = re.compile(r"(?ms)^\.control\s*\n(.*?)^\.endc\s*\n")
MARK = "@@done@@"


def walk(vdd, top=1.32):
    """(start, span): VDD's walk down to vdd in 10 mV steps of x, the span a whole number of steps,
    the start within 10 mV under top."""
    if not 0.5 <= vdd <= top:
        raise TrimError(f"a retention sweep's supply {vdd} V lies outside 0.5 to {top} V")
    span = math.floor((top - vdd) / 0.01 + 1e-9) * 0.01
    return vdd + span, span


class Session:
    """One ngspice process in pipe mode holding a threshold deck without its .control block.

    Main channel: TRIM's codes (pin resistors Rt<bit><h|l>), fall() and below() on VDD with the
    deck's own falling sweeps, or those of SEARCH_DECK where the deck's block is empty. Retention
    channel, on a deck with benches/ret_circuit.inc: RTRIM's codes (Rr<bit><h|l>) with TRIM at the
    last code that set_code() gave, ret_fall(), ret_below() and ret_threshold() on VRET at a supply.
    """

    def __init__(self, template, header, netlist, folder, stem="search"):
        blocks = CONTROL.findall(template)
        if len(blocks) != 1:
            raise TrimError(f"the threshold deck has {len(blocks)} .control blocks, expected one")
        self.sweeps = blocks[0]
        self.retention = re.search(r"(?mi)^vkw\s", template) is not None or "ret_circuit.inc" in template
        self.code = None
        # a pin resistor that the deck lacks fails at its first alter
        self.folder = Path(folder)
        deck = self.folder / f"{stem}.sp"
        text = deck_text(template, header, netlist, 0, 0 if self.retention else None)
        deck.write_text(CONTROL.sub("", text))
        self.log_path = deck.with_suffix(".log")
        self.log_path.write_text("")
        self.log = []
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)

    def send(self, commands, check=True):
        """The output of the commands, up to the mark that follows them. Error lines stop the
        search unless check is False (a sweep that may fail to converge)."""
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
        with self.log_path.open("a") as log:
            log.write(text)
        errors = [line for line in lines if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b", line)
                  or "failed!" in line or "aborted" in line]
        if errors and check:
            self.close()
            raise TrimError(f"ngspice reported {errors[0].strip()!r} during a search; see {self.log_path}")
        return text

    def _pins(self, prefix, code):
        lines = []
        for bit in range(BITS):
            high = code >> bit & 1
            lines.append(f"alter {prefix}{bit}h = {'1e3' if high else '1e12'}")
            lines.append(f"alter {prefix}{bit}l = {'1e12' if high else '1e3'}")
        self.send("\n".join(lines))

    def set_code(self, code):
        """TRIM's code."""
        self._pins("rt", code)
        self.code = code

    def set_ret_code(self, code):
        """RTRIM's code."""
        if not self.retention:
            raise TrimError("the deck has no retention channel")
        self._pins("rr", code)

    def fall(self, code):
        """The main channel's falling threshold at the code: the deck's own sweeps, or on a
        retention deck the same sweeps driven from here with their retries."""
        self.set_code(code)
        if self.retention:
            value = self.threshold("vdd", rising=False)[0]
            if not 0.4 < value < 1.5:
                raise TrimError(f"fall_v = {value} V lies outside any threshold of this supervisor")
            return value
        self.send(f"echo * code {code}: the deck's sweeps")
        return parse_fall(self.send(self.sweeps))

    def below(self, code, target=TARGET_V, top=1.32, step=0.01):
        """Whether RESET_N, released at top, is still released at target: the code's falling
        threshold lies under the target."""
        self.set_code(code)
        if self.retention:
            return self.sign("vdd", target, top)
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

    # SWEEPS ON A RETENTION DECK
    # Both channels' sweeps run from here on benches/ret_circuit.inc. A first point at 1.32 V solved
    # from nothing fails to converge now and then, or lands with RESET_N low, and which codes do
    # so moves with any change of the circuit or the options (design notes). Such a sweep is run
    # again with the node shunt 10 % up, then 10 % down (about 0.004 mV on a threshold), then with
    # the supply raised from 0 V in DC continuation, which converges but costs several seconds more.

    def sweep(self, leg, vdd, r0, direction, k1, k2, r2, span):
        """(level, RESET_N margin, RET_N margin) over one sweep's leg, each output less half the
        supply. leg 'vdd': VDD from r0 in direction with the knees of benches/ret_circuit.inc for
        span of x, VRET at RET_TOP. leg 'vret': VDD from 1.32 V to vdd, then VRET from r0 likewise;
        RESET_N must stay released throughout."""
        if leg not in ("vdd", "vret"):
            raise TrimError(f"unknown sweep leg {leg!r}")
        if self.code is None:
            raise TrimError("a sweep on a retention deck needs TRIM's code first")
        if leg == "vret":
            start, walked = walk(vdd)
            levels = (f"alter vv0 dc = {start:.9g}\nalter vdir dc = -1\nalter vk1 dc = 100\n"
                      f"alter vk2 dc = 100\nalter vkw dc = {walked:.9g}\nalter vr0 dc = {r0:.9g}\n"
                      f"alter vrdir dc = {direction}\nalter vrk1 dc = {k1:.9g}\nalter vrk2 dc = {k2:.9g}\n"
                      f"alter vrr2 dc = {r2:.9g}")
        else:
            walked = 0.0
            levels = (f"alter vv0 dc = {r0:.9g}\nalter vdir dc = {direction}\nalter vk1 dc = {k1:.9g}\n"
                      f"alter vk2 dc = {k2:.9g}\nalter vr2 dc = {r2:.9g}\nalter vkw dc = 100\n"
                      f"alter vr0 dc = {RET_TOP}\nalter vrdir dc = 0")
        names = ("v(x)", "v(vret)", "v(vdd)", "v(reset_n)", "v(ret_n)", "i(vhold)")
        lost = False
        for rshunt, rise_from_zero in RET_ATTEMPTS:
            lead = RET_POWER_UP if rise_from_zero else 0.0
            begin = lead + walked
            # the main latch's tie only where the main channel lies in its band, from the VRET leg on
            tie = leg == "vret" and vdd < RET_VDD
            text = self.send(f"option rshunt={rshunt:g}\nalter vfull dc = {0 if rise_from_zero else 1}\n"
                             f"alter vka dc = {lead}\n{levels}\nalter vhon dc = {1 if tie else 0}\n"
                             f"alter vxon dc = {begin - 0.005:.9g}\n"
                             f"dc vx 0 {begin + span + 1e-6:.9g} 10m", check=False)
            how = f"rshunt {rshunt:g}{', from 0 V' if rise_from_zero else ''}"
            if any(sign in text for sign in RET_FAILED):
                self.send(f"echo * the sweep did not converge with {how}")
                continue
            # a point solved by the transient fallback starts from nothing, without the node set,
            # and can land in the other state of a latch (signoff's note on the same symptom)
            if "Transient op" in text:
                self.send(f"echo * a point of the sweep needed the transient fallback with {how}")
                continue
            self.send("set wr_singlescale\nset wr_vecnames\nwrdata sweep.txt " + " ".join(names))
            table = read_table(self.folder / "sweep.txt", names)
            x, supply = table["v(x)"], table["v(vdd)"]
            main = table["v(reset_n)"] - 0.5 * supply
            # RESET_N released from the sweep's first point at 1.32 V (after the rise from 0 V),
            # except where a rising sweep of VDD starts in reset
            if (leg == "vret" or direction < 0) and main[x >= lead - 1e-6][0] < 0:
                if rise_from_zero:
                    raise TrimError(f"RESET_N is not released at VDD = {supply[x >= lead - 1e-6][0]:.4f} V "
                                    f"even after a rise from 0 V; see {self.log_path}")
                self.send(f"echo * RESET_N low at the first point with {how}")
                continue
            keep = x >= begin - 1e-6
            if keep.sum() < 2:
                raise TrimError("a sweep has fewer than two points on its leg")
            if leg == "vret":
                if abs(supply[keep][0] - vdd) > 1e-6:
                    raise TrimError(f"a retention sweep's supply is {supply[keep][0]} V, not {vdd} V")
                if main[x >= lead - 1e-6].min() < 0:
                    self.send(f"echo * RESET_N fell during the sweep with {how}")
                    lost = True
                    continue
                held = np.abs(table["i(vhold)"][x >= lead - 1e-6]).max()
                if held > HOLD_LIMIT:
                    raise TrimError(f"the main output's HYS needs {held * 1e9:.3g} nA from its tie at "
                                    f"VDD = {vdd:.5f} V: RESET_N would not stay released")
            level = table["v(vdd)" if leg == "vdd" else "v(vret)"][keep]
            return level, main[keep], table["v(ret_n)"][keep] - 0.5 * supply[keep]
        if lost:
            raise TrimError(f"RESET_N is not released at VDD = {vdd:.5f} V during a retention sweep, "
                            f"in every way tried; see {self.log_path}")
        raise TrimError(f"a sweep failed to converge in every way tried; see {self.log_path}")

    def edge(self, leg, vdd, r0, direction, k1, k2, r2, span):
        """The level where RESET_N (leg 'vdd') or RET_N (leg 'vret') switches in one sweep: falls
        (direction -1) or rises (+1)."""
        level, main, ret = self.sweep(leg, vdd, r0, direction, k1, k2, r2, span)
        margin, name = (main, "RESET_N") if leg == "vdd" else (ret, "RET_N")
        if (margin[0] > 0) != (direction < 0):
            raise TrimError(f"{name} is not {'released' if direction < 0 else 'low'} at {r0:.4f} V")
        found = crossing(level, margin, direction)
        if found is None:
            raise TrimError(f"{name} does not switch between {r0:.4f} and {level[-1]:.4f} V")
        return found

    def threshold(self, leg, vdd=RET_VDD, rising=True):
        """(falling, rising or None) threshold on VDD (leg 'vdd', RESET_N) or on VRET at supply
        vdd (leg 'vret', RET_N): the sweeps of benches/threshold.sp."""
        top, reach = (1.32, 0.52) if leg == "vdd" else (RET_TOP, 0.35)
        self.send(f"echo * sweeps on {leg}" + (f" at VDD {vdd:.5f} V" if leg == "vret" else ""))
        coarse_fall = self.edge(leg, vdd, top, -1, 1, 1, 0.05, reach)
        coarse_rise = None
        start = top
        if rising:
            low = coarse_fall - 0.02
            coarse_rise = self.edge(leg, vdd, low, 1, 1, 1, 0.05, top - low)
            start = coarse_rise + 0.02
        k1 = start - coarse_fall - 0.012
        medium = self.edge(leg, vdd, start, -1, k1, 100, 0.05, k1 + 0.024 / 0.05)
        k2 = k1 + (coarse_fall + 0.012 - medium - 0.001) / 0.05
        fall = self.edge(leg, vdd, start, -1, k1, k2, 0.005, k2 + 0.002 / 0.005)
        if not rising:
            return fall, None
        low = fall - 0.005
        k1 = coarse_rise - low - 0.012
        rise = self.edge(leg, vdd, low, 1, k1, 100, 0.05, k1 + 0.024 / 0.05)
        return fall, rise

    def sign(self, leg, target, top, vdd=RET_VDD):
        """Whether RESET_N (leg 'vdd', released at 1.32 V) or RET_N (leg 'vret', released at
        VRET = top at supply vdd) is still released at target."""
        span = top - target
        # 10 mV steps to 12 to 22 mV above the target, 0.5 mV steps to it, then one step of the
        # rest: a 10 mV step that lands close to the edge can flip RET_N early in DC (4 mV seen)
        coarse = math.floor((span - 0.012) / 0.01 + 1e-9) * 0.01
        count = math.floor((span - coarse) / 0.0005 + 1e-9)
        rest = span - coarse - count * 0.0005
        self.send(f"echo * sweep on {leg} from {top} V to {target} V")
        level, main, ret = self.sweep(leg, vdd, top, -1, coarse, coarse + count * 0.01, rest / 0.01,
                                      coarse + count * 0.01 + 0.01)
        margin = main if leg == "vdd" else ret
        if abs(level[-1] - target) > 1e-6:
            raise TrimError(f"the sweep ended at {level[-1]} V, not at {target} V")
        if margin[0] < 0:
            raise TrimError(f"{'RESET_N' if leg == 'vdd' else 'RET_N'} is not released at {top} V")
        return margin[-1] > 0

    def ret_threshold(self, code, vdd=RET_VDD, rising=True):
        """(falling, rising or None) retention threshold of RTRIM code at supply vdd."""
        self.set_ret_code(code)
        self.send(f"echo * retention code {code}")
        return self.threshold("vret", vdd, rising)

    def ret_fall(self, code, vdd=RET_VDD):
        """The retention falling threshold of RTRIM code at supply vdd."""
        return self.ret_threshold(code, vdd, rising=False)[0]

    def ret_below(self, code, target=RET_TARGET_V, vdd=RET_VDD, top=RET_TOP):
        """Whether RET_N, released at VRET = top after the supply's walk to vdd, is still released
        at VRET = target, with RESET_N released throughout."""
        self.set_ret_code(code)
        self.send(f"echo * retention code {code}")
        return self.sign("vret", target, top, vdd)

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


def program(session, target=RET_TARGET_V, main_code=None):
    """(main code, its thresholds seen, retention code, its thresholds seen) in one session on a
    retention deck whose header is the programming one (27 C, nominal models): the main channel's
    search (or main_code), then with TRIM there the RTRIM search on VRET at VDD = RET_VDD."""
    if main_code is None:
        main_code, seen = search(session.fall, below=session.below)
    else:
        seen = {}
    session.set_code(main_code)
    ret_code, ret_seen = search(lambda code: session.ret_fall(code, RET_VDD), target,
                                below=lambda code: session.ret_below(code, target, RET_VDD))
    return main_code, seen, ret_code, ret_seen


def search_ret_code(nominal_header, netlist, folder, target=RET_TARGET_V, main_code=None):
    """(main code, retention code, its falling threshold): programming at 27 C on the header's
    models, in one ngspice on RET_SEARCH_DECK."""
    header = header_at(nominal_header, 27)
    session = Session(RET_SEARCH_DECK.read_text(), header, netlist, folder, "ret_search")
    try:
        main_code, _, code, seen = program(session, target, main_code)
    finally:
        session.close()
    return main_code, code, seen[code]


def ret_thresholds(header, netlist, folder, main_code, code, vdd=RET_VDD):
    """(falling, rising) retention thresholds at RTRIM code under header at supply vdd, TRIM at
    main_code; a run whose RESET_N is not released fails."""
    session = Session(RET_DECK.read_text(), header, netlist, folder, "ret_threshold")
    try:
        session.set_code(main_code)
        fall, rise = session.ret_threshold(code, vdd)
    finally:
        session.close()
    check_ret(fall, rise)
    return fall, rise


def check_ret(fall, rise):
    for name, value in (("ret_fall_v", fall), ("ret_rise_v", rise)):
        if value is not None and not 0.4 < value < 1.5:
            raise TrimError(f"{name} = {value} V lies outside any threshold of this supervisor")


RET_FIGURES = {"ret_fall_v", "ret_rise_v", "ret_hyst_mv"}


def parse_vdds(text):
    """The supplies of --vdds: volts, or 'low' for the main falling threshold plus RET_LOW_MARGIN."""
    parts = text.split(",")
    values = []
    for one in parts:
        if one.strip() == "low":
            values.append("low")
        else:
            values.extend(parse_list(one, "--vdds", 0.5, 1.32))
    if not values:
        raise TrimError(f"--vdds {text!r} names no supply")
    return values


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
    [--events DECK] [--bench DECK ...] [--channel ret [--ret-code N | --target V] [--vdds V1,...]]

    Finds the corner's code (or takes N), then runs each DECK (default: the threshold deck) at that
    code on the corner's own header and prints the figures that it declares. --sweep runs the
    threshold deck's sweeps at every code in one ngspice on the corner's own header and prints
    the trim range and step.
    The search itself runs the falling-only deck, SEARCH_DECK.
    --own-models trims each mismatch sample on its own models (at 27 C) instead of the corner's
    nominal ones; --temps runs the benches at each of those temperatures in turn. --events runs a
    DC deck at the code on the same header first and sets the levels it declares, as .param lines,
    in place of each bench deck's @EVENTS@ (where its fine-step windows go).
    --channel ret also programs the retention channel, in the same ngspice as the main search (on
    THRESHOLD_DECK, a retention deck): at 27 C and VDD = RET_VDD on the corner's nominal models,
    the RTRIM code whose falling threshold on VRET lies nearest the target (RET_TARGET_V unless
    --target), or takes --ret-code. --sweep then runs the retention codes. A retention threshold
    deck runs at each supply of --vdds (default the header's vdd), where 'low' is the main channel's
    falling threshold at that temperature plus RET_LOW_MARGIN, measured in the same ngspice.
    """
    args = argv[1:]
    options = {}
    for flag in ("--sweep", "--own-models"):
        if flag in args:
            options[flag] = True
            args.remove(flag)
    benches = []
    pairs = ("--code", "--bench", "--temps", "--vdds", "--events", "--channel", "--ret-code", "--target")
    while len(args) > 1 and args[-2] in pairs:
        if args[-2] == "--bench":
            benches.insert(0, args[-1])
        else:
            options[args[-2]] = args[-1]
        args = args[:-2]
    if benches:
        options["--bench"] = benches
    channel = options.get("--channel", "main")
    usage = ("usage: trim.py THRESHOLD_DECK [--code N | --sweep] [--own-models] [--temps T1,T2,...] "
             "[--events DECK] [--bench DECK ...] [--channel ret [--ret-code N | --target V] [--vdds V1,...]]")
    sweep_mixes = set(options) - {"--sweep", "--code", "--channel"} if channel == "ret" else set(options) - {"--sweep"}
    if len(args) != 1 or channel not in ("main", "ret") or \
            ("--sweep" in options and sweep_mixes) or \
            ("--own-models" in options and "--code" in options) or \
            (channel == "main" and ("--ret-code" in options or "--target" in options or "--vdds" in options)) or \
            ("--ret-code" in options and "--target" in options):
        raise SystemExit(usage)
    header_path, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist:
        raise SystemExit("trim.py needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    template = Path(args[0]).read_text()
    corner_header = Path(header_path).read_text()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="trim")
    temps = parse_temps(options["--temps"]) if "--temps" in options else None
    vdds = parse_vdds(options["--vdds"]) if "--vdds" in options else None
    target = parse_list(options["--target"], "--target", 0.6, 0.9)[0] if "--target" in options else RET_TARGET_V
    own = "--own-models" in options
    code = parse_code(options["--code"]) if "--code" in options else None

    if "--sweep" in options:
        # all 32 codes in one ngspice, each with the deck's own sweeps; on the retention channel
        # the main search runs first in the same ngspice
        session = Session(template, corner_header, netlist, folder, "sweep")
        try:
            if channel == "main":
                table = {one: session.fall(one) for one in range(CODES)}
            else:
                if code is None:
                    code, _ = search(session.fall, below=session.below)
                session.set_code(code)
                vdd = parse_value(corner_header, r"\.param\s+vdd")
                table = {one: session.ret_fall(one, vdd) for one in range(CODES)}
        finally:
            session.close()
        print_sweep(table)
        if channel == "ret":
            print(f"code = {code}")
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
    models = "the sample's own models" if own else "nominal models"
    program_header = header_at(corner_header, 27) if own else nominal_header(corner_header)

    ret_code = None
    if channel == "ret":
        if "--ret-code" in options:
            ret_code = parse_code(options["--ret-code"])
        if code is None or ret_code is None:
            session = Session(RET_SEARCH_DECK.read_text(), program_header, netlist, folder, "program")
            try:
                if ret_code is None:
                    code, seen, ret_code, ret_seen = program(session, target, code)
                else:
                    code, seen = search(session.fall, below=session.below)
                    ret_seen = {}
            finally:
                session.close()
            for one, volts in seen.items():
                print(f"* code {one:2d}: {volts:.5f} V at 27 C, {models}")
            for one, volts in ret_seen.items():
                print(f"* retention code {one:2d}: {volts:.5f} V at 27 C, VDD {RET_VDD} V, {models}")
    elif code is None:
        code, seen = search_code(program_header, netlist, folder)
        for one, volts in seen.items():
            print(f"* code {one:2d}: {volts:.5f} V at 27 C, {models}")

    for temp in (temps or [None]):
        header = corner_header if temp is None else header_at(corner_header, temp)
        suffix = "" if temp is None else f"_{temp}c".replace("-", "m")
        if temp is not None:
            print(f"* at {temp} C")
        values = None
        if events and ret_code is not None and set(events[2]) <= RET_FIGURES | {"fall_v"}:
            values = ret_levels(events[1], header, netlist, folder, events[0] + suffix, code, ret_code,
                                events[2])
            print("* levels for the windows: " + ", ".join(f"{name} {value:.5f}" for name, value in values.items()))
        elif events:
            log = simulate(events[1], header, netlist, code, folder, events[0] + suffix, ret_code)
            values = {name: parse_value(log, name) for name in events[2]}
            print("* levels for the windows: " + ", ".join(f"{name} {value:.4f}" for name, value in values.items()))
        for stem, text, names in benches:
            if ret_code is not None and names and set(names) <= RET_FIGURES:
                ret_figures(text, header, netlist, folder, stem + suffix, code, ret_code, names, vdds)
                continue
            log = simulate(events_text(text, values), header, netlist, code, folder, stem + suffix, ret_code)
            for name in names:
                print(f"{name} = {parse_value(log, name):.6g}")
    print(f"code = {code}")
    if ret_code is not None:
        print(f"ret_code = {ret_code}")
    return 0


def ret_levels(template, header, netlist, folder, stem, code, ret_code, names):
    """{name: value} of a retention events deck at the header's supply, in one ngspice: the main
    channel's falling threshold (fall_v) and the retention thresholds (ret_fall_v, ret_rise_v)."""
    session = Session(template, header, netlist, folder, stem)
    try:
        values = {}
        if "fall_v" in names:
            values["fall_v"] = session.fall(code)
        session.set_code(code)
        ret = [name for name in names if name != "fall_v"]
        if ret:
            fall, rise = session.ret_threshold(ret_code, parse_value(header, r"\.param\s+vdd"),
                                               ret != ["ret_fall_v"])
            check_ret(fall, rise)
            found = {"ret_fall_v": fall, "ret_rise_v": rise,
                     "ret_hyst_mv": None if rise is None else (rise - fall) * 1000}
            values.update((name, found[name]) for name in ret)
    finally:
        session.close()
    return {name: values[name] for name in names}


def ret_figures(template, header, netlist, folder, stem, code, ret_code, names, vdds):
    """Prints the retention thresholds that a deck declares at each supply, in one ngspice:
    'low' first measures the main channel's falling threshold at the code."""
    rising = names != ["ret_fall_v"]
    session = Session(template, header, netlist, folder, stem)
    try:
        session.set_code(code)
        for vdd in (vdds or [parse_value(header, r"\.param\s+vdd")]):
            if vdd == "low":
                main_fall = session.fall(code)
                vdd = round(main_fall + RET_LOW_MARGIN, 5)
                print(f"* main falling threshold {main_fall:.5f} V at code {code}")
            fall, rise = session.ret_threshold(ret_code, vdd, rising)
            check_ret(fall, rise)
            found = {"ret_fall_v": fall, "ret_rise_v": rise,
                     "ret_hyst_mv": None if rise is None else (rise - fall) * 1000}
            print(f"* VDD {vdd:.5f} V")
            for name in names:
                print(f"{name} = {found[name]:.6g}")
    finally:
        session.close()


def parse_code(text):
    try:
        code = int(text)
    except ValueError:
        raise TrimError(f"a code is a whole number, not {text!r}") from None
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return code


def print_sweep(table):
    for code, volts in table.items():
        print(f"* code {code:2d}: {volts:.5f} V")
    lowest, highest, step = sweep_figures(table)
    print(f"lowest_v = {lowest:.6g}")
    print(f"highest_v = {highest:.6g}")
    print(f"step_max_mv = {step:.4g}")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        sys.exit(1)
