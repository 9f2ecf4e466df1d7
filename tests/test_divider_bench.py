import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from dayguard.corner import Corner  # noqa: E402


def test_exact_counts_are_no_error():
    assert divider.period_errors(np.array([32, 32, 32]), 32, 3) == 0


def test_wrong_counts_are_errors():
    assert divider.period_errors(np.array([32, 31, 34]), 32, 3) == 2


def test_missing_periods_are_errors():
    # A divider that stopped after one period leaves two of the three expected periods uncounted.
    assert divider.period_errors(np.array([32]), 32, 3) == 2
    assert divider.period_errors(np.array([], dtype=int), 31, 4) == 4


def test_full_speed_case_counts_only_at_tt_and_ff():
    assert divider.counted("7g2_32", "tt") and divider.counted("7g2_31", "ff")
    assert not divider.counted("7g2_32", "ss")
    assert divider.counted("top_32", "ss") and divider.counted("6g4_31", "ss")


def test_cases_cover_both_moduli_and_the_small_input():
    cases = divider.cases()
    assert {modulus for _, _, _, modulus in cases} == {31, 32}
    assert {(name.split("_")[0], amplitude) for name, _, amplitude, _ in cases} >= {("top", divider.SMALL)}
    assert {frequency for _, frequency, _, _ in cases} >= {6.2e9, 6.4e9, 7.2e9, divider.TOP}


def test_deck_drives_through_the_source_impedance(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    corner = Corner("tt", 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text = divider.divider_deck("6g4_32", corner, 6.4e9, 0.5, 32)
    assert f"rsrcp srcp outp {divider.SOURCE_OHMS}" in text
    assert "sin(0.45 0.5 6.400000e+09 0 0 180)" in text
    assert "xdiv vdda vddd 0 outp outn s_sel div_rst fb divider" in text
    assert "vs_sel s_sel_drive 0 1.2" in text
