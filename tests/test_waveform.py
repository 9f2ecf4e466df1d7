import numpy as np
import pytest

from dayguard import waveform
from dayguard.waveform import WaveformError

PERIOD = 5e-9
STEP = 250e-12


def sine(t, delay):
    return 0.6 + 0.6 * np.sin(2 * np.pi * (t - delay) / PERIOD)


def stepped_pair(lag=30e-12, step_at=60e-9, settle=20e-9, samples_per_period=400, cycles=60):
    """Reference and feedback sines; the reference moves late by STEP at step_at, and the feedback
    follows with a first-order settling of time constant `settle`."""
    t = np.arange(0, cycles * PERIOD, PERIOD / samples_per_period)
    ref_delay = np.where(t >= step_at, STEP, 0.0)
    after = np.clip(t - step_at, 0, None)
    fb_delay = lag + np.where(t >= step_at, STEP * (1 - np.exp(-after / settle)), 0.0)
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * (t - ref_delay) / PERIOD)
    fb = 0.6 + 0.6 * np.sin(2 * np.pi * (t - fb_delay) / PERIOD)
    return t, ref, fb


# ZERO CROSSINGS

def test_rising_crossings_of_a_delayed_sine():
    t = np.linspace(0, 10 * PERIOD, 20001)
    edges = waveform.crossings(t, sine(t, 40e-12), 0.6, "rise")
    assert np.allclose(edges, 40e-12 + PERIOD * np.arange(10), rtol=0, atol=0.2e-12)


def test_falling_crossings_lie_half_a_period_after_rising():
    t = np.linspace(0, 10 * PERIOD, 20001)
    rise = waveform.crossings(t, sine(t, 40e-12), 0.6, "rise")
    fall = waveform.crossings(t, sine(t, 40e-12), 0.6, "fall")
    assert np.allclose(fall, rise + PERIOD / 2, rtol=0, atol=0.2e-12)


@pytest.mark.parametrize("t,v,why", [
    (np.array([0.0, 1.0]), np.array([0.0, 1.0]), "samples"),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0]), "finite"),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), "increase"),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), "shape"),
])
def test_garbled_waveforms_fail(t, v, why):
    with pytest.raises(WaveformError, match=why):
        waveform.crossings(t, v, 0.5)


# PHASE ERROR

def test_phase_step_is_measured_with_its_size_and_sign():
    t, ref, fb = stepped_pair(settle=100e-9)
    errors = waveform.phase_errors(waveform.crossings(t, ref, 0.6), waveform.crossings(t, fb, 0.6), PERIOD)
    assert np.allclose(errors[:11], 30e-12, atol=0.1e-12)
    step_index = 12
    assert errors[step_index] == pytest.approx(30e-12 - STEP, abs=0.5e-12)
    twin = np.full(errors.size, 30e-12)
    residual = waveform.twin_residual(errors, twin, step_index, -STEP, after=40)
    assert residual == pytest.approx(np.exp(-40 * PERIOD / 100e-9), abs=0.003)


def test_twin_takes_out_a_drifting_baseline():
    cycles = np.arange(60)
    twin = 40e-12 - 3e-12 * cycles
    response = np.where(cycles >= 10, -STEP * 0.3 ** ((cycles - 10) / 40), 0.0)
    assert waveform.twin_residual(twin + response, twin, 10, -STEP, 40) == pytest.approx(0.3, abs=1e-9)
    assert waveform.twin_residual(twin + 2 * response, twin, 10, -STEP, 40) == pytest.approx(0.6, abs=1e-9)
    assert waveform.twin_residual(twin - response, twin, 10, -STEP, 40) == pytest.approx(-0.3, abs=1e-9)


def test_a_moving_twin_has_not_settled():
    with pytest.raises(WaveformError, match="not settled"):
        waveform.settled_error(10e-12 + 0.3e-12 * np.arange(50))
    static, drift = waveform.settled_error(np.concatenate([np.full(42, 90e-12), np.full(8, -12e-12)]))
    assert static == pytest.approx(-12e-12)
    assert drift == pytest.approx(0, abs=1e-18)
    static, drift = waveform.settled_error(-5e-12 - 0.1e-12 * np.arange(50))
    assert drift == pytest.approx(-0.1e-12)
    assert static == pytest.approx(-5e-12 - 0.1e-12 * 45.5)


def test_settling_cycles_count_to_the_last_excursion():
    cycles = np.arange(200)
    twin = np.zeros(200)
    response = np.where(cycles >= 10, -STEP * np.exp(-(cycles - 10) / 20.0), 0.0)
    expected = int(np.ceil(20 * np.log(1 / 0.02)))
    assert waveform.settling_cycles(response, twin, 10, -STEP) == expected
    assert waveform.settling_cycles(2 * response, twin, 10, -STEP) == int(np.ceil(20 * np.log(2 / 0.02)))
    with pytest.raises(WaveformError, match="not settled"):
        waveform.settling_cycles(response[:60], twin[:60], 10, -STEP)


def test_swapped_reference_and_feedback_flip_the_sign():
    t, ref, fb = stepped_pair()
    errors = waveform.phase_errors(waveform.crossings(t, fb, 0.6), waveform.crossings(t, ref, 0.6), PERIOD)
    assert np.allclose(errors[:11], -30e-12, atol=0.1e-12)


