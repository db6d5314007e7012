import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
from trim import TrimError  # noqa: E402

CASES = Path(__file__).parent / "cases"
DIVIDER_NAMES = model_bench.BLOCKS[1][1]


def figures():
    """A full set of block figures for a made-up corner."""
    values = model_bench.parse_figures((CASES / "model_divider_ok.log").read_text(), DIVIDER_NAMES)
    values.update({
        "vref0_v": 0.4138, "s_vref": 0.006, "offset_fall_mv": 0.8, "offset_rise_mv": 0.9,
        "delay_fall_us": 1.08, "delay_rise_us": 0.45, "deglitch_fall_us": 1.0, "deglitch_rise_us": 0.66,
        "driver_fall_ns": 0.6, "driver_rise_ns": 0.55, "en_assert_ns": 6.8,
        "hold_rise_v": 0.30, "sv_fall_v": 0.21, "timer_us": 49.2, "timer_en_us": 49.1,
    })
    return values


# BLOCK FIGURES

def test_figure_printed_twice_takes_the_longer():
    log = (CASES / "model_reference_twice.log").read_text()
    values = model_bench.parse_figures(log, ["vref0_v", "s_vref"])
    assert values["vref0_v"] == pytest.approx(0.41378900000, abs=1e-12)
    assert values["s_vref"] == pytest.approx(0.006045, abs=1e-12)


def test_figure_twice_disagreeing_fails():
    log = "vref0_v = 4.137890e-01\nvref0_v = 4.237890e-01\n"
    with pytest.raises(TrimError, match="different values"):
        model_bench.parse_value(log, "vref0_v")


def test_garbled_figure_fails():
    with pytest.raises(TrimError, match="not a number"):
        model_bench.parse_value("offset_fall_mv = 7.75e-01x\n", "offset_fall_mv")
    with pytest.raises(TrimError, match="not a number"):
        model_bench.parse_value("offset_fall_mv = nan\n", "offset_fall_mv")


def test_missing_figure_fails():
    log = (CASES / "model_reference_twice.log").read_text()
    with pytest.raises(TrimError, match="no offset_fall_mv"):
        model_bench.parse_figures(log, ["offset_fall_mv"])
    with pytest.raises(TrimError, match="no vref0_v"):
        model_bench.parse_figures((CASES / "threshold_empty.log").read_text(), ["vref0_v"])


def test_figure_without_its_prefix_fails():
    # VREF in millivolts, a delay in seconds
    with pytest.raises(TrimError, match="outside"):
        model_bench.parse_figures("vref0_v = 413.789\n", ["vref0_v"])
    with pytest.raises(TrimError, match="outside"):
        model_bench.parse_figures("delay_fall_us = 1.08e-06\n", ["delay_fall_us"])


# DIVIDER TABLE

def test_divider_known_answer():
    low, high = model_bench.divider_table(figures())
    assert low[15] == pytest.approx(0.4 / (0.93 + 0.0078 * 15), abs=1e-6)
    assert high[15] == pytest.approx(0.4 / (0.93 + 0.0078 * 15 + 0.035), abs=1e-6)
    assert len(low) == len(high) == 32


def test_divider_missing_code_fails():
    values = figures()
    del values["ratio_high_ppm_c31"]
    with pytest.raises(TrimError, match="lacks ratio_high_ppm_c31"):
        model_bench.divider_table(values)


def test_divider_swapped_sides_fail():
    values = figures()
    values["ratio_low_ppm_c7"], values["ratio_high_ppm_c7"] = values["ratio_high_ppm_c7"], values["ratio_low_ppm_c7"]
    with pytest.raises(TrimError, match="code 7"):
        model_bench.divider_table(values)


def test_divider_not_falling_with_code_fails():
    values = figures()
    values["ratio_low_ppm_c20"] = values["ratio_low_ppm_c19"] + 10
    values["ratio_high_ppm_c20"] = values["ratio_high_ppm_c19"] + 10
    with pytest.raises(TrimError, match="does not fall"):
        model_bench.divider_table(values)


