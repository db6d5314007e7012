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
