import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from dayguard.corner import Corner  # noqa: E402
from dayguard.waveform import WaveformError  # noqa: E402

LEAST_SETTLED_SWING = 0.312     # V peak differential, vco bench at ss in band 15 with the bank allowance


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
    small = {(frequency, modulus) for _, frequency, amplitude, modulus in cases if amplitude == divider.SMALL}
    assert small == {(frequency, modulus) for frequency in (6.2e9, 6.4e9, divider.TOP) for modulus in (31, 32)}
    nominal = {(frequency, modulus) for _, frequency, amplitude, modulus in cases if amplitude == divider.NOMINAL}
    assert nominal == {(frequency, modulus) for frequency in (6.2e9, 6.4e9, 7.2e9) for modulus in (31, 32)}
    half = {(frequency, modulus) for _, frequency, amplitude, modulus in cases if amplitude == divider.HALF}
    assert half == {(frequency, modulus) for frequency in (6.2e9, 6.4e9, divider.TOP) for modulus in (31, 32)}
    assert len({name for name, _, _, _ in cases}) == len(cases) == 18


def test_half_swing_cases_count_apart_at_every_corner():
    assert not divider.counted("half_top_31", "tt") and not divider.counted("half_6g2_32", "ss")
    assert divider.half_swing("half_6g4_31") and not divider.half_swing("6g4_small_31")


def test_half_input_is_half_the_least_settled_swing():
    # least settled swing with the bank allowance, peak differential, over the corners and crossings
    assert 2 * divider.HALF <= LEAST_SETTLED_SWING / 2 < 2 * divider.HALF * 1.1


def test_search_amplitude_moves_the_small_cases_alone():
    moved = {name: amplitude for name, _, amplitude, _ in divider.cases(0.1)}
    assert moved["top_31"] == moved["6g2_small_32"] == moved["6g4_small_31"] == 0.1
    assert moved["6g4_32"] == moved["7g2_31"] == divider.NOMINAL
    assert moved["half_top_31"] == divider.HALF
    assert not divider.counted("7g2_31", "ss") and divider.counted("6g2_small_31", "ss")


