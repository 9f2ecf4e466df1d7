import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import temperature_drift as drift  # noqa: E402


def counts(top, step=70e6):
    """Counts of a bank whose bands fall by step from top at code 0."""
    return lambda code: drift.prescaler_count(top - code * step)


# PRESCALER COUNT

def test_count_of_one_window_at_the_targets():
    assert drift.prescaler_count(6.4e9) == 1024
    assert drift.prescaler_count(6.2e9) == 992
    assert drift.prescaler_count(6.4e9 - 1e6) == 1023


@pytest.mark.parametrize("frequency", [0.0, -6.4e9, math.nan])
def test_count_refuses_a_run_with_no_oscillation(frequency):
    with pytest.raises(drift.SearchError):
        drift.prescaler_count(frequency)


# BAND SEARCH

def test_search_keeps_the_code_when_its_count_is_nearer_than_the_slow_neighbour():
    # band 6 counts 1028 and band 7 counts 1017
    assert drift.band_search(counts(6.85e9), 1024) == 6


def test_search_takes_the_slow_neighbour_when_it_is_nearer():
    # band 6 counts 1032 and band 7 counts 1020
    assert drift.band_search(counts(6.87e9), 1024) == 7


def test_search_keeps_the_last_fast_code_when_it_is_nearer():
    # band 7 counts 1025 and band 8 counts 1014
    assert drift.band_search(counts(6.9e9), 1024) == 7


def test_search_takes_the_code_above_the_last_fast_one_when_it_is_nearer():
    # band 7 counts 1032 and band 8 counts 1020
    assert drift.band_search(counts(6.94e9), 1024) == 8


def test_search_for_the_lower_target_moves_to_a_higher_code():
    assert drift.band_search(counts(6.85e9), 992) == 9


def test_search_ends_at_the_last_code_when_every_band_is_fast():
    assert drift.band_search(counts(8e9), 1024) == 15


def test_search_ends_at_code_zero_when_every_band_is_slow():
    assert drift.band_search(counts(5e9), 1024) == 0


# VTUNE FOR A FREQUENCY

def test_secant_finds_the_vtune_of_a_rising_curve():
    vtune, frequency = drift.solve_vtune(lambda v: 6.0e9 + 300e6 * v, 6.2e9, 0.6, 1.2)
    assert vtune == pytest.approx(2 / 3, abs=1e-4)
    assert frequency == pytest.approx(6.2e9, abs=drift.FREQUENCY_TOLERANCE)


def test_secant_finds_the_vtune_of_a_curved_falling_curve():
    vtune, _ = drift.solve_vtune(lambda v: 6.5e9 - 200e6 * v - 100e6 * v * v, 6.3e9, 0.5, 1.2)
    assert vtune == pytest.approx(-1 + math.sqrt(3), abs=2e-3)


def test_secant_fails_on_a_flat_curve():
    with pytest.raises(drift.SearchError):
        drift.solve_vtune(lambda v: 6.2e9 + 1e6, 6.2e9, 0.6, 1.2)


def test_secant_fails_when_the_target_lies_beyond_the_rails():
    with pytest.raises(drift.SearchError):
        drift.solve_vtune(lambda v: 6.0e9 + 300e6 * v, 6.5e9, 0.6, 1.2)
