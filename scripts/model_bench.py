"""Model bench of assurebor: the real-number model against the transistors on the falling threshold."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402
from trim import TrimError  # noqa: E402

ROOT = trim.ROOT
THRESHOLD_DECK = ROOT / "benches/threshold.sp"
MODEL = ROOT / "model/assurebor.sv"
SWEEP = ROOT / "model/threshold_sweep.sv"
CODES = trim.CODES

# BLOCK RUNS
# deck, then the figures that it prints and the model takes
BLOCKS = [
    ("benches/model/reference.sp", ["vref0_v", "s_vref"]),
    ("benches/model/divider.sp",
     [f"ratio_{side}_ppm_c{code}" for code in range(CODES) for side in ("low", "high")]),
    ("benches/model/comparator.sp", ["offset_fall_mv", "offset_rise_mv"]),
    ("benches/bor_comparator/bor_comparator_step.sp", ["delay_fall_us", "delay_rise_us"]),
    ("benches/model/output.sp",
     ["deglitch_fall_us", "deglitch_rise_us", "driver_fall_ns", "driver_rise_ns", "en_assert_ns"]),
    ("benches/model/holder.sp", ["hold_rise_v", "sv_fall_v"]),
    ("benches/bor_holder/holder_timer.sp", ["timer_us", "timer_en_us"]),
]

# plausible ranges, so that a figure with a lost unit prefix or a swapped sign stops the bench
RANGES = {
    "vref0_v": (0.2, 0.8),
    "s_vref": (-0.2, 0.2),
    "offset_fall_mv": (-20, 20),
    "offset_rise_mv": (-20, 20),
    "delay_fall_us": (0.001, 20),
    "delay_rise_us": (0.001, 20),
    "deglitch_fall_us": (0.01, 20),
    "deglitch_rise_us": (0.01, 20),
    "driver_fall_ns": (0.01, 1000),
    "driver_rise_ns": (0.01, 1000),
    "en_assert_ns": (0.01, 5000),
    "hold_rise_v": (0.05, 1.2),
    "sv_fall_v": (0.05, 1.2),
    "timer_us": (1, 1000),
    "timer_en_us": (1, 1000),
}


# DECKS

def block_template(deck):
    """A plain block deck as a template: the corner's header and netlist follow its title line."""
    title, _, body = deck.partition("\n")
    if not body.strip():
        raise TrimError("the block deck has no body")
    return f"{title}\n@HEADER@\n.include @NETLIST@\n@TRIM@\n{body}"


