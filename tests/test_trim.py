import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim  # noqa: E402

CASES = Path(__file__).parent / "cases"


def linear(step_mv=7.9, low=0.928):
    return {code: low + code * step_mv / 1000 for code in range(32)}


# SEARCH

def test_known_answer():
    table = linear()
    code, seen = trim.search(trim.from_table(table))
    assert code == 15  # 1.0465 V lies 3.5 mV below, code 16 at 1.0544 V lies 4.4 mV above
    assert len(seen) <= 6


def test_known_answer_shifted():
    table = {code: 0.900 + code * 0.008 for code in range(32)}
    code, _ = trim.search(trim.from_table(table))
    assert code == 19  # 1.052 V, against 1.044 V at code 18


def test_unequal_neighbours_lower_nearer():
    table = linear()
    table[16], table[17] = 1.0505, 1.0560
    table[15] = 1.0420
    assert trim.search(trim.from_table(table))[0] == 16


def test_unequal_neighbours_upper_nearer():
    table = linear()
    table[15], table[16] = 1.0440, 1.0510
    assert trim.search(trim.from_table(table))[0] == 16
    table[15], table[16] = 1.0490, 1.0580
    assert trim.search(trim.from_table(table))[0] == 15


def test_tie_goes_to_lower_code():
    table = linear()
    table[15], table[16] = 1.046, 1.054
    assert trim.search(trim.from_table(table))[0] == 15


def test_ends_of_range():
    assert trim.search(trim.from_table({code: 1.2 + code * 0.008 for code in range(32)}))[0] == 0
    assert trim.search(trim.from_table({code: 0.7 + code * 0.008 for code in range(32)}))[0] == 31


def test_not_monotonic_fails():
    table = linear()
    table[8] = 1.060  # above code 16, which the search visits first
    with pytest.raises(trim.TrimError, match="do not rise"):
        trim.search(trim.from_table(table))


def test_missing_code_fails():
    table = linear()
    del table[16]
    with pytest.raises(trim.TrimError, match="code 16 is missing"):
        trim.search(trim.from_table(table))


# NGSPICE OUTPUT

def test_parse_fall():
    assert trim.parse_fall((CASES / "threshold_ok.log").read_text()) == pytest.approx(1.04872)


