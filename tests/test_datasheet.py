import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

ROWS = [("hysteresis", "Rising minus falling threshold", 20, 60, "mV", False)]


def values_csv(tmp_path, body):
    folder = tmp_path / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + body)
    return tmp_path


# CHARACTERISTICS

def test_min_typ_max_known_answer(tmp_path):
    # unequal values with the largest first, then the smallest first
    for k, body in enumerate(("hysteresis,fast,38.8,mV,schematic\nhysteresis,tt,34.3,mV,schematic\nhysteresis,slow,30.9,mV,schematic\n",
                 "hysteresis,slow,30.9,mV,schematic\nhysteresis,tt,34.3,mV,schematic\nhysteresis,fast,38.8,mV,schematic\n")):
        run = values_csv(tmp_path / str(k), body)
        table = datasheet.characteristics(ROWS, datasheet.load_values(run))
        row = table[1]
        assert row[3:6] == ("30.9", "34.3", "38.8")
        assert row[7] == "slow / fast"
        assert row[9] == "met"


def test_missed_row(tmp_path):
    run = values_csv(tmp_path, "hysteresis,tt,12.3,mV,schematic\n")
    assert datasheet.characteristics(ROWS, datasheet.load_values(run))[1][9] == "missed"


def test_unmeasured_row():
    assert datasheet.characteristics(ROWS, {})[1][9] == "not measured"


def test_garbled_value_fails(tmp_path):
    run = values_csv(tmp_path, "hysteresis,tt,abc,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_values(run)


def test_missing_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_values(tmp_path)


# BUDGET

def test_budget_known_answer(tmp_path):
    body = "threshold_sigma,\"tt, sigma of 30 samples\",0.01,V,schematic\ntrim_step,tt,8.0,mV,schematic\n"
    for corner, (cold, room, hot) in {"tt": (1.047, 1.050, 1.046), "slow": (1.040, 1.045, 1.034),
                                      "fast": (1.048, 1.048, 1.062)}.items():
        for temp, value in ((-40, cold), (27, room), (125, hot)):
            body += f"threshold_trimmed,{corner} temp={temp},{value},V,schematic\n"
    lines = datasheet.budget(datasheet.load_values(values_csv(tmp_path, body)))
    assert lines[1][1] == "+-30.0 mV"
    assert lines[2][1] == "+-4.0 mV"
    assert lines[4][1] == "-5.0 / -11.0 mV"  # slow: cold minus room, hot minus room
    assert lines[5][1] == "+0.0 / +14.0 mV"


def test_budget_missing_temperature_fails(tmp_path):
    body = ("threshold_sigma,\"tt, sigma of 30 samples\",0.01,V,schematic\ntrim_step,tt,8.0,mV,schematic\n"
            "threshold_trimmed,tt temp=27,1.05,V,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.budget(datasheet.load_values(values_csv(tmp_path, body)))


# TEMPERATURES

def test_temperatures_known_answer(tmp_path):
    # unequal temperatures, hottest first, then coldest first
    for k, order in enumerate(((125, 27, -40), (-40, 27, 125))):
        body = "".join(f"threshold_trimmed,tt temp={t},1.05,V,schematic\n" for t in order)
        values = datasheet.load_values(values_csv(tmp_path / str(k), body))
        assert datasheet.temperatures(values["threshold_trimmed"]) == ["-40", "27", "125"]
        rows = [("threshold_trimmed", "Falling threshold after trim", 1.025, 1.075, "V", False)]
        about = datasheet.characteristics(rows, values)[1][1]
        assert about == "Falling threshold after trim; figures at -40, 27 and 125 C only"


def test_row_without_temperatures_has_no_note(tmp_path):
    run = values_csv(tmp_path, "hysteresis,tt,34.3,mV,schematic\n")
    table = datasheet.characteristics(ROWS, datasheet.load_values(run))
    assert table[1][1] == "Rising minus falling threshold"


# FRONT PAGE

README = """# ip

```
 A --> B
```

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Rail |
| RET_N | output | Push-pull |

## Results
"""


def test_front_page_known_answer(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(README)
    diagram, ports = datasheet.front_page(path)
    assert diagram == [" A --> B"]
    assert ports == [("VDD", "supply", "Rail"), ("RET_N", "output", "Push-pull")]


def test_front_page_without_diagram_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(README.replace("```\n A --> B\n```\n", ""))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.front_page(path)


def test_front_page_garbled_port_row_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(README.replace("| RET_N | output | Push-pull |", "| RET_N | output |"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.front_page(path)


def test_front_page_missing_readme_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.front_page(tmp_path / "README.md")
