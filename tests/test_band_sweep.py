import argparse
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402
from dayguard.waveform import WaveformError  # noqa: E402

VTUNES = np.array([0.25, 0.6, 0.95])


def band_table(*edges):
    """Bands as (top, bottom) in GHz, falling linearly over the three vtune points."""
    return np.array([[top, (top + bottom) / 2, bottom] for top, bottom in edges]) * 1e9


# BAND PLAN

def test_inside_margin_takes_the_band_that_holds_the_target_farthest_from_its_edges():
    table = band_table((6.45, 6.25), (6.3, 6.1))
    assert vco.inside_margin(table, 6.4e9) == pytest.approx(50e6)
    assert vco.inside_margin(table[::-1], 6.4e9) == pytest.approx(50e6)
    assert vco.inside_margin(table, 6.28e9) == pytest.approx(30e6)


def test_inside_margin_is_negative_when_no_band_holds_the_target():
    table = band_table((6.45, 6.25), (6.3, 6.1))
    assert vco.inside_margin(table, 6.5e9) == pytest.approx(-50e6)


def test_overlap_is_the_least_share_of_the_local_band_step():
    table = band_table((6.3, 6.1), (6.2, 6.0), (6.05, 5.85))
    assert vco.overlap_share(table) == pytest.approx(0.05 / 0.15)
    assert vco.overlap_share(table[::-1]) == pytest.approx(0.05 / 0.15)


def test_a_gap_between_bands_gives_a_negative_overlap():
    table = band_table((6.3, 6.2), (6.15, 6.05))
    assert vco.overlap_share(table) == pytest.approx(-0.05 / 0.15)


def test_two_bands_on_one_centre_fail():
    with pytest.raises(vco.BenchError):
        vco.overlap_share(band_table((6.3, 6.1), (6.3, 6.1)))


def test_span_in_steps():
    table = band_table((6.3, 6.1), (6.2, 6.0), (6.1, 5.95))
    assert vco.span_in_steps(table) == pytest.approx(0.15 / 0.0875)


# TUNING GAIN

def test_holding_band_and_its_vtune_on_a_falling_curve():
    table = band_table((6.45, 6.25), (6.3, 6.1))
    row, vtune = vco.holding_band(table, VTUNES, 6.4e9)
    assert row == 0
    assert vtune == pytest.approx(0.25 + 0.35 * 0.5)
    with pytest.raises(vco.BenchError):
        vco.holding_band(table, VTUNES, 6.6e9)


def test_gain_is_negative_and_taken_from_the_half_that_holds_the_point():
    table = np.array([[6.5e9, 6.45e9, 6.3e9]])
    assert vco.kvco_at(table, VTUNES, 0, 0.4) == pytest.approx(-0.05e9 / 0.35)
    assert vco.kvco_at(table, VTUNES, 0, 0.8) == pytest.approx(-0.15e9 / 0.35)


# FREQUENCY AND SWITCH OVERLAP

def test_frequency_of_a_differential_sine():
    t = np.linspace(0, 3e-9, 30001)
    vectors = {"time": t, "v(outp)": 0.4 + 0.3 * np.sin(2 * np.pi * 6.4e9 * t),
               "v(outn)": 0.4 - 0.3 * np.sin(2 * np.pi * 6.4e9 * t)}
    assert vco.frequency_after(vectors, 1e-9) == pytest.approx(6.4e9, rel=1e-5)
    with pytest.raises(WaveformError):
        vco.frequency_after(vectors, 2.7e-9)


def test_overlap_time_of_switch_gates():
    t = np.linspace(0, 1e-9, 1001)
    hard_n = np.where(t < 0.5e-9, 1.2, 0.0)
    hard_p = np.where(t < 0.5e-9, 0.0, 1.2)
    fall_n = np.where(t < 0.48e-9, 0.0, 1.2)
    fall_p = np.where(t < 0.6e-9, 1.2, 0.0)
    assert vco.overlap_time(t, hard_n, hard_p, fall_n, fall_p, 1.2) == pytest.approx(20e-12, abs=1e-12)
    assert vco.overlap_time(t, hard_n, hard_p, np.where(t < 0.55e-9, 0.0, 1.2), fall_p, 1.2) == 0.0
    with pytest.raises(WaveformError):
        vco.overlap_time(t, hard_n, hard_p, np.zeros_like(t), np.full_like(t, 1.2), 1.2)


def test_band_list():
    assert vco.band_list("6-8,11") == (6, 7, 8, 11)
    for garbled in ("16", "3,3", "a-b", ""):
        with pytest.raises((argparse.ArgumentTypeError, ValueError)):
            vco.band_list(garbled)