def test_parameter_units():
    parameters = model_bench.model_parameters(figures())
    assert parameters["OFFSET_FALL"] == pytest.approx(0.8e-3)
    assert parameters["OFFSET_RISE"] == pytest.approx(0.9e-3)
    assert parameters["COMP_FALL_NS"] == pytest.approx(1080)
    assert parameters["DEGLITCH_RISE_NS"] == pytest.approx(660)
    assert parameters["DRIVER_FALL_NS"] == pytest.approx(0.6)
    assert parameters["TIMER_NS"] == pytest.approx(49200)
    assert parameters["HOLD_FALL_V"] == pytest.approx(0.21)


# MODEL RUN

def test_model_output_known_answer():
    fall, rise = model_bench.parse_model((CASES / "model_sweep_ok.log").read_text())
    assert (fall, rise) == (pytest.approx(1.04602), pytest.approx(1.08049))


def test_model_output_fatal_fails():
    with pytest.raises(TrimError, match="stopped"):
        model_bench.parse_model((CASES / "model_sweep_fatal.log").read_text())


def test_model_output_missing_or_swapped_fails():
    with pytest.raises(TrimError, match="no rise_v"):
        model_bench.parse_model("fall_v = 1.0460200\n")
    with pytest.raises(TrimError, match="not above"):
        model_bench.parse_model("fall_v = 1.0804900\nrise_v = 1.0460200\n")


def test_model_sweep_matches_its_equation(tmp_path):
    """The model's slow sweep in Icarus lands on the trip equation of its own parameters."""
    values = figures()
    low, high = model_bench.divider_table(values)
    parameters = model_bench.model_parameters(values)
    model_bench.write_parameters(tmp_path, parameters, low, high)
    fall, rise = model_bench.run_model(tmp_path, 15)

    vref0, slope, vdd0 = parameters["VREF0"], parameters["S_VREF"], parameters["VDD0"]
    fall_expected = (vref0 - slope * vdd0 + parameters["OFFSET_FALL"]) / (low[15] - slope)
    rise_expected = (vref0 - slope * vdd0 + parameters["OFFSET_RISE"]) / (high[15] - slope)
    assert fall == pytest.approx(fall_expected, abs=20e-6)
    assert rise == pytest.approx(rise_expected, abs=20e-6)
    # by hand: (0.4138 - 0.0063 + 0.0008) / (0.382044 - 0.006) and 0.4084 / (0.369686 - 0.006)
    assert fall == pytest.approx(1.08578, abs=30e-6)
    assert rise == pytest.approx(1.12295, abs=30e-6)


def test_model_bad_divider_table_fails(tmp_path):
    values = figures()
    low, high = model_bench.divider_table(values)
    model_bench.write_parameters(tmp_path, model_bench.model_parameters(values), low, high)
    table = tmp_path / "assurebor_divider.txt"
    table.write_text(table.read_text().replace("15 0.", "15 x."))
    with pytest.raises(TrimError, match="model run"):
        model_bench.run_model(tmp_path, 15)


def test_bench_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        model_bench.main(["model_bench.py"])


# RETENTION CHANNEL

RET_DIVIDER_NAMES = model_bench.RET_DIVIDER[1]


def ret_figures():
    """Block figures of the retention channel for a made-up corner; its divider table is
    0.41 / (0.71 + 0.0052 code) with HYS low and 0.41 / (0.735 + 0.0052 code) with HYS high."""
    values = model_bench.parse_figures((CASES / "model_divider_ret_ok.log").read_text(), RET_DIVIDER_NAMES)
    values.update({
        "vref0_v": 0.4138, "s_vref": 0.006, "offset_fall_mv": 0.8, "offset_rise_mv": 0.9,
        "delay_fall_us": 1.08, "delay_rise_us": 0.45, "deglitch_fall_us": 1.0, "deglitch_rise_us": 0.66,
        "driver_fall_ns": 0.6, "driver_rise_ns": 0.55, "en_assert_ns": 6.8,
    })
    return values


def test_ret_blocks_name_the_retention_divider():
    decks = [deck for deck, _ in model_bench.RET_BLOCKS]
    assert "benches/model/divider_ret.sp" in decks
    assert "benches/model/divider.sp" not in decks
    assert (model_bench.ROOT / "benches/model/divider_ret.sp").is_file()


