"""Writes doc/datasheet.rst from a sign-off run's figures and the curves that scripts/curves.py made.

Usage: datasheet.py RUN RUN_NAME OUT
  RUN       the sign-off run's folder, build/signoff/assurebor (report.json, spec/values.csv)
  RUN_NAME  the run's name as the datasheet prints it, e.g. "clean-clone CI run of 2026-12-23"
  OUT       the .rst file to write; its PNGs are read from doc/curves/ beside it

Rows, limits and units come from signoff/assurebor.limits.toml and signoff/assurebor.toml; the
drawn blocks are those with a layout key there. A missing or unreadable input stops the script.
"""
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER_TEXT = {"tt": "tt, 1.2 V, 27 C", "slow": "ss, wcs, 1.14 V, -40 C", "fast": "ff, bcs, 1.32 V, 125 C"}
CURVES = (
    ("curve_threshold_temp.png", "Trimmed falling threshold against temperature at tt, slow and fast"),
    ("curve_trim.png", "Falling threshold at each of the 32 trim codes, tt"),
    ("curve_hysteresis_temp.png", "Hysteresis against temperature at the trimmed code"),
    ("curve_delay_depth.png", "Detection delay against the dip's bottom voltage, tt"),
    ("curve_iq.png", "Supply current against VDD, tt, falling steps"),
    ("curve_ramp.png", "RESET_N on 1 ms supply ramps up and down, tt"),
)
LAYOUTS = ("bor_comparator", "bor_reference", "bor_bias")


class DatasheetError(Exception):
    pass


# INPUTS
def load_rows():
    """[(name, about, min, max, unit, stretch)] in the order of the limits, then the project's."""
    rows = []
    for path in (ROOT / "signoff" / "assurebor.limits.toml", ROOT / "signoff" / "assurebor.toml"):
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            rows.append((spec["name"], spec.get("about", ""), spec.get("min"), spec.get("max"),
                         spec.get("unit", ""), bool(spec.get("stretch", False))))
    if not rows:
        raise DatasheetError("no [[spec]] rows in the configuration")
    return rows


def drawn_blocks():
    data = tomllib.loads((ROOT / "signoff" / "assurebor.toml").read_text())
    return sorted(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))