def test_deck_drives_through_the_source_impedance(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    corner = Corner("tt", 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text = divider.divider_deck("6g4_32", corner, 6.4e9, 0.5, 32)
    assert f"rsrcp srcp outp {divider.SOURCE_OHMS}" in text
    assert "sin(0.45 0.5 6.400000e+09 0 0 180)" in text
    assert "xdiv vdda vddd 0 outp outn s_sel div_rst fb ckw divider" in text
    assert f"cckw ckw 0 {divider.CALIBRATION_CLOCK_LOAD}" in text
    assert "vs_sel s_sel_drive 0 1.2" in text


def test_count_deck_starts_from_the_shared_operating_point(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    corner = Corner("tt", 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text = divider.divider_deck("6g2_31", corner, 6.2e9, 0.5, 31, nodeset={"xdiv.ck": 1.2, "fb": 0.0})
    assert ".nodeset v(xdiv.ck)=1.2\n.nodeset v(fb)=0\n.options" in text
    assert "tran 1p 3.600000e-08" in text


def test_operating_point_deck_writes_every_node(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    corner = Corner("tt", 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text = divider.divider_deck("op_31", corner, divider.TOP, divider.SMALL, 31, stop=None)
    assert "\nop\nwrite op_31.raw all\n" in text
    assert "tran " not in text and ".nodeset" not in text
    # phases of 0 and 180 degrees put both sources at the common mode at t = 0, so every case shares the point
    assert f"sin({divider.COMMON_MODE} {divider.SMALL}" in text and " 0 0 180)" in text


# CALIBRATION COUNT

def corner_in(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    return Corner("tt", 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_chain_deck_clears_with_div_rst_and_starts_from_the_divider_point(tmp_path, monkeypatch):
    corner = corner_in(tmp_path, monkeypatch)
    point = {"xdiv.xprescaler.nb": 0.84, "outp": 0.45, "xdiv.xcounter.ck": 0.0, "xdiv.fb": 0.0}
    text, stop = divider.chain_deck("chain_6g4", corner, 6.45e9, 0.15, "v(wd)", divider.analog_start(point))
    # low first, so every latch of cal_count is cleared, then high from RELEASE
    assert "vdiv_rst div_rst_drive 0 pwl(0.000000e+00 0 1.000000e-09 0 1.050000e-09 1.2)" in text
    assert "xcal vddd 0 ckw div_rst cal_gate wd cnt0 " in text and "cal_count" in text
    assert "rcal_gate cal_gate_drive cal_gate 1k" in text
    assert ".ic v(xdiv.xprescaler.nb)=0.84" in text and ".ic v(outp)=0.45" in text
    assert "xcounter.ck)" not in text.split(".ic", 1)[1].split("tran")[0] and "v(xdiv.fb)" not in text
    assert "\ntran 1p " in text and text.split("\ntran ")[1].split("\n")[0].endswith(" uic")
    opened = 6e-9 + divider.GATE_EDGE / 2
    assert f"{divider.CHAIN_GATE_AT:.6e} 0" in text and divider.CHAIN_GATE_AT > divider.RELEASE + 4e-9
    assert stop > opened + divider.SHORT_WINDOW + divider.SETTLED_AFTER + divider.CHAIN_READ


def test_window_deck_holds_div_rst_and_opens_the_gate_once(tmp_path, monkeypatch):
    corner = corner_in(tmp_path, monkeypatch)
    text, stop = divider.window_deck("window_6g4", corner, 3.2e9, "v(wd)")
    assert "vdiv_rst div_rst_drive 0 1.2" in text and " uic" not in text
    assert "rclock clock_drive clock_in 50" in text and "sg13g2_buf_2" in text
    assert "xdiv" not in text
    assert stop > divider.GATE_AT + divider.GATE_EDGE + divider.WINDOW + divider.READ_AFTER


def test_repeat_deck_holds_div_rst_high_and_opens_two_gates_a_gap_apart(tmp_path, monkeypatch):
    corner = corner_in(tmp_path, monkeypatch)
    point = {"xdiv.xprescaler.nb": 0.84, "outp": 0.45}
    name, frequency, amplitude = divider.repeat_case()
    text, stop = divider.repeat_deck(name, corner, frequency, amplitude, "v(wd)", divider.analog_start(point))
    # no clear from div_rst before the first gate
    assert "vdiv_rst div_rst_drive 0 1.2" in text and "vs_sel s_sel_drive 0 1.2" in text
    gate = next(line for line in text.splitlines() if line.startswith("vcal_gate "))
    first = divider.CHAIN_GATE_AT
    second = first + divider.REPEAT_WINDOW + divider.REPEAT_GAP
    for opened in (first, second):
        assert f"{opened:.6e} 0 {opened + divider.GATE_EDGE:.6e} 1.2" in gate
    assert gate.count(" 1.2 ") == 4
    assert ".ic v(xdiv.xprescaler.nb)=0.84" in text and text.split("\ntran ")[1].split("\n")[0].endswith(" uic")
    assert stop > second + divider.REPEAT_WINDOW + divider.SETTLED_AFTER + divider.CHAIN_READ


def test_gate_pulses_are_read_whole_and_edges_counted_inside():
    t = np.linspace(0, 100e-9, 100001)
    gate = np.where(((t > 10e-9) & (t < 50e-9)) | ((t > 80e-9) & (t < 90e-9)), 1.2, 0.0)
    pulses = divider.gate_pulses(t, gate, 1.2, 1e-9)
    assert [(round(a * 1e9), round(b * 1e9)) for a, b in pulses] == [(10, 50), (80, 90)]
    with pytest.raises(WaveformError):
        divider.gate_pulses(t, gate, 1.2, 30e-9)
    edges = np.arange(0, 100e-9, 1e-9) + 0.5e-9
    assert divider.edges_between(edges, *pulses[0]) == 40 and divider.edges_between(edges, *pulses[1]) == 10


def test_input_lies_half_a_count_above_a_whole_count():
    name, frequency, amplitude = divider.chain_case()
    assert divider.SHORT_WINDOW * frequency / 2 == pytest.approx(32.5)
    assert amplitude == divider.SMALL
    counts = {name: divider.WINDOW * frequency / 2 for name, frequency in divider.count_cases()}
    assert counts == {"window_6g4": pytest.approx(1024.5), "window_7g0": pytest.approx(1120.5)}
    assert [name for name, _ in divider.count_cases()] == ["window_6g4", "window_7g0"]


def square(t, period, high, start=0.0, vdd=1.2):
    phase = np.mod(t - start, period)
    return np.where((t >= start) & (phase < high), vdd, 0.0)


def test_gate_edges_at_half_supply():
    t = np.linspace(0, 400e-9, 40001)
    v = np.interp(t, [0, 3e-9, 3.1e-9, 323e-9, 323.1e-9, 400e-9], [0, 0, 1.2, 1.2, 0, 0])
    opened, closed = divider.gate_edges(t, v, 1.2)
    assert opened == pytest.approx(3.05e-9, abs=1e-12) and closed == pytest.approx(323.05e-9, abs=1e-12)


def test_gate_with_two_pulses_or_none_fails():
    t = np.linspace(0, 100e-9, 10001)
    with pytest.raises(WaveformError):
        divider.gate_edges(t, square(t, 40e-9, 10e-9, 5e-9), 1.2)
    with pytest.raises(WaveformError):
        divider.gate_edges(t, np.zeros_like(t), 1.2)


def test_expected_count_follows_the_clock_and_the_prescale():
    edges = np.arange(0, 400e-9, 1 / 3.2e9)
    assert divider.expected_count(edges, 3e-9, 323e-9) == pytest.approx(1024, abs=1e-6)
    input_edges = np.arange(0, 400e-9, 1 / 6.4e9)
    assert divider.expected_count(input_edges, 3e-9, 323e-9, prescale=2) == pytest.approx(1024, abs=1e-6)
    with pytest.raises(WaveformError):
        divider.expected_count(edges[:2], 3e-9, 323e-9)


def test_excess_error_allows_half_a_count_either_way():
    assert divider.excess_error(1024, 1024.5) == 0 and divider.excess_error(1025, 1024.5) == 0
    assert divider.excess_error(1023, 1024.5) == 1 and divider.excess_error(1026, 1024.5) == 1
    assert divider.excess_error(512, 1024.5) == 512 and divider.excess_error(2049, 1024.5) == 1024


def count_bits(t, value, change_at=None, later=None, vdd=1.2):
    bits = []
    for bit in range(divider.BITS):
        level = np.full(t.shape, vdd * ((value >> bit) & 1))
        if change_at is not None:
            level[t >= change_at] = vdd * ((later >> bit) & 1)
        bits.append(level)
    return bits


def test_count_decodes_least_significant_first():
    t = np.linspace(0, 30e-9, 301)
    assert divider.decode_count(t, count_bits(t, 1025), 1.2, 5e-9, 25e-9) == 1025
    assert divider.decode_count(t, count_bits(t, 2), 1.2, 5e-9, 25e-9) == 2
    assert divider.decode_count(t, count_bits(t, 1120), 1.2, 5e-9, 25e-9) == 1120


def test_count_that_moves_or_sits_between_levels_fails():
    t = np.linspace(0, 30e-9, 301)
    with pytest.raises(WaveformError):
        divider.decode_count(t, count_bits(t, 1024, 10e-9, 1025), 1.2, 5e-9, 25e-9)
    bits = count_bits(t, 1024)
    bits[3] = np.full(t.shape, 0.6)
    with pytest.raises(WaveformError):
        divider.decode_count(t, bits, 1.2, 5e-9, 25e-9)
    with pytest.raises(WaveformError):
        divider.decode_count(t, count_bits(t, 1024), 1.2, 5e-9, 40e-9)
    with pytest.raises(WaveformError):
        divider.decode_count(t, [], 1.2, 5e-9, 25e-9)
    with pytest.raises(WaveformError):
        divider.decode_count(t, [bit[:-1] for bit in count_bits(t, 1024)], 1.2, 5e-9, 25e-9)


def test_watchdog_period_and_uneven_edges():
    t = np.linspace(0, 200e-9, 200001)
    assert divider.mean_period(t, square(t, 20e-9, 10e-9, 1e-9), 0.6, 0.0) == pytest.approx(20e-9, rel=1e-3)
    assert divider.mean_period(t, square(t, 10e-9, 5e-9, 1e-9), 0.6, 0.0) == pytest.approx(10e-9, rel=1e-3)
    uneven = square(t, 20e-9, 10e-9, 1e-9)
    uneven[(t > 100e-9) & (t < 115e-9)] = 0.0
    with pytest.raises(WaveformError):
        divider.mean_period(t, uneven, 0.6, 0.0)
    with pytest.raises(WaveformError):
        divider.mean_period(t, np.zeros_like(t), 0.6, 0.0)
    with pytest.raises(WaveformError):
        divider.mean_period(t, square(t, 20e-9, 10e-9, 1e-9), 0.6, 150e-9)


def test_settling_time_is_the_last_bit_edge_after_the_gate():
    t = np.linspace(0, 30e-9, 30001)
    early = np.where(t > 11e-9, 1.2, 0.0)
    late = np.where(t > 14e-9, 0.0, 1.2)
    for bits in ([early, late], [late, early]):
        assert divider.last_edge(t, bits, 1.2, 10e-9) == pytest.approx(4e-9, abs=2e-12)
    assert divider.last_edge(t, [np.zeros_like(t)], 1.2, 10e-9) == 0.0


def test_a_failed_calibration_run_is_listed_and_the_others_kept():
    import concurrent.futures
    from dayguard import ngspice

    done = concurrent.futures.Future()
    done.set_result({"name": "window_6g4", "read": 1024, "expected": 1024.5})
    failed = concurrent.futures.Future()
    failed.set_exception(ngspice.SimulationError("chain_6g4.sp: exit 1, timestep too small"))
    runs, failures = divider.collect([done, failed])
    assert [run["name"] for run in runs] == ["window_6g4"]
    assert failures == ["chain_6g4.sp: exit 1, timestep too small"]
    broken = concurrent.futures.Future()
    broken.set_exception(ValueError("a bug"))
    with pytest.raises(ValueError):
        divider.collect([broken])


def test_operating_point_deck_can_start_from_another_point(tmp_path, monkeypatch):
    corner = corner_in(tmp_path, monkeypatch)
    text = divider.divider_deck("op_32", corner, divider.TOP, divider.SMALL, 32, stop=None, nodeset={"xdiv.mc": 0.0})
    assert ".nodeset v(xdiv.mc)=0\n.options method=trap\n.control" in text and "\nop\n" in text


def test_high_fraction_of_a_known_clock():
    t = np.linspace(0, 20e-9, 200001)
    assert divider.high_fraction(t, square(t, 308e-12, 120e-12), 0.6, 1e-9, 19e-9) == pytest.approx(120 / 308, abs=2e-3)
    assert divider.high_fraction(t, square(t, 308e-12, 188e-12), 0.6, 1e-9, 19e-9) == pytest.approx(188 / 308, abs=2e-3)
    with pytest.raises(WaveformError):
        divider.high_fraction(t, np.zeros_like(t), 0.6, 1e-9, 19e-9)


def test_clock_must_be_steady_before_the_gate():
    t = np.linspace(0, 10e-9, 100001)
    clock = square(t, 308e-12, 154e-12)
    divider.steady_clock(t, clock, 0.6, 4e-9, 6e-9, 308e-12)
    with pytest.raises(WaveformError):
        divider.steady_clock(t, clock, 0.6, 4e-9, 6e-9, 616e-12)
    late = clock.copy()
    late[(t > 4.9e-9) & (t < 5.3e-9)] = 0.0
    with pytest.raises(WaveformError):
        divider.steady_clock(t, late, 0.6, 4e-9, 6e-9, 308e-12)
    with pytest.raises(WaveformError):
        divider.steady_clock(t, np.zeros_like(t), 0.6, 4e-9, 6e-9, 308e-12)


def test_watchdog_half_period_in_clock_cycles():
    t = np.linspace(0, 40e-9, 400001)
    wd = np.where((t > 12e-9) & (t < 21.856e-9), 1.2, 0.0)
    assert divider.half_period_cycles(t, wd, 0.6, 308e-12) == pytest.approx(32, abs=0.01)
    assert divider.half_period_cycles(t, wd, 0.6, 154e-12) == pytest.approx(64, abs=0.02)
    with pytest.raises(WaveformError):
        divider.half_period_cycles(t, np.where(t > 30e-9, 1.2, 0.0), 0.6, 308e-12)
    with pytest.raises(WaveformError):
        divider.half_period_cycles(t, np.zeros_like(t), 0.6, 308e-12)


def test_gate_edges_before_the_release_are_ignored():
    t = np.linspace(0, 30e-9, 30001)
    v = np.interp(t, [0, 0.01e-9, 0.02e-9, 6e-9, 6.05e-9, 16e-9, 16.05e-9, 30e-9], [0.7, 0.7, 0, 0, 1.2, 1.2, 0, 0])
    with pytest.raises(WaveformError):
        divider.gate_edges(t, v, 1.2)
    opened, closed = divider.gate_edges(t, v, 1.2, 1e-9)
    assert opened == pytest.approx(6.025e-9, abs=2e-12) and closed == pytest.approx(16.025e-9, abs=2e-12)