def test_ret_divider_known_answer():
    low, high = model_bench.divider_table(ret_figures(), "retention divider")
    assert low[15] == pytest.approx(0.41 / (0.71 + 0.0052 * 15), abs=1e-6)
    assert high[15] == pytest.approx(0.41 / (0.735 + 0.0052 * 15), abs=1e-6)
    assert len(low) == len(high) == 32


def test_ret_divider_missing_or_garbled_figure_fails():
    values = ret_figures()
    del values["ratio_low_ppm_c16"]
    with pytest.raises(TrimError, match="retention divider run lacks ratio_low_ppm_c16"):
        model_bench.divider_table(values, "retention divider")
    log = (CASES / "model_divider_ret_ok.log").read_text().replace(
        "ratio_high_ppm_c9 = ", "ratio_high_ppm_c9 = x")
    with pytest.raises(TrimError, match="ratio_high_ppm_c9 is not a number"):
        model_bench.parse_figures(log, RET_DIVIDER_NAMES)
    log = (CASES / "model_divider_ret_ok.log").read_text().replace("ratio_low_ppm_c31", "ratio_low_c31")
    with pytest.raises(TrimError, match="no ratio_low_ppm_c31"):
        model_bench.parse_figures(log, RET_DIVIDER_NAMES)


def test_ret_divider_ratio_order_fails():
    values = ret_figures()
    values["ratio_low_ppm_c3"], values["ratio_high_ppm_c3"] = values["ratio_high_ppm_c3"], values["ratio_low_ppm_c3"]
    with pytest.raises(TrimError, match="retention divider, code 3"):
        model_bench.divider_table(values, "retention divider")
    values = ret_figures()
    # the codes in reverse: the threshold would fall with the code
    for code in range(32):
        for side in ("low", "high"):
            values[f"ratio_{side}_ppm_c{code}"] = ret_figures()[f"ratio_{side}_ppm_c{31 - code}"]
    with pytest.raises(TrimError, match="retention divider ratio does not fall from code 0 to 1"):
        model_bench.divider_table(values, "retention divider")
    values = ret_figures()
    values["ratio_low_ppm_c10"] = 1.2e6
    with pytest.raises(TrimError, match="code 10"):
        model_bench.divider_table(values, "retention divider")


def test_ret_parameters_leave_the_holder_out():
    parameters = model_bench.ret_model_parameters(ret_figures())
    assert parameters["VDD0"] == pytest.approx(1.05)
    assert parameters["OFFSET_FALL"] == pytest.approx(0.8e-3)
    assert parameters["DEGLITCH_FALL_NS"] == pytest.approx(1000)
    assert not any(name.startswith(("HOLD", "TIMER")) for name in parameters)


def test_ret_parameter_file(tmp_path):
    values = ret_figures()
    low, high = model_bench.divider_table(values, "retention divider")
    path = model_bench.write_parameters(tmp_path, model_bench.ret_model_parameters(values), low, high, "ret")
    text = path.read_text()
    assert path.name == "assurebor_ret_params.svh"
    assert text.startswith("`define ASSUREBOR_RET_PARAMS #(")
    assert f'.DIVIDER_RET("{tmp_path / "assurebor_divider_ret.txt"}")' in text
    assert ".DIVIDER(" not in text
    rows = (tmp_path / "assurebor_divider_ret.txt").read_text().splitlines()
    assert len(rows) == 32 and rows[15].split()[0] == "15"


def test_ret_model_output_known_answer():
    fall, rise = model_bench.parse_model((CASES / "model_ret_sweep_ok.log").read_text())
    assert (fall, rise) == (pytest.approx(0.79256), pytest.approx(0.81756))


