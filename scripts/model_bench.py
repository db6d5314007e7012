"""Model bench of assurebor: the real-number model against the transistors on the falling threshold,
of the supply (RESET_N) or, with --channel ret, of the retention rail (RET_N)."""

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
RET_SWEEP = ROOT / "model/ret_threshold_sweep.sv"
CODES = trim.CODES
RET_TARGET_V = 0.790
RET_VDD_V = 1.2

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

# the retention channel shares VREF, the comparator and the output stage; its own block is the
# retention divider, and the holder and the main divider keep the model's placeholders
RET_DIVIDER = ("benches/model/divider_ret.sp",
               [f"ratio_{side}_ppm_c{code}" for code in range(CODES) for side in ("low", "high")])
RET_BLOCKS = [BLOCKS[0], RET_DIVIDER, BLOCKS[2], BLOCKS[3], BLOCKS[4]]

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


def divider_table(figures, what="divider"):
    """(ratio_low, ratio_high) lists by code from a divider run's ppm figures (the main divider's
    or, with what="retention divider", bor_divider_ret's).

    Each ratio lies between 0 and 1, the high one (HYS set) under the low one, and the low ratio
    falls as the code rises, because the threshold rises with the code.
    """
    low, high = [], []
    for code in range(CODES):
        try:
            one = figures[f"ratio_low_ppm_c{code}"] / 1e6
            two = figures[f"ratio_high_ppm_c{code}"] / 1e6
        except KeyError as missing:
            raise TrimError(f"the {what} run lacks {missing.args[0]}") from None
        if not 0 < two < one < 1:
            raise TrimError(f"{what}, code {code}: ratios {one:.6f} (HYS low) and {two:.6f} "
                            "(HYS high) are not 0 < high < low < 1")
        low.append(one)
        high.append(two)
    for code in range(CODES - 1):
        if not low[code + 1] < low[code]:
            raise TrimError(f"the {what} ratio does not fall from code {code} to {code + 1}")
    return low, high


def ret_model_parameters(figures):
    """Module parameters that the retention channel uses: reference, comparator, output stage."""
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
    }


def model_parameters(figures):
    """Module parameters of the model, in its own units (V, V/V, ns)."""
    return {
        **ret_model_parameters(figures),
        "HOLD_RISE_V": figures["hold_rise_v"],
        # HOLD_N follows the supply down once the supply-valid decision drops, so the
        # decision's switching point stands for its fall
        "HOLD_FALL_V": figures["sv_fall_v"],
        "TIMER_NS": figures["timer_us"] * 1e3,
        "TIMER_EN_NS": figures["timer_en_us"] * 1e3,
    }


# channel: parameter file, its macro, the table's parameter and file
OUTPUTS = {
    "main": ("assurebor_params.svh", "ASSUREBOR_PARAMS", "DIVIDER", "assurebor_divider.txt"),
    "ret": ("assurebor_ret_params.svh", "ASSUREBOR_RET_PARAMS", "DIVIDER_RET",
            "assurebor_divider_ret.txt"),
}


def write_parameters(folder, parameters, low, high, channel="main"):
    """The parameter file (the macro ASSUREBOR_PARAMS, or ASSUREBOR_RET_PARAMS for the retention
    channel, whose holder and main divider stay placeholders) and its divider table beside it."""
    folder = Path(folder)
    name, macro, key, table_name = OUTPUTS[channel]
    table = folder / table_name
    table.write_text("".join(f"{code} {low[code]:.9f} {high[code]:.9f}\n" for code in range(CODES)))
    pairs = [f".{name}({value:.9g})" for name, value in parameters.items()]
    pairs.append(f'.{key}("{table}")')
    text = f"`define {macro} #(" + ", ".join(pairs) + ")\n"
    (folder / name).write_text(text)
    return folder / name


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