def parse_value(log, name):
    """The value printed as 'name = number'. A deck that both measures and prints a figure shows
    it twice, at different precision; the copies must agree, and the longer one is taken."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if not found:
        raise TrimError(f"the ngspice output has no {name}")
    bad = [one for one in found if not re.fullmatch(trim.NUMBER, one)]
    if bad:
        raise TrimError(f"{name} is not a number: {bad[0]!r}")
    values = [float(one) for one in found]
    if max(values) - min(values) > 1e-5 * max(abs(one) for one in values):
        raise TrimError(f"the ngspice output has {len(found)} different values of {name}")
    return float(max(found, key=len))


def parse_figures(log, names):
    """The figures of one block run, each printed as 'name = number' and within its range."""
    values = {}
    for name in names:
        value = parse_value(log, name)
        low, high = RANGES.get(name, (None, None))
        if low is not None and not low <= value <= high:
            raise TrimError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
        values[name] = value
    return values


def divider_table(figures):
    """(ratio_low, ratio_high) lists by code from the divider run's ppm figures.

    Each ratio lies between 0 and 1, the high one (HYS set) under the low one, and the low ratio
    falls as the code rises, because the threshold rises with the code.
    """
    low, high = [], []
    for code in range(CODES):
        try:
            one = figures[f"ratio_low_ppm_c{code}"] / 1e6
            two = figures[f"ratio_high_ppm_c{code}"] / 1e6
        except KeyError as missing:
            raise TrimError(f"the divider run lacks {missing.args[0]}") from None
        if not 0 < two < one < 1:
            raise TrimError(f"code {code}: ratios {one:.6f} (HYS low) and {two:.6f} (HYS high) "
                            "are not 0 < high < low < 1")
        low.append(one)
        high.append(two)
    for code in range(CODES - 1):
        if not low[code + 1] < low[code]:
            raise TrimError(f"the divider ratio does not fall from code {code} to {code + 1}")
    return low, high


def model_parameters(figures):
    """Module parameters of the model, in its own units (V, V/V, ns)."""
    return {
        "VDD0": trim.TARGET_V,
        "VREF0": figures["vref0_v"],
        "S_VREF": figures["s_vref"],
        "OFFSET_FALL": figures["offset_fall_mv"] / 1e3,
        "OFFSET_RISE": figures["offset_rise_mv"] / 1e3,
        "COMP_FALL_NS": figures["delay_fall_us"] * 1e3,
        "COMP_RISE_NS": figures["delay_rise_us"] * 1e3,
        "DEGLITCH_FALL_NS": figures["deglitch_fall_us"] * 1e3,
        "DEGLITCH_RISE_NS": figures["deglitch_rise_us"] * 1e3,
        "DRIVER_FALL_NS": figures["driver_fall_ns"],
        "DRIVER_RISE_NS": figures["driver_rise_ns"],
        "HOLD_RISE_V": figures["hold_rise_v"],
        # HOLD_N follows the supply down once the supply-valid decision drops, so the
        # decision's switching point stands for its fall
        "HOLD_FALL_V": figures["sv_fall_v"],
        "TIMER_NS": figures["timer_us"] * 1e3,
        "TIMER_EN_NS": figures["timer_en_us"] * 1e3,
    }


def write_parameters(folder, parameters, low, high):
    """assurebor_params.svh (the macro ASSUREBOR_PARAMS) and the divider table beside it."""
    folder = Path(folder)
    table = folder / "assurebor_divider.txt"
    table.write_text("".join(f"{code} {low[code]:.9f} {high[code]:.9f}\n" for code in range(CODES)))
    pairs = [f".{name}({value:.9g})" for name, value in parameters.items()]
    pairs.append(f'.DIVIDER("{table}")')
    text = "`define ASSUREBOR_PARAMS #(" + ", ".join(pairs) + ")\n"
    (folder / "assurebor_params.svh").write_text(text)
    return folder / "assurebor_params.svh"


# MODEL RUN

def parse_model(text):
    """(fall_v, rise_v) of the model's sweep; a run with a fatal message or a lost line fails."""
    if re.search(r"(?m)^(FATAL|ERROR)", text):
        raise TrimError("the model run stopped: " + text.strip().splitlines()[-1])
    fall = trim.parse_fall(text, "fall_v")
    rise = trim.parse_fall(text, "rise_v")
    if not rise > fall:
        raise TrimError(f"the model's rising threshold {rise} V is not above its falling one {fall} V")
    return fall, rise


def run_model(folder, code):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise TrimError("the model run needs Icarus Verilog (iverilog, vvp)")
    binary = Path(folder) / "threshold_sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                               str(MODEL), str(SWEEP)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise TrimError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    done = subprocess.run(["vvp", "-n", str(binary), f"+code={code}"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(folder) / "threshold_sweep.log").write_text(text)
    if done.returncode != 0:
        raise TrimError(f"the model run failed (exit {done.returncode}):\n{text}")
    return parse_model(text)


# BENCH

def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: model_bench.py (with SIGNOFF_HEADER and SIGNOFF_NETLIST set)")
    header_path, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist:
        raise SystemExit("model_bench.py needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model")
    header = Path(header_path).read_text()
    template = THRESHOLD_DECK.read_text()

    # trim and the transistors' thresholds
    nominal = trim.nominal_header(header)
    code, _ = trim.search_code(nominal, netlist, folder)
    log = trim.simulate(template, header, netlist, code, folder, "threshold")
    fall_transistors = trim.parse_fall(log, "fall_v")
    rise_transistors = trim.parse_fall(log, "rise_v")

    # block runs
    figures = {}
    for deck, names in BLOCKS:
        stem = "block_" + Path(deck).stem
        text = block_template((ROOT / deck).read_text())
        figures.update(parse_figures(trim.simulate(text, header, netlist, code, folder, stem), names))
    low, high = divider_table(figures)
    parameters = model_parameters(figures)
    write_parameters(folder, parameters, low, high)

    fall_model, rise_model = run_model(folder, code)
    error_mv = (fall_model - fall_transistors) * 1e3

    print(f"* code {code}, transistors with the corner's netlists")
    print(f"* transistors: fall_v {fall_transistors:.5f} V, rise_v {rise_transistors:.5f} V")
    print(f"* model: fall_v {fall_model:.5f} V, rise_v {rise_model:.5f} V, "
          f"hysteresis {(rise_model - fall_model) * 1e3:.2f} mV")
    print(f"* signed error, model less transistors: fall {error_mv:+.3f} mV, "
          f"rise {(rise_model - rise_transistors) * 1e3:+.3f} mV")
    for name, value in parameters.items():
        print(f"* {name} = {value:.6g}")
    print(f"* divider ratio at code {code}: {low[code]:.6f} (HYS low), {high[code]:.6f} (HYS high)")
    print(f"fall_error_mv = {abs(error_mv):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TrimError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