def test_ret_model_sweep_matches_its_equation(tmp_path):
    """The model's VRET sweep at VDD = 1.2 V lands on VRET * ratio = VREF(1.2 V) + offset."""
    values = ret_figures()
    low, high = model_bench.divider_table(values, "retention divider")
    parameters = model_bench.ret_model_parameters(values)
    model_bench.write_parameters(tmp_path, parameters, low, high, "ret")
    fall, rise = model_bench.run_model(tmp_path, 16, "ret")

    vref = parameters["VREF0"] + parameters["S_VREF"] * (1.2 - parameters["VDD0"])
    assert fall == pytest.approx((vref + parameters["OFFSET_FALL"]) / low[16], abs=20e-6)
    assert rise == pytest.approx((vref + parameters["OFFSET_RISE"]) / high[16], abs=20e-6)
    # by hand: VREF 0.4138 + 0.006 * 0.15 = 0.4147; (0.4147 + 0.0008) / 0.41 * 0.7932 and
    # (0.4147 + 0.0009) / 0.41 * 0.8182
    assert fall == pytest.approx(0.80383, abs=30e-6)
    assert rise == pytest.approx(0.82940, abs=30e-6)


def test_ret_model_bad_table_fails(tmp_path):
    values = ret_figures()
    low, high = model_bench.divider_table(values, "retention divider")
    model_bench.write_parameters(tmp_path, model_bench.ret_model_parameters(values), low, high, "ret")
    table = tmp_path / "assurebor_divider_ret.txt"
    table.write_text(table.read_text().replace("16 0.", "15 0."))
    with pytest.raises(TrimError, match="model run"):
        model_bench.run_model(tmp_path, 16, "ret")


def fake_ret_corner(monkeypatch, tmp_path, fall_transistors, not_released=False):
    """The retention bench on a made-up corner: programming, the transistors' thresholds and the
    block runs are stubbed, the model runs in Icarus."""
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header_mismatch.spice").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = {}

    def search_ret_code(nominal_header, netlist, folder, target=0.790):
        calls["search"] = (nominal_header, target)
        return 15, 16, 0.80
    def ret_thresholds(header_text, netlist, folder, main_code, code, vdd=1.2):
        assert main_code == 15
        calls["thresholds"] = (header_text, code, vdd)
        if not_released:
            raise TrimError("RESET_N is not released at 1.2 V")
        return fall_transistors, fall_transistors + 0.025
    values = ret_figures()
    def simulate(template, header_text, netlist, code, folder, stem):
        deck = next(deck for deck, _ in model_bench.RET_BLOCKS if stem == "block_" + Path(deck).stem)
        names = dict(model_bench.RET_BLOCKS)[deck]
        return "".join(f"{name} = {values[name]:.9g}\n" for name in names)

    monkeypatch.setattr(model_bench.trim, "search_ret_code", search_ret_code, raising=False)
    monkeypatch.setattr(model_bench.trim, "ret_thresholds", ret_thresholds, raising=False)
    monkeypatch.setattr(model_bench.trim, "simulate", simulate)
    return calls


def test_ret_bench_known_answer(monkeypatch, tmp_path, capsys):
    calls = fake_ret_corner(monkeypatch, tmp_path, 0.8020)
    assert model_bench.main(["model_bench.py", "--channel", "ret"]) == 0
    out = capsys.readouterr().out
    # programming on the nominal models at 27 C, thresholds on the corner's own header at 1.2 V
    assert "mos_ss\n" in calls["search"][0] and ".temp 27" in calls["search"][0]
    assert calls["search"][1] == pytest.approx(0.790)
    assert "mos_ss_mismatch" in calls["thresholds"][0] and calls["thresholds"][1:] == (16, 1.2)
    # the model falls at 0.80383 V (see the sweep test): 1.83 mV above the transistors
    error = float(re.search(r"(?m)^fall_error_mv = (\S+)$", out).group(1))
    assert error == pytest.approx(1.83, abs=0.03)


def test_ret_bench_fails_without_reset_released(monkeypatch, tmp_path):
    fake_ret_corner(monkeypatch, tmp_path, 0.8020, not_released=True)
    with pytest.raises(TrimError, match="not released"):
        model_bench.main(["model_bench.py", "--channel", "ret"])


def test_bench_channel_option():
    assert model_bench.parse_channel(["model_bench.py"]) == "main"
    assert model_bench.parse_channel(["model_bench.py", "--channel", "ret"]) == "ret"
    for bad in (["--channel"], ["--channel", "retention"], ["ret"]):
        with pytest.raises(SystemExit):
            model_bench.parse_channel(["model_bench.py"] + bad)
