import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tune_divider as tune  # noqa: E402

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells/bor_divider/bor_divider.sch"


def thresholds(lengths, offset=0.5, slope=0.03):
    """Trip points for F(VDD) = offset + slope * VDD: VDD * k = F(VDD)."""
    ratio = tune.below(lengths) / tune.total(lengths)
    return {code: offset / (ratio[code] - slope) for code in range(32)}


def sweep_text(table):
    return "".join(f"* code {code:2d}: {volts:.5f} V\n" for code, volts in table.items())


# KNOWN ANSWER

def test_tuned_ladder_lands_on_target():
    lengths = tune.read_lengths(SCHEMATIC.read_text())
    tuned, residual = tune.tune(thresholds(lengths), lengths, 0.927, 0.0078)
    assert residual < 1e-6
    got = thresholds(tuned)
    for code in range(32):
        assert got[code] == pytest.approx(0.927 + 0.0078 * code, abs=3e-4)
    assert tune.total(tuned) == pytest.approx(tune.total(lengths), rel=1e-3)
    assert tuned["RH"] == lengths["RH"]


def test_lower_code_is_the_upper_tap():
    lengths = tune.read_lengths(SCHEMATIC.read_text())
    ratio = tune.below(lengths) / tune.total(lengths)
    assert np.all(np.diff(ratio) < 0)


def test_write_then_read_round_trip():
    text = SCHEMATIC.read_text()
    lengths = tune.read_lengths(text)
    changed = dict(lengths, RS3=4.44, RT0=100.0)
    again = tune.read_lengths(tune.write_lengths(text, changed))
    assert again == changed


# BAD INPUT

def test_sweep_read_back():
    table = {code: 0.9 + code * 0.008 for code in range(32)}
    assert tune.read_sweep(sweep_text(table)) == pytest.approx(table)


def test_missing_code_fails():
    table = {code: 0.9 + code * 0.008 for code in range(32)}
    del table[7]
    with pytest.raises(tune.TuneError, match=r"lacks the codes \[7\]"):
        tune.read_sweep(sweep_text(table))


def test_repeated_code_fails():
    text = sweep_text({code: 0.9 + code * 0.008 for code in range(32)}) + "* code  7: 0.95 V\n"
    with pytest.raises(tune.TuneError, match="twice"):
        tune.read_sweep(text)


def test_garbled_sweep_fails():
    with pytest.raises((tune.TuneError, ValueError)):
        tune.read_sweep("* code  0: 0.9x3 V\n" + sweep_text({c: 1.0 + c * 0.008 for c in range(1, 32)}))


def test_falling_table_fails():
    lengths = tune.read_lengths(SCHEMATIC.read_text())
    table = thresholds(lengths)
    table[10], table[11] = table[11], table[10]
    with pytest.raises(tune.TuneError, match="do not rise"):
        tune.tune(table, lengths, 0.927, 0.0078)


def test_schematic_without_ladder_fails():
    with pytest.raises(tune.TuneError, match="ladder"):
        tune.read_lengths("C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT0 w=0.5e-6 l=1e-6 model=rppd}\n")


def test_hysteresis_segment_sets_the_rise():
    lengths = tune.read_lengths(SCHEMATIC.read_text())
    tuned, _ = tune.tune(thresholds(lengths, slope=0.0), lengths, 0.927, 0.0078, hysteresis=0.035)
    ratio = tune.below(tuned)[16] / tune.total(tuned)
    ratio_reset = (tune.below(tuned)[16] - tune.ohms(tuned["RH"])) / (tune.total(tuned) - tune.ohms(tuned["RH"]))
    fall, rise = 0.5 / ratio, 0.5 / ratio_reset
    assert fall == pytest.approx(0.927 + 16 * 0.0078, abs=3e-4)
    assert (rise - fall) == pytest.approx(0.035, abs=1e-3)