def test_falling_edges_give_another_answer_than_rising_ones():
    t = np.arange(0, 20 * PERIOD, PERIOD / 400)
    ref = np.where(np.mod(t, PERIOD) < 0.3 * PERIOD, 1.2, 0.0)
    fb = np.where(np.mod(t - 100e-12, PERIOD) < 0.5 * PERIOD, 1.2, 0.0)
    rise = waveform.phase_errors(waveform.crossings(t, ref, 0.6), waveform.crossings(t, fb, 0.6), PERIOD)
    fall = waveform.phase_errors(waveform.crossings(t, ref, 0.6, "fall"),
                                 waveform.crossings(t, fb, 0.6, "fall"), PERIOD)
    assert np.allclose(rise, 100e-12, atol=13e-12)
    assert np.allclose(fall, 100e-12 + 0.2 * PERIOD, atol=13e-12)


def test_a_slipped_cycle_fails():
    ref = PERIOD * np.arange(10)
    fb = np.delete(ref + 20e-12, 5)
    with pytest.raises(WaveformError):
        waveform.phase_errors(ref, fb, PERIOD)


def test_a_residual_needs_the_cycles_after_the_step_and_a_matching_twin():
    errors = np.zeros(30)
    with pytest.raises(WaveformError, match="after the step"):
        waveform.twin_residual(errors, errors, 10, STEP)
    with pytest.raises(WaveformError, match="twin"):
        waveform.twin_residual(np.zeros(60), np.zeros(59), 10, STEP)


def test_a_truncated_run_fails_before_the_step_is_over():
    t, ref, fb = stepped_pair(cycles=40)
    errors = waveform.phase_errors(waveform.crossings(t, ref, 0.6), waveform.crossings(t, fb, 0.6), PERIOD)
    with pytest.raises(WaveformError):
        waveform.twin_residual(errors, np.zeros(errors.size), 12, -STEP)


def test_an_overshoot_is_negative_and_a_wrong_way_loop_is_large():
    twin = np.zeros(54)
    errors = np.concatenate([np.zeros(8), [-STEP], np.full(45, 0.1 * STEP)])
    assert waveform.twin_residual(errors, twin, 8, -STEP) == pytest.approx(-0.1)
    errors = np.concatenate([np.zeros(8), [-STEP], np.full(45, -2 * STEP)])
    assert waveform.twin_residual(errors, twin, 8, -STEP) == pytest.approx(2.0)


# COUNTS, DUTY CYCLE AND POWER

def test_cycle_counts_find_a_short_period():
    osc = np.arange(0, 200) * 156.25e-12
    fb = osc[[3, 35, 67, 98, 130]]
    counts = waveform.cycle_counts(osc, fb)
    assert list(counts) == [32, 32, 31, 32]
    assert waveform.count_errors(counts, 32) == 1
    assert waveform.count_errors(counts, 31) == 3


def test_cycle_counts_fail_where_the_oscillator_is_missing():
    with pytest.raises(WaveformError):
        waveform.cycle_counts(np.arange(0, 10) * 1e-10, np.array([0.5e-9, 5e-9]))


def test_duty_cycle_of_a_known_square():
    t = np.arange(0, 20 * PERIOD, PERIOD / 1000)
    v = np.where(np.mod(t - 0.1e-9, PERIOD) < 0.42 * PERIOD, 1.2, 0.0)
    duty = waveform.duty_cycles(t, v, 0.6)
    assert np.allclose(duty, 0.42, atol=0.002)
    assert not np.allclose(duty, 0.58, atol=0.05)


@pytest.mark.parametrize("values,worst", [([0.47, 0.56], 0.56), ([0.56, 0.47], 0.56),
                                          ([0.43, 0.52], 0.43), ([0.52, 0.43], 0.43)])
def test_worst_duty_in_either_order(values, worst):
    assert waveform.worst_from_half(values) == worst


def test_duty_cycle_fails_on_a_glitch():
    t = np.arange(0, 4 * PERIOD, PERIOD / 1000)
    v = np.where(np.mod(t, PERIOD) < 0.5 * PERIOD, 1.2, 0.0)
    v[(t > 1.7 * PERIOD) & (t < 1.72 * PERIOD)] = 1.2
    with pytest.raises(WaveformError, match="median period"):
        waveform.duty_cycles(t, v, 0.6)


def test_mean_power_on_an_uneven_grid():
    t = np.concatenate([np.linspace(0, 1e-9, 11), np.linspace(1.01e-9, 3e-9, 400)])
    current = np.where(t <= 1e-9, 1e-3, 3e-3)
    assert waveform.mean_power(t, current, 1.2, 0, 3e-9) == pytest.approx(1.2 * (1e-3 + 2 * 3e-3) / 3, rel=0.01)


def test_mean_power_fails_outside_the_run():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(WaveformError, match="covers"):
        waveform.mean_power(t, np.ones(100), 1.2, 0, 2e-9)


def test_frequency_of_a_sine():
    t = np.arange(0, 3e-9, 1 / 6.4e9 / 200)
    v = np.sin(2 * np.pi * 6.4e9 * t)
    assert waveform.frequency(t, v, 0, 0.2e-9) == pytest.approx(6.4e9, rel=1e-5)


def test_rise_time_of_a_linear_ramp_is_sixty_percent_of_it():
    t = np.linspace(0, 2e-9, 20001)
    v = np.clip((t - 0.5e-9) / 100e-12, 0, 1) * 1.2
    assert waveform.rise_time(t, v, 1.2) == pytest.approx(60e-12, rel=1e-3)


def test_rise_time_without_an_edge_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(waveform.WaveformError):
        waveform.rise_time(t, np.zeros_like(t), 1.2)