def run_model(folder, code, channel="main"):
    """(fall_v, rise_v) of the model's slow sweep at the code: VDD at the main code, or with
    channel "ret" VRET at the retention code with VDD at 1.2 V."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise TrimError("the model run needs Icarus Verilog (iverilog, vvp)")
    sweep = {"main": SWEEP, "ret": RET_SWEEP}[channel]
    binary = Path(folder) / f"{sweep.stem}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                               str(MODEL), str(sweep)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise TrimError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    done = subprocess.run(["vvp", "-n", str(binary), f"+code={code}"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(folder) / f"{sweep.stem}.log").write_text(text)
    if done.returncode != 0:
        raise TrimError(f"the model run failed (exit {done.returncode}):\n{text}")
    return parse_model(text)


# BENCH

def block_figures(blocks, header, netlist, code, folder):
    """The figures of each block run, on the corner's own header."""
    figures = {}
    for deck, names in blocks:
        stem = "block_" + Path(deck).stem
        text = block_template((ROOT / deck).read_text())
        figures.update(parse_figures(trim.simulate(text, header, netlist, code, folder, stem), names))
    return figures


def parse_channel(argv):
    """'main' without options, 'ret' with --channel ret."""
    args = argv[1:]
    if not args:
        return "main"
    if len(args) == 2 and args[0] == "--channel" and args[1] in ("main", "ret"):
        return args[1]
    raise SystemExit("usage: model_bench.py [--channel main|ret] "
                     "(with SIGNOFF_HEADER and SIGNOFF_NETLIST set)")


def main(argv):
    channel = parse_channel(argv)
    header_path, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist:
        raise SystemExit("model_bench.py needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model")
    header = Path(header_path).read_text()
    if channel == "ret":
        return main_ret(header, netlist, folder)
    template = THRESHOLD_DECK.read_text()

    # trim and the transistors' thresholds
    nominal = trim.nominal_header(header)
    code, _ = trim.search_code(nominal, netlist, folder)
    log = trim.simulate(template, header, netlist, code, folder, "threshold")
    fall_transistors = trim.parse_fall(log, "fall_v")
    rise_transistors = trim.parse_fall(log, "rise_v")

    # block runs
    figures = block_figures(BLOCKS, header, netlist, code, folder)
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


def main_ret(header, netlist, folder):
    """The retention channel: programming, the transistors' retention thresholds at VDD = 1.2 V,
    the block runs and the model's VRET sweep at the programmed code."""
    nominal = trim.nominal_header(header)
    main_code, code, _ = trim.search_ret_code(nominal, netlist, folder, target=RET_TARGET_V)
    fall_transistors, rise_transistors = trim.ret_thresholds(header, netlist, folder, main_code, code,
                                                             vdd=RET_VDD_V)

    figures = block_figures(RET_BLOCKS, header, netlist, code, folder)
    low, high = divider_table(figures, "retention divider")
    parameters = ret_model_parameters(figures)
    write_parameters(folder, parameters, low, high, "ret")

    fall_model, rise_model = run_model(folder, code, "ret")
    error_mv = (fall_model - fall_transistors) * 1e3

    print(f"* retention code {code}, VDD {RET_VDD_V} V, transistors with the corner's netlists")
    print(f"* transistors: fall_v {fall_transistors:.5f} V, rise_v {rise_transistors:.5f} V")
    print(f"* model: fall_v {fall_model:.5f} V, rise_v {rise_model:.5f} V, "
          f"hysteresis {(rise_model - fall_model) * 1e3:.2f} mV")
    print(f"* signed error, model less transistors: fall {error_mv:+.3f} mV, "
          f"rise {(rise_model - rise_transistors) * 1e3:+.3f} mV")
    for name, value in parameters.items():
        print(f"* {name} = {value:.6g}")
    print(f"* retention divider ratio at code {code}: {low[code]:.6f} (HYS low), "
          f"{high[code]:.6f} (HYS high)")
    print(f"fall_error_mv = {abs(error_mv):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TrimError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        sys.exit(1)