@pytest.mark.parametrize("name, message", [
    ("threshold_failed.log", "not a number"),
    ("threshold_empty.log", "has no fall_v"),
    ("threshold_garbled.log", "not a number"),
    ("threshold_twice.log", "2 values"),
    ("threshold_millivolts.log", "outside any threshold"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.parse_fall((CASES / name).read_text())


def test_missing_output_fails():
    with pytest.raises(FileNotFoundError):
        trim.parse_fall((CASES / "no_such.log").read_text())


# HEADER

def test_nominal_header():
    header = (CASES / "header_mismatch.spice").read_text()
    nominal = trim.nominal_header(header)
    assert "_mismatch" not in nominal
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in nominal
    assert ".temp 27\n" in nominal and ".temp -40" not in nominal


def test_header_without_temp_fails():
    with pytest.raises(trim.TrimError, match="0 .temp lines"):
        trim.nominal_header(".lib /kit/cornerMOSlv.lib mos_tt\n")


def test_own_models_header_keeps_mismatch():
    header = (CASES / "header_mismatch.spice").read_text()
    own = trim.header_at(header, 27)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n" in own
    assert ".option seed=7\n" in own
    assert ".temp 27\n" in own and ".temp -40" not in own
    assert ".temp 125\n" in trim.header_at(header, 125)


def test_parse_temps():
    assert trim.parse_temps("-40,27,125") == [-40, 27, 125]
    assert trim.parse_temps("125,-40") == [125, -40]


@pytest.mark.parametrize("text", ["", "-40;27", "cold", "27,", "-40,27,400"])
def test_parse_temps_garbage_fails(text):
    with pytest.raises(trim.TrimError):
        trim.parse_temps(text)


def test_deck_text_sets_bits():
    text = trim.deck_text("@HEADER@\n.include @NETLIST@\n@TRIM@\n", "* header", "cells.spice", 0b10110)
    assert ".param trim0=0 trim1=1 trim2=1 trim3=0 trim4=1" in text


def test_deck_without_placeholder_fails():
    with pytest.raises(trim.TrimError, match="@TRIM@"):
        trim.deck_text("@HEADER@\n@NETLIST@\n", "", "x", 3)


# SWEEP AND RETRY

def test_sweep_figures_known_answer():
    table = {code: 0.92 + 0.0079 * code for code in range(32)}
    table[10] += 0.001          # steps 9 to 10 become 8.9 mV, 10 to 11 become 6.9 mV
    lowest, highest, step = trim.sweep_figures(table)
    assert lowest == pytest.approx(0.92)
    assert highest == pytest.approx(0.92 + 0.0079 * 31)
    assert step == pytest.approx(8.9, abs=1e-6)


def test_sweep_figures_largest_step_either_order():
    table = {code: 0.92 + 0.0079 * code for code in range(32)}
    table[31] += 0.002          # the largest step is the last one
    assert trim.sweep_figures(table)[2] == pytest.approx(9.9, abs=1e-6)
    table = {code: 0.92 + 0.0079 * code for code in range(32)}
    table[0] -= 0.002           # the largest step is the first one
    assert trim.sweep_figures(table)[2] == pytest.approx(9.9, abs=1e-6)


def test_sweep_figures_missing_code_fails():
    table = {code: 0.92 + 0.0079 * code for code in range(32)}
    del table[7]
    with pytest.raises(trim.TrimError, match="lacks the codes"):
        trim.sweep_figures(table)


def test_sweep_figures_not_monotonic_fails():
    table = {code: 0.92 + 0.0079 * code for code in range(32)}
    table[12] = table[11] - 0.001
    with pytest.raises(trim.TrimError, match="do not rise"):
        trim.sweep_figures(table)


def test_smaller_step_scales_the_tran_line():
    text = "x\n.tran 0.1u 620u\n.end\n"
    assert ".tran 5e-08 620u" in trim.smaller_step(text, 0.5)


def test_smaller_step_scales_the_fine_windows():
    text = trim.smaller_step("t\n.param fine=50n\n.tran 0.2u 1m\n", 0.5)
    assert ".param fine=2.5e-08\n" in text
    assert ".tran 1e-07 1m" in text
    assert trim.smaller_step("t\n.tran 0.2u 1m\n", 0.5) == "t\n.tran 1e-07 1m\n"


def test_smaller_step_two_fine_lines_fail():
    with pytest.raises(trim.TrimError, match="fine"):
        trim.smaller_step("t\n.param fine=50n\n.param fine=20n\n.tran 0.2u 1m\n", 0.5)


def test_smaller_step_needs_one_tran_line():
    with pytest.raises(trim.TrimError, match="0 .tran lines"):
        trim.smaller_step("x\n.dc v1 0 1 0.1\n", 0.5)
    with pytest.raises(trim.TrimError, match="2 .tran lines"):
        trim.smaller_step(".tran 1u 2u\n.tran 1u 3u\n", 0.5)


def test_parse_number_suffixes_and_garbage():
    assert trim.parse_number("0.1u") == pytest.approx(1e-7)
    assert trim.parse_number("5n") == pytest.approx(5e-9)
    assert trim.parse_number("2meg") == pytest.approx(2e6)
    with pytest.raises(trim.TrimError):
        trim.parse_number("fast")


def test_empty_figures_line_declares_nothing():
    assert trim.declared_figures("title\n* figures:\n@HEADER@\n") == []
    assert trim.declared_figures("title\n* figures: fall_v rise_v\n") == ["fall_v", "rise_v"]


# RETRY

class _Stopped:
    returncode = 1
    stdout = "doAnalyses: Timestep too small\n"
    stderr = ""


def _count_runs(monkeypatch):
    calls = []
    monkeypatch.setattr(trim.subprocess, "run", lambda *args, **kwargs: calls.append(args) or _Stopped())
    return calls


def test_dc_deck_stop_is_not_retried(monkeypatch, tmp_path):
    calls = _count_runs(monkeypatch)
    with pytest.raises(trim.TrimError, match="ngspice failed on code 3"):
        trim.simulate("@HEADER@\n.include @NETLIST@\n@TRIM@\n.dc vx 0 1 10m\n", "* h", "n.spice", 3,
                      tmp_path, "threshold")
    assert len(calls) == 1


def test_transient_stop_is_retried_then_fails(monkeypatch, tmp_path):
    calls = _count_runs(monkeypatch)
    with pytest.raises(trim.TrimError, match="ngspice failed on code 3"):
        trim.simulate("@HEADER@\n.include @NETLIST@\n@TRIM@\n.tran 0.1u 10u\n", "* h", "n.spice", 3,
                      tmp_path, "dip")
    assert len(calls) == 1 + len(trim.RETRY_SCALES)
    assert ".tran 1.25e-08 10u" in (tmp_path / "dip_03.sp").read_text()  # the last, 0.125 of 0.1 us


# ONE SIMULATOR FOR A SEARCH
# The falling-only deck's own sweeps on a toy supervisor (tests/cases/toy_supervisor.spice) whose
# threshold is 0.93 V + 7.9 mV * code, run by ngspice in pipe mode.

TOY = CASES / "toy_supervisor.spice"
TOY_HEADER = "* toy\n.temp 27\n.param vdd=1.2\n.param vret=0.9\n"


def toy_deck():
    deck = trim.SEARCH_DECK.read_text()
    assert ".include @ROOT@/top/assurebor.spice\n" in deck
    return deck.replace(".include @ROOT@/top/assurebor.spice\n", "")


def toy_session(tmp_path, deck=None, netlist=TOY):
    return trim.Session(deck or toy_deck(), TOY_HEADER, netlist, tmp_path)


def test_session_fall_known_answer(tmp_path):
    session = toy_session(tmp_path)
    try:
        assert session.fall(16) == pytest.approx(0.93 + 16 * 0.0079, abs=1e-4)
        assert session.fall(3) == pytest.approx(0.93 + 3 * 0.0079, abs=1e-4)
    finally:
        session.close()
    assert "code 3" in (tmp_path / "search.log").read_text()


def test_session_below_either_side(tmp_path):
    session = toy_session(tmp_path)
    try:
        assert session.below(15)  # 1.0485 V under 1.05 V
        assert not session.below(16)  # 1.0564 V over it
        assert not session.below(31)
        assert session.below(0)
    finally:
        session.close()


def test_session_search_measures_two_codes(tmp_path):
    session = toy_session(tmp_path)
    try:
        code, seen = trim.search(session.fall, below=session.below)
    finally:
        session.close()
    assert code == 15
    assert sorted(seen) == [15, 16]


def test_session_missing_pin_resistor_fails(tmp_path):
    deck = toy_deck()
    circuit = (trim.ROOT / "benches/threshold_circuit.inc").read_text().replace("Rt0h ", "Rzero ")
    deck = deck.replace(".include @ROOT@/benches/threshold_circuit.inc\n", circuit)
    session = toy_session(tmp_path, deck)
    with pytest.raises(trim.TrimError, match="rt0h"):
        session.fall(5)


def test_session_not_released_fails(tmp_path):
    netlist = tmp_path / "toy_high.spice"
    netlist.write_text(TOY.read_text().replace(".param thr0=0.93", ".param thr0=1.4"))
    session = toy_session(tmp_path, netlist=netlist)
    with pytest.raises(trim.TrimError, match="not released|stopped"):
        session.fall(5)


def test_session_garbled_deck_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="0 .control blocks"):
        toy_session(tmp_path, "title\n@HEADER@\n.include @NETLIST@\n@TRIM@\n.end\n")


# RETENTION CHANNEL
# The retention decks' own sweeps on the toy, whose RET_N falls at VRET = 0.70 V + 5.3 mV * code.

def toy_ret_deck(deck=None):
    deck = deck or trim.RET_SEARCH_DECK.read_text()
    assert ".include @ROOT@/top/assurebor.spice\n" in deck
    return deck.replace(".include @ROOT@/top/assurebor.spice\n", "")


def toy_ret_session(tmp_path, main_code=16, header=TOY_HEADER, deck=None):
    session = trim.Session(toy_ret_deck(deck), header, TOY, tmp_path, "ret_search")
    if main_code is not None:
        session.set_code(main_code)
    return session


def test_ret_session_fall_known_answer(tmp_path):
    session = toy_ret_session(tmp_path)
    try:
        assert session.ret_fall(16) == pytest.approx(0.70 + 16 * 0.0053, abs=1e-4)
        assert session.ret_fall(2, 1.08) == pytest.approx(0.70 + 2 * 0.0053, abs=1e-4)
    finally:
        session.close()


def test_ret_session_below_either_side(tmp_path):
    session = toy_ret_session(tmp_path)
    try:
        assert session.ret_below(16, 0.790)  # 0.7848 V under 0.790 V
        assert not session.ret_below(17, 0.790)  # 0.7901 V over it
        assert session.ret_below(0, 0.790, 1.1)
        assert not session.ret_below(31, 0.790)
    finally:
        session.close()


def test_ret_session_main_channel_known_answer(tmp_path):
    # the retention deck runs the main channel's sweeps too, VRET parked
    session = toy_ret_session(tmp_path, main_code=None)
    try:
        assert session.fall(16) == pytest.approx(0.93 + 16 * 0.0079, abs=1e-4)
        assert session.below(15) and not session.below(16)
        # a retention sweep between two main sweeps leaves them unchanged
        assert session.ret_fall(16) == pytest.approx(0.7848, abs=1e-4)
        assert session.fall(3) == pytest.approx(0.93 + 3 * 0.0079, abs=1e-4)
    finally:
        session.close()


def test_ret_sweep_needs_main_code(tmp_path):
    session = toy_ret_session(tmp_path, main_code=None)
    try:
        with pytest.raises(trim.TrimError, match="TRIM's code first"):
            session.ret_fall(16)
    finally:
        session.close()


def test_program_one_session(tmp_path):
    # main code 15 (1.0485 V), then 0.7901 V at code 17 lies 0.1 mV from the target, 0.7848 V at
    # code 16 5.2 mV under it; all in the one ngspice
    session = toy_ret_session(tmp_path, main_code=None)
    try:
        main_code, seen, code, ret_seen = trim.program(session)
        assert (main_code, sorted(seen), code, sorted(ret_seen)) == (15, [15, 16], 17, [16, 17])
        _, seen, code, _ = trim.program(session, target=0.7555, main_code=20)
        assert (seen, code) == ({}, 10)  # 0.7530 V against 0.7583 V at code 11
    finally:
        session.close()
    assert (tmp_path / "ret_search.log").read_text().count("ngspice-45 done") == 1
    assert len(list(tmp_path.glob("*.sp"))) == 1


def test_ret_reset_low_fails(tmp_path):
    # main code 31 puts RESET_N's threshold at 1.175 V, over a supply of 1.08 V
    session = toy_ret_session(tmp_path, main_code=31)
    with pytest.raises(trim.TrimError, match="RESET_N is not released"):
        session.ret_below(16, 0.790, 1.08)
    session = toy_ret_session(tmp_path, main_code=31)
    with pytest.raises(trim.TrimError, match="RESET_N is not released"):
        session.ret_fall(16, 1.08)


def test_ret_thresholds_known_answer(tmp_path, monkeypatch):
    deck = tmp_path / "toy_ret_threshold.sp"
    deck.write_text(toy_ret_deck(trim.RET_DECK.read_text()))
    monkeypatch.setattr(trim, "RET_DECK", deck)
    fall, rise = trim.ret_thresholds(TOY_HEADER, TOY, tmp_path, 16, 10, vdd=1.08)
    # the toy has no hysteresis: both edges at 0.753 V, the rising one within its sweep's 0.5 mV
    assert fall == pytest.approx(0.753, abs=1e-4)
    assert rise == pytest.approx(0.753, abs=6e-4)
    with pytest.raises(trim.TrimError, match="RESET_N is not released"):
        trim.ret_thresholds(TOY_HEADER, TOY, tmp_path, 31, 10, vdd=1.08)


def test_ret_figures_low_supply(tmp_path, capsys):
    # 'low' is the main falling threshold plus 5 mV: 0.93 + 15 * 7.9 mV + 5 mV = 1.0535 V
    trim.ret_figures(toy_ret_deck(trim.RET_DECK.read_text()), TOY_HEADER, TOY, tmp_path, "t", 15, 10,
                     ["ret_fall_v", "ret_rise_v", "ret_hyst_mv"], ["low", 1.32])
    out = capsys.readouterr().out
    main = float(re.search(r"\* main falling threshold (\S+) V at code 15", out).group(1))
    assert main == pytest.approx(1.0485, abs=1e-4)  # a step in the toy, 0.05 mV sweep steps
    assert f"* VDD {main + 0.005:.5f} V" in out and "* VDD 1.32000 V" in out
    assert out.count("ret_fall_v = 0.753") == 2


def test_ret_deck_main_not_released_tries_every_way_then_fails(tmp_path):
    # RESET_N's threshold over 1.32 V: each retry (node shunt up, down, rise from 0 V) is logged
    netlist = tmp_path / "toy_high.spice"
    netlist.write_text(TOY.read_text().replace(".param thr0=0.93", ".param thr0=1.4"))
    session = trim.Session(toy_ret_deck(), TOY_HEADER, netlist, tmp_path, "ret_search")
    session.set_code(5)
    with pytest.raises(trim.TrimError, match="even after a rise from 0 V"):
        session.fall(5)
    session.close()
    log = (tmp_path / "ret_search.log").read_text()
    assert sum(line.startswith("* RESET_N low at the first point") for line in log.splitlines()) == 3
    with pytest.raises(trim.TrimError, match="unknown sweep leg"):
        session.sweep("vss", 1.2, 1.32, -1, 1, 1, 0.05, 0.1)


def test_ret_sweep_main_latch_tie_current_fails(tmp_path):
    # a toy whose HYS is driven to VDD through 1 kohm: the tie to 0 V carries about 1 mA
    netlist = tmp_path / "toy_hys.spice"
    netlist.write_text(TOY.read_text().replace("Rhold vdd hold_n 1k\n", "Rhold vdd hold_n 1k\nRhy vdd hys 1k\n", 1))
    session = toy_ret_session(tmp_path, main_code=16)
    session.close()
    session = trim.Session(toy_ret_deck(), TOY_HEADER, netlist, tmp_path, "ret_search")
    session.set_code(16)
    try:
        with pytest.raises(trim.TrimError, match="HYS needs .* nA from its tie"):
            session.ret_fall(16, 1.1)
        # at RET_VDD and over it the main channel is out of its band and the tie stays open
        assert session.ret_fall(16) == pytest.approx(0.7848, abs=1e-4)
        # the main channel's own sweeps leave the tie open
        assert session.fall(16) == pytest.approx(0.93 + 16 * 0.0079, abs=1e-4)
    finally:
        session.close()


def test_walk():
    assert trim.walk(1.32) == (1.32, 0)
    start, span = trim.walk(1.0535)
    assert span == pytest.approx(0.26) and start == pytest.approx(1.3135)
    for bad in (0.4, 1.33):
        with pytest.raises(trim.TrimError, match="outside"):
            trim.walk(bad)


def test_parse_vdds():
    assert trim.parse_vdds("low,1.32") == ["low", 1.32]
    for bad in ("lowest,1.32", "1.4", ""):
        with pytest.raises(trim.TrimError, match="--vdds"):
            trim.parse_vdds(bad)


def test_crossing_both_ways():
    level = [0.80, 0.79, 0.78, 0.77]
    assert trim.crossing(level, [0.5, 0.3, -0.1, -0.5], -1) == pytest.approx(0.7825)
    assert trim.crossing(level, [0.5, 0.3, -0.1, -0.5], 1) is None
    assert trim.crossing(level, [-0.5, -0.1, 0.3, 0.5], 1) == pytest.approx(0.7875)
    assert trim.crossing(level, [-0.5, -0.1, 0.3, 0.5], -1) is None


def test_read_table_garbled(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("v(x) v(vret)\n0 0.95\n0.01 nan?\n")
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.read_table(path, ("v(x)", "v(vret)"))
    path.write_text("v(x)\n0\n")
    with pytest.raises(trim.TrimError, match="lacks"):
        trim.read_table(path, ("v(x)", "v(vret)"))
    with pytest.raises(trim.TrimError, match="no sweep file"):
        trim.read_table(tmp_path / "none.txt", ("v(x)",))


def test_header_vdd():
    assert ".param vdd=1.08\n" in trim.header_vdd("x\n.param vdd=1.2\n.temp 27\n", 1.08)
    with pytest.raises(trim.TrimError, match="0 '.param vdd=' lines"):
        trim.header_vdd("x\n.temp 27\n", 1.08)


def test_parse_list():
    assert trim.parse_list("1.08,1.32", "--vdds", 0.5, 1.5) == [1.08, 1.32]
    for bad in ("1.08;1.32", "", "1.08,9"):
        with pytest.raises(trim.TrimError, match="--vdds"):
            trim.parse_list(bad, "--vdds", 0.5, 1.5)


# SEARCH BY SIGNS

def test_search_with_signs_known_answer():
    table = linear()
    code, seen = trim.search(trim.from_table(table), below=lambda one: table[one] < trim.TARGET_V)
    assert code == 15
    assert sorted(seen) == [15, 16]


def test_search_with_signs_ends_of_range():
    for low, expected in ((1.2, 0), (0.7, 31)):
        table = {code: low + code * 0.008 for code in range(32)}
        assert trim.search(trim.from_table(table), below=lambda one: table[one] < trim.TARGET_V)[0] == expected


def test_search_sign_against_measure_fails():
    table = linear()
    # the sweep says code 16 lies under the target, the measured 1.0544 V lies 4.4 mV over it
    with pytest.raises(trim.TrimError, match="code 16"):
        trim.search(trim.from_table(table), below=lambda one: table[one] < trim.TARGET_V or one == 16)


def test_search_sign_within_tolerance_passes():
    table = linear()
    table[16] = 1.0504  # 0.4 mV over the target: a 10 mV sweep may call it either side
    code, _ = trim.search(trim.from_table(table), below=lambda one: one <= 16)
    assert code == 16


# WINDOWS FROM THE EVENTS DECK

def test_events_text_sets_levels():
    text = trim.events_text("title\n@EVENTS@\n.tran 0.2u 1m\n", {"hold_v": 0.7675, "rise_v": 1.0625})
    assert ".param hold_v=0.7675 rise_v=1.0625\n" in text
    assert "@EVENTS@" not in text


def test_events_text_without_events_deck_fails():
    with pytest.raises(trim.TrimError, match="no --events deck"):
        trim.events_text("title\n@EVENTS@\n", None)


@pytest.mark.parametrize("deck, count", [("title\n.tran 0.2u 1m\n", 0), ("@EVENTS@\n@EVENTS@\n", 2)])
def test_events_text_needs_one_line(deck, count):
    with pytest.raises(trim.TrimError, match=f"has {count} @EVENTS@ lines"):
        trim.events_text(deck, {"hold_v": 0.77})


def test_events_text_plain_deck_unchanged():
    assert trim.events_text("title\n.tran 0.2u 1m\n", None) == "title\n.tran 0.2u 1m\n"
