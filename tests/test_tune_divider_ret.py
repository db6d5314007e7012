import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tune_divider as base  # noqa: E402
import tune_divider_ret as tune  # noqa: E402

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells/bor_divider_ret/bor_divider_ret.sch"
VREF = 0.4152


def measured(lengths, offset=2e-3):
    """Ratios of a ladder with a fixed extra at the foot: the model's ratio plus an offset."""
    whole = base.total(lengths)
    low = base.below(lengths) / whole + offset
    rh = base.ohms(lengths["RH"])
    high = (base.below(lengths) - rh) / (whole - rh) + offset
    return low, high


def table_text(low, high):
    return "".join(f"ratio_low_ppm_c{c} = {low[c] * 1e6:.3f}\nratio_high_ppm_c{c} = {high[c] * 1e6:.3f}\n"
                   for c in range(32))


# KNOWN ANSWER

def test_tuned_ladder_lands_on_target():
    lengths = base.read_lengths(SCHEMATIC.read_text())
    low, high = measured(lengths)
    tuned = tune.tune(low, high, lengths, VREF, 0.707, 0.0054, 0.027)
    low, high = measured(tuned)
    fall = VREF / low
    assert fall == pytest.approx(0.707 + 0.0054 * np.arange(32), abs=3e-4)
    assert VREF / high[16] - fall[16] == pytest.approx(0.027, abs=1.5e-3)
    assert base.total(tuned) == pytest.approx(base.total(lengths), rel=1e-3)


def test_threshold_rises_with_code():
    lengths = base.read_lengths(SCHEMATIC.read_text())
    assert np.all(np.diff(base.below(lengths)) < 0)


# BAD INPUT

def test_table_read_back():
    lengths = base.read_lengths(SCHEMATIC.read_text())
    low, high = measured(lengths)
    got_low, got_high = tune.read_ratios(table_text(low, high))
    assert got_low == pytest.approx(low, abs=1e-8)
    assert got_high == pytest.approx(high, abs=1e-8)


def test_missing_code_fails():
    lengths = base.read_lengths(SCHEMATIC.read_text())
    text = table_text(*measured(lengths)).replace("ratio_high_ppm_c7 ", "ratio_hi_ppm_c7 ")
    with pytest.raises(base.TuneError, match=r"ratio_high of the codes \[7\]"):
        tune.read_ratios(text)


def test_twice_fails():
    lengths = base.read_lengths(SCHEMATIC.read_text())
    text = table_text(*measured(lengths)) + "ratio_low_ppm_c3 = 500000\n"
    with pytest.raises(base.TuneError, match="appears twice"):
        tune.read_ratios(text)


def test_rising_ratio_fails():
    lengths = base.read_lengths(SCHEMATIC.read_text())
    low, high = measured(lengths)
    with pytest.raises(base.TuneError, match="does not fall"):
        tune.tune(low[::-1], high, lengths, VREF, 0.707, 0.0054, 0.027)
