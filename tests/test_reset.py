from pathlib import Path

import numpy as np
import pytest

from dayguard import liberty, pump
from dayguard.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def trapezoids(t, edges, vdd=VDD, ramp=40e-12, start_high=True):
    """A waveform that toggles at each edge time with a linear ramp centred on it."""
    v = np.full_like(t, vdd if start_high else 0.0)
    level = start_high
    for edge in edges:
        target = 0.0 if level else vdd
        ramp_part = np.clip((t - (edge - ramp / 2)) / ramp, 0, 1)
        v = np.where(t >= edge - ramp / 2, (vdd - target) * (1 - ramp_part) + target * ramp_part
                     if level else target * ramp_part, v)
        level = not level
    return v


# LOW PULSES

def test_low_pulse_widths_of_a_reset_train():
    t = np.linspace(0, 20e-9, 40001)
    v = trapezoids(t, [2e-9, 2.42e-9, 7e-9, 7.35e-9])
    pulses = pump.low_intervals(t, v, VDD / 2)
    widths = [rise - fall for fall, rise in pulses]
    assert widths == pytest.approx([420e-12, 350e-12], abs=1e-13)
    assert pulses[0][0] == pytest.approx(2e-9, abs=1e-13)


def test_a_pulse_cut_by_the_end_of_the_waveform_is_left_out():
    t = np.linspace(0, 10e-9, 20001)
    v = trapezoids(t, [2e-9, 2.4e-9, 9e-9])
    assert len(pump.low_intervals(t, v, VDD / 2)) == 1


def test_low_pulses_of_a_garbled_waveform_fail():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveformError):
        pump.low_intervals(t, np.ones(5), VDD / 2)


# SLEWS

def test_slews_of_both_edges():
    t = np.linspace(0, 10e-9, 100001)
    v = trapezoids(t, [2e-9, 5e-9], ramp=100e-12)
    assert pump.edge_slews(t, v, VDD, "fall") == pytest.approx([60e-12], abs=0.5e-12)
    v = trapezoids(t, [2e-9, 5e-9], ramp=50e-12)
    assert pump.edge_slews(t, v, VDD, "rise") == pytest.approx([30e-12], abs=0.5e-12)


def test_a_runt_edge_has_no_slew():
    t = np.linspace(0, 10e-9, 100001)
    v = np.full_like(t, VDD)
    dip = (t > 2e-9) & (t < 2.2e-9)
    v[dip] = 0.5 * VDD
    assert pump.edge_slews(t, v, VDD, "fall").size == 0


# RELEASE MARGINS

@pytest.mark.parametrize("order", [1, -1])
def test_removal_and_recovery_of_each_release(order):
    clock = np.array([1e-9, 6e-9, 11e-9])[::order]
    removal, recovery = pump.release_margins([1.9e-9, 7.2e-9], clock)
    assert removal == pytest.approx([0.9e-9, 1.2e-9])
    assert recovery == pytest.approx([4.1e-9, 3.8e-9])


def test_a_release_with_no_later_clock_has_no_recovery():
    removal, recovery = pump.release_margins([12e-9], [1e-9, 6e-9])
    assert removal == pytest.approx([6e-9])
    assert recovery.size == 0


def test_margins_without_clock_fail():
    with pytest.raises(WaveformError):
        pump.release_margins([1e-9], [])


# CLEARING THE COUNT

def count_case(rise_again):
    t = np.linspace(0, 20e-9, 20001)
    count = np.where((t > 1.2e-9) & (t < 2.5e-9), VDD, 0.0)
    if rise_again is not None:
        count = np.where(t > rise_again, VDD, count)
    return t, count


def test_a_count_that_stays_clear_until_the_next_clock():
    t, count = count_case(6.2e-9)                       # counted after the clock edge at 6 ns
    assert pump.clear_failures(t, [count, np.zeros_like(t)], [(2.4e-9, 2.8e-9)], [1e-9, 6e-9], 0.1 * VDD) == 0


def test_a_count_that_comes_back_before_the_next_clock_fails():
    t, count = count_case(3.5e-9)
    assert pump.clear_failures(t, [np.zeros_like(t), count], [(2.4e-9, 2.8e-9)], [1e-9, 6e-9], 0.1 * VDD) == 1


def test_a_count_still_set_at_the_release_fails():
    t, count = count_case(None)
    assert pump.clear_failures(t, [count], [(2.0e-9, 2.3e-9), (7e-9, 7.4e-9)], [1e-9, 6e-9], 0.1 * VDD) == 1


def test_clear_of_a_release_outside_the_waveform_fails():
    t, count = count_case(None)
    with pytest.raises(WaveformError, match="covers"):
        pump.clear_failures(t, [count], [(21e-9, 22e-9)], [1e-9], 0.1 * VDD)


# KIT LIBRARY

def constraints():
    return liberty.reset_constraints(CASES / "reset_pin.lib", "flop_a", "RESET_B")


def test_minimum_width_between_table_points():
    width = constraints()["width"]
    assert width.lookup(constrained_pin_transition=0.3) == pytest.approx(0.45)
    assert width.lookup(constrained_pin_transition=0.05) == pytest.approx(0.10)


def test_recovery_and_removal_in_two_dimensions():
    tables = constraints()
    recovery = tables["recovery"].lookup(constrained_pin_transition=0.2, related_pin_transition=0.3)
    assert recovery == pytest.approx(0.16)
    removal = tables["removal"].lookup(constrained_pin_transition=0.1, related_pin_transition=0.3)
    assert removal == pytest.approx(-0.02)


def test_the_other_cell_and_the_clock_pin_are_not_read():
    tables = liberty.pin_tables((CASES / "reset_pin.lib").read_text(), "flop_a", "RESET_B")
    assert {(table.timing_type, table.edge) for table in tables} == {
        ("recovery_rising", "rise"), ("removal_rising", "rise"), ("min_pulse_width", "fall")}


def test_a_lookup_by_the_wrong_variable_fails():
    with pytest.raises(liberty.LibertyError, match="wants"):
        constraints()["width"].lookup(related_pin_transition=0.1)


def test_a_cell_without_recovery_fails():
    with pytest.raises(liberty.LibertyError, match="recovery_rising"):
        liberty.reset_constraints(CASES / "reset_pin.lib", "flop_b", "RESET_B")


@pytest.mark.parametrize("old,new", [
    ('"0.10, 0.08, 0.04"', '"0.10, 0.08, x"'),
    ('"0.30, 0.28, 0.24" \\', '"0.30, 0.28" \\'),
    ("fall_constraint (mpw_CONSTRAINT_3)", "fall_constraint (mpw_CONSTRAINT_9)"),
    ("cell (flop_a)", "cell (flop_c)"),
])
def test_a_garbled_library_fails(tmp_path, old, new):
    text = (CASES / "reset_pin.lib").read_text()
    assert old in text
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(liberty.LibertyError):
        liberty.reset_constraints(garbled, "flop_a", "RESET_B")


def test_a_truncated_library_fails(tmp_path):
    text = (CASES / "reset_pin.lib").read_text()
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(text[:text.index("removal_rising")])
    with pytest.raises(liberty.LibertyError):
        liberty.reset_constraints(truncated, "flop_a", "RESET_B")


def test_an_unknown_corner_has_no_library():
    with pytest.raises(liberty.LibertyError, match="nokit"):
        liberty.library_path("nokit")