def load_values(run):
    """{row: [(where, value, netlist)]} from spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run the sign-off first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row,where,value,unit,netlist header")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} has value {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def load_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    report = json.loads(path.read_text())
    for key in ("verdict", "version"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def front_page(path):
    """(diagram lines, port rows) from the README: its first fenced block and its Port table."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    fences = [k for k, line in enumerate(lines) if line.startswith("```")]
    if len(fences) < 2:
        raise DatasheetError(f"{path} has no fenced block diagram")
    diagram = lines[fences[0] + 1:fences[1]]
    start = next((k for k, line in enumerate(lines) if line.startswith("| Port |")), None)
    if start is None:
        raise DatasheetError(f"{path} has no Port table")
    ports = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 3:
            raise DatasheetError(f"{path}: port row {line!r} has {len(cells)} cells, not 3")
        ports.append(tuple(cells))
    if not diagram or not ports:
        raise DatasheetError(f"{path}: empty block diagram or Port table")
    return diagram, ports


def pending_rows():
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return [line for line in lines if line.strip() and not line.lstrip().startswith("#")]


# FIGURES
def typical(entries):
    """The value at tt, 27 C, or None when the row has none there."""
    for where, value, _ in entries:
        if where in ("tt", "tt temp=27"):
            return value
    return None


def number(value):
    return "" if value is None else f"{value:.5g}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise DatasheetError("a row without a limit")


def status(entries, low, high):
    if not entries:
        return "not measured"
    worst_low = min(v for _, v, _ in entries)
    worst_high = max(v for _, v, _ in entries)
    met = (low is None or worst_low >= low) and (high is None or worst_high <= high)
    return "met" if met else "missed"


def temperatures(entries):
    """The temperatures in C that a row's figures were taken at, lowest first, from 'temp=' in where."""
    found = set()
    for where, _, _ in entries:
        match = re.search(r"temp=(-?\d+(?:\.\d+)?)", where)
        if match:
            found.add(float(match.group(1)))
    return [f"{t:g}" for t in sorted(found)]


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def characteristics(rows, values):
    table = [("Row", "Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Where min / max", "Netlist", "Status")]
    for name, about, low, high, unit, stretch in rows:
        entries = values.get(name, [])
        if entries:
            low_entry = min(entries, key=lambda e: e[1])
            high_entry = max(entries, key=lambda e: e[1])
            where = low_entry[0] if low_entry[0] == high_entry[0] else f"{low_entry[0]} / {high_entry[0]}"
            netlist = ", ".join(sorted({e[2] for e in entries}))
            least, most = number(low_entry[1]), number(high_entry[1])
        else:
            where = netlist = least = most = ""
        state = status(entries, low, high) + (" (stretch)" if stretch else "")
        temps = temperatures(entries)
        if temps:
            about = f"{about}; figures at {listed(temps)} C only"
        table.append((name, about, limit_text(low, high), least, number(typical(entries)), most, unit,
                      where, netlist, state))
    return table


def rst_table(rows):
    widths = [max(len(str(row[i])) for row in rows) for i in range(len(rows[0]))]
    rule = "+" + "+".join("-" * (w + 2) for w in widths) + "+"
    head = "+" + "+".join("=" * (w + 2) for w in widths) + "+"
    lines = [rule]
    for k, row in enumerate(rows):
        lines.append("| " + " | ".join(str(cell).ljust(w) for cell, w in zip(row, widths)) + " |")
        lines.append(head if k == 0 else rule)
    return "\n".join(lines)


def figure(values, name, where):
    for w, value, _ in values.get(name, []):
        if w == where:
            return value
    raise DatasheetError(f"no {name} at {where} in the run")


def budget(values):
    """Threshold error terms from the run's own rows, in mV."""
    sigma = figure(values, "threshold_sigma", "tt, sigma of 30 samples") * 1e3
    step = figure(values, "trim_step", "tt")
    lines = [("Term", "Value", "Row")]
    lines.append(("Untrimmed mismatch, 3 sigma at tt", f"+-{3 * sigma:.1f} mV", "threshold_sigma"))
    lines.append(("Trim quantisation, half the largest step", f"+-{step / 2:.1f} mV", "trim_step"))
    for corner in ("tt", "slow", "fast"):
        temps = {w: v for w, v, _ in values.get("threshold_trimmed", []) if w.startswith(corner + " ")}
        if len(temps) != 3:
            raise DatasheetError(f"threshold_trimmed has {len(temps)} temperatures at {corner}")
        at27 = temps[f"{corner} temp=27"]
        cold, hot = temps[f"{corner} temp=-40"], temps[f"{corner} temp=125"]
        lines.append((f"Trimmed drift at {corner}, at -40 / 125 C from 27 C",
                      f"{(cold - at27) * 1e3:+.1f} / {(hot - at27) * 1e3:+.1f} mV", "threshold_trimmed"))
    return lines


def stopped_points(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make curves")
    with open(path, newline="") as handle:
        return [f"{row['corner']} at {row['x']} C" for row in csv.DictReader(handle) if row["y"] == "stopped"]


# DOCUMENT
def write(run, run_name, out):
    rows, values, report = load_rows(), load_values(run), load_report(run)
    diagram, ports = front_page(ROOT / "README.md")
    drawn = drawn_blocks()
    missing = [name for name, _ in CURVES if not (out.parent / "curves" / name).is_file()]
    if missing:
        raise DatasheetError(f"curves missing under {out.parent / 'curves'}: {missing}; run make curves")
    default = re.search(r"code (\d+)", next(about for name, about, *_ in rows if name == "default_code_rise"))
    if not default:
        raise DatasheetError("the default_code_rise row names no code")
    code = int(default.group(1))
    text = []
    add = text.append
    add(f".. Generated by make datasheet (scripts/datasheet.py) from the {run_name}; edit the generator, not this file.")
    add("")
    add("assurebor datasheet")
    add("===================")
    add("")
    add("Brown-out and power-on reset supervisor for a 1.2 V core rail, IHP SG13G2 (sg13_lv devices),")
    add("powered from the rail it watches. RESET_N is low while VDD is under the falling threshold,")
    add("trimmed to 1.050 V, or while EN is low. The reference is an NMOS near its zero-temperature-")
    add("coefficient point, biased by a beta multiplier; a 5-bit trim switches the taps of an rppd divider.")
    add("A second channel, also powered from VDD, watches a 0.9 V retention rail at VRET against a")
    add("programmable falling threshold of 0.790 V and drives RET_N.")
    add("")
    add(f"Source of every figure: {run_name}, signoff {report['version']}, verdict SIGNOFF {report['verdict']}.")
    add(f"Drawn blocks simulated from their extracted layouts (wiring capacitance): {', '.join(drawn)}; the")
    add("other blocks from their schematics. The sign-off labels a row 'schematic' when any block it")
    add("simulates is a schematic, and 'configured' for a block bench on the configured netlists.")
    add("Corners: " + "; ".join(f"{k} = {v}" for k, v in CORNER_TEXT.items()) + ".")
    add("")
    add("Pinout")
    add("------")
    add("")
    add(rst_table([("Pin", "Direction", "Description")] + ports))
    add("")
    add("Block diagram")
    add("-------------")
    add("")
    add("::")
    add("")
    for line in diagram:
        add("    " + line if line else "")
    add("")
    add("Electrical characteristics")
    add("--------------------------")
    add("")
    add("Min and max over the corners, temperatures and samples that each row runs; typ at tt, 27 C.")
    add("")
    add(rst_table(characteristics(rows, values)))
    add("")
    temps = temperatures(values.get("threshold_trimmed", []))
    if len(temps) > 1:
        add(f"The trimmed falling threshold is not monotonic in temperature, so its figures at {listed(temps)} C")
        add("do not bound it at the temperatures between them.")
        add("")
    add("Power-up default code")
    add("---------------------")
    add("")
    add(f"Before the trim is loaded the TRIM pins should carry code {code} (TRIM4..0 = {code:05b}). Its rising")
    add(f"threshold at slow is {number(figure(values, 'default_code_rise', 'slow'))} V (row default_code_rise), under the slow rail of")
    add("1.14 V with three sigmas of the untrimmed mismatch.")
    add("")
    add("Error budget")
    add("------------")
    add("")
    add(rst_table(budget(values)))
    add("")
    add("The drift terms are taken at -40, 27 and 125 C only and do not bound the drift between them.")
    add("")
    add("How to trim")
    add("-----------")
    add("")
    add("At 27 C, sweep VDD down slowly (0.2 mV/us or slower) from above the rising threshold and read the")
    add("supply at which RESET_N falls, at a starting code of 16. The threshold rises monotonically with")
    add("the code by one step of at most 8 mV; bisect over the five bits and keep the code whose")
    add("falling threshold lies nearest 1.050 V (scripts/trim.py does this on the models).")
    add("")
    add("Curves")
    add("------")
    add("")
    add("Made by scripts/curves.py (make curves) with ngspice on the same run's netlists and headers.")
    stopped = stopped_points(out.parent / "curves" / "curves.csv")
    if stopped:
        add("Points whose threshold run stopped in ngspice and are missing from the temperature curves:")
        add(", ".join(stopped) + ".")
    add("")
    for name, caption in CURVES:
        add(f".. figure:: curves/{name}")
        add("")
        add(f"   {caption}.")
        add("")
    add("Drawn blocks")
    add("------------")
    add("")
    for name in LAYOUTS:
        add(f".. figure:: {name}_layout.png")
        add("")
        add(f"   {name}, from its GDS by scripts/plot_layout.py.")
        add("")
    add("Open items")
    add("----------")
    add("")
    add("Rows still open in the sign-off (signoff/pending):")
    add("")
    for line in pending_rows():
        key, _, reason = line.partition(" ")
        add(f"- {key}: {reason.strip()}")
    add("")
    out.write_text("\n".join(text))


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    try:
        write(Path(argv[1]), argv[2], Path(argv[3]))
    except (DatasheetError, KeyError, StopIteration) as error:
        raise SystemExit(f"datasheet.py: {error!r}")
    print(f"wrote {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