def pushing_vectors(delays, frequency=6.4e9, skip=None):
    """Tank sine and a square output delayed by a set delay on each supply plateau of the pushing run."""
    up, down, again, stop = vco.PUSH_TIMES
    t = np.linspace(0, stop, 400001)
    plateau = np.select([t < down, t < again], [delays[0], delays[1]], delays[2])
    tank = np.sin(2 * np.pi * frequency * t)
    output = (np.sin(2 * np.pi * frequency * (t - plateau)) > 0) * 1.2
    if skip is not None:
        output[(t > skip) & (t < skip + 1 / frequency)] = output[np.searchsorted(t, skip)]
    return {"time": t, "v(outp)": 0.4 + tank / 2, "v(outn)": 0.4 - tank / 2, "v(clk_out)": output,
            "v(vdda)": np.full_like(t, 1.2)}


def test_buffer_pushing_from_the_delay_of_each_plateau():
    frequency, change, missed = vco.push_figures(pushing_vectors((80e-12, 86e-12, 80e-12)))
    assert frequency == pytest.approx(0, abs=2e4)
    assert change == pytest.approx(-6e-12 / 60, rel=0.02)
    assert missed == 0
    _, change, _ = vco.push_figures(pushing_vectors((86e-12, 80e-12, 86e-12)))
    assert change == pytest.approx(6e-12 / 60, rel=0.02)


def test_a_missed_output_edge_is_counted_and_left_out():
    _, change, missed = vco.push_figures(pushing_vectors((80e-12, 86e-12, 80e-12), skip=8e-9))
    assert missed == 1
    assert change == pytest.approx(-6e-12 / 60, rel=0.02)


def test_an_edge_missed_just_after_a_step_is_counted():
    up, down, again, stop = vco.PUSH_TIMES
    _, _, missed = vco.push_figures(pushing_vectors((80e-12, 86e-12, 80e-12), skip=down + 0.3e-9))
    assert missed == 1
    _, _, missed = vco.push_figures(pushing_vectors((80e-12, 86e-12, 80e-12), skip=again + 0.3e-9))
    assert missed == 1


def test_a_delay_longer_than_a_period_is_not_a_missed_edge():
    frequency, change, missed = vco.push_figures(pushing_vectors((200e-12, 206e-12, 200e-12)))
    assert missed == 0
    assert change == pytest.approx(-6e-12 / 60, rel=0.02)


def test_an_output_that_stops_after_a_step_misses_every_later_cycle():
    vectors = pushing_vectors((80e-12, 86e-12, 80e-12))
    up, down, again, stop = vco.PUSH_TIMES
    t = vectors["time"]
    vectors["v(clk_out)"][t > again] = 1.2
    with pytest.raises(WaveformError):
        vco.push_figures(vectors)
    cycles = (stop - again) * 6.4e9
    delays = vco.cycle_delays(vco.waveform.crossings(t, vectors["v(outp)"] - vectors["v(outn)"], 0.0),
                              vco.waveform.crossings(t, vectors["v(clk_out)"] - 0.6, 0.0))
    tank = vco.waveform.crossings(t, vectors["v(outp)"] - vectors["v(outn)"], 0.0)
    assert np.count_nonzero(np.isnan(delays) & (tank > again)) == pytest.approx(cycles, abs=1)


def test_cycle_delays_of_known_edges():
    period = 156.25e-12
    tank = np.arange(20) * period
    output = tank + 90e-12
    assert np.allclose(vco.cycle_delays(tank, output), 90e-12)
    late = vco.cycle_delays(tank, output + period)
    assert np.isnan(late[0]) and np.allclose(late[1:], 90e-12)
    gapped = np.delete(output, [5, 6])
    delays = vco.cycle_delays(tank, gapped)
    assert list(np.nonzero(np.isnan(delays))[0]) == [5, 6]
    doubled = np.sort(np.append(output, output[9] + 30e-12))
    assert list(np.nonzero(np.isnan(vco.cycle_delays(tank, doubled)))[0]) == [9]
    assert np.all(np.isnan(vco.cycle_delays(tank, np.array([]))))


@pytest.mark.parametrize("tank, output", [
    (np.arange(3) * 1e-10, np.arange(3) * 1e-10),
    (np.array([0, 1e-10, np.nan, 3e-10, 4e-10]), np.arange(5) * 1e-10),
    (np.array([0, 2e-10, 1e-10, 3e-10, 4e-10]), np.arange(5) * 1e-10),
    (np.arange(5) * 1e-10, np.array([1e-10, 0, 2e-10])),
])
def test_cycle_delays_refuse_garbled_edges(tank, output):
    with pytest.raises(WaveformError):
        vco.cycle_delays(tank, output)
