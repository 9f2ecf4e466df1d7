import numpy as np
import pytest

from dayguard import pump
from dayguard.waveform import WaveformError

PERIOD = 5e-9


def uneven_grid(stop, points=20001, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points - 1)
    t = np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))
    t[-1] = stop
    return t


# CHARGE A CYCLE

def test_charge_of_each_cycle_from_pulses():
    t = uneven_grid(4 * PERIOD)
    pulses = [2e-4, -1e-4, 0.0, 3e-4]             # A for the first ns of each period
    current = np.zeros_like(t)
    for index, amplitude in enumerate(pulses):
        current[(t >= index * PERIOD) & (t < index * PERIOD + 1e-9)] = amplitude
    charges = pump.cycle_charges(t, current, np.arange(5) * PERIOD)
    assert np.allclose(charges, np.array(pulses) * 1e-9, rtol=0, atol=2e-15)


def test_charge_outside_the_waveform_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(WaveformError, match="covers"):
        pump.cycle_charges(t, np.ones_like(t), [0, 5e-9, 15e-9])


def test_charge_with_garbled_boundaries_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(WaveformError, match="increase"):
        pump.cycle_charges(t, np.ones_like(t), [5e-9, 2e-9])


# ZERO-CHARGE PHASE

@pytest.mark.parametrize("order", [1, -1])
def test_zero_charge_phase_of_a_sinking_pump(order):
    phases = np.array([-10e-12, 0.0, 10e-12, 20e-12])[::order]
    charges = 2e-15 - 400e-6 * phases              # 400 uA sunk while the reference leads
    zero, slope = pump.zero_charge_phase(phases, charges)
    assert zero == pytest.approx(5e-12, abs=1e-15)
    assert slope == pytest.approx(-400e-6, rel=1e-9)


def test_zero_charge_phase_changes_sign_with_the_offset():
    phases = np.array([0.0, 10e-12])
    zero, _ = pump.zero_charge_phase(phases, -2e-15 - 400e-6 * phases)
    assert zero == pytest.approx(-5e-12, abs=1e-15)


@pytest.mark.parametrize("phases,charges,why", [
    ([1e-12, 1e-12], [1e-15, 2e-15], "equal"),
    ([1e-12], [1e-15], "two"),
    ([0.0, np.nan], [1e-15, 2e-15], "finite"),
    ([0.0, 1e-12], [1e-15], "two"),
])
def test_unusable_phase_and_charge_pairs_fail(phases, charges, why):
    with pytest.raises(WaveformError, match=why):
        pump.zero_charge_phase(phases, charges)


# TONE AND SPUR

def test_tone_amplitude_under_drift_and_fast_ripple():
    t = uneven_grid(8 * PERIOD, 80001)
    v = 0.6 + 1e5 * t + 3e-3 * np.cos(2 * np.pi * t / PERIOD + 0.4) + 20e-3 * np.sin(2 * np.pi * 12.8e9 * t)
    value = pump.tone(t, v, 1 / PERIOD, 0.0, 8 * PERIOD)
    assert abs(value) == pytest.approx(3e-3, rel=0.01)
    assert np.angle(value) == pytest.approx(0.4, abs=0.02)


def test_tone_of_another_frequency_is_small():
    t = uneven_grid(8 * PERIOD, 80001)
    v = 3e-3 * np.cos(2 * np.pi * 2 * t / PERIOD)
    assert abs(pump.tone(t, v, 1 / PERIOD, 0.0, 8 * PERIOD)) < 3e-5


def test_tone_outside_the_waveform_fails():
    t = np.linspace(0, PERIOD, 101)
    with pytest.raises(WaveformError, match="covers"):
        pump.tone(t, np.zeros_like(t), 1 / PERIOD, 0.0, 2 * PERIOD)


def test_sideband_of_narrowband_fm():
    # 300 MHz/V and 1 mV at 200 MHz give a modulation index of 1.5e-3 and sidebands of half that.
    assert pump.fm_sideband_dbc(-300e6, 1e-3, 200e6) == pytest.approx(20 * np.log10(7.5e-4), abs=1e-9)
    assert pump.fm_sideband_dbc(-300e6, 2e-3, 200e6) - pump.fm_sideband_dbc(-300e6, 1e-3, 200e6) == \
        pytest.approx(6.02, abs=0.01)


def test_sideband_without_amplitude_fails():
    with pytest.raises(WaveformError):
        pump.fm_sideband_dbc(-300e6, 0.0, 200e6)


# SETTLING

def test_settling_time_of_two_exponentials_in_both_orders():
    t = np.linspace(0, 3e-6, 30001)
    start = 10e-9
    after = np.clip(t - start, 0, None)
    fast = 0.6 * (1 - np.exp(-after / 50e-9))
    slow = 0.6 * (1 - np.exp(-after / 200e-9))
    expected = 200e-9 * np.log(0.6 / 0.01)
    for signals in ((fast, slow), (slow, fast)):
        settle = pump.settling_time(t, signals, (0.6, 0.6), 0.01, start)
        assert settle == pytest.approx(expected, rel=2e-3)


def test_settling_that_never_ends_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(WaveformError, match="end"):
        pump.settling_time(t, (0.6 * t / 1e-6,), (1.0,), 0.01, 0.0)


# PULSES AND THRESHOLDS

def test_high_intervals_of_a_pulse_train():
    t = np.linspace(0, 100e-9, 100001)
    v = np.where(((t > 10e-9) & (t < 25e-9)) | ((t > 60e-9) & (t < 62e-9)), 1.2, 0.0)
    pulses = pump.high_intervals(t, v, 0.6)
    assert len(pulses) == 2
    assert pulses[0][1] - pulses[0][0] == pytest.approx(15e-9, abs=2e-12)
    assert pulses[1][1] - pulses[1][0] == pytest.approx(2e-9, abs=2e-12)


def test_switching_input_of_a_comparator_with_hysteresis():
    t = np.linspace(0, 2e-6, 20001)
    ramp = np.where(t < 1e-6, 0.1 + 0.2 * t / 1e-6, 0.3 - 0.2 * (t - 1e-6) / 1e-6)
    low = np.where(t < 1e-6, ramp < 0.21, ramp < 0.19) * 1.2     # high below its threshold
    rising = pump.switching_input(t, ramp, low, 0.6, "fall")
    falling = pump.switching_input(t, ramp, low, 0.6, "rise")
    assert rising[0] == pytest.approx(0.21, abs=1e-4)
    assert falling[0] == pytest.approx(0.19, abs=1e-4)


def test_output_that_never_switches_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveformError, match="never"):
        pump.switching_input(t, t, np.zeros_like(t), 0.6, "rise")


# LATE EVENTS

LATE_EVENTS = [(20e-9, 2e-9), (50e-9, -2e-9), (80e-9, 0.5e-9), (110e-9, -0.5e-9)]


def late_count(pulses):
    return pump.late_errors(pulses, LATE_EVENTS, 1e-9, 15e-9, PERIOD, 140e-9)


def test_late_pulses_as_wanted_give_no_error():
    assert late_count([(21e-9, 35e-9), (49e-9, 65e-9)]) == 0


def test_late_errors_are_counted_for_each_kind_of_slip():
    assert late_count([(21e-9, 35e-9)]) == 1                                  # second long event missed
    assert late_count([(21e-9, 27e-9), (49e-9, 65e-9)]) == 1                  # one cycle short of 15 ns
    assert late_count([(21e-9, 35e-9), (49e-9, 65e-9), (81e-9, 95e-9)]) == 1  # short event raised late
    assert late_count([(5e-9, 10e-9), (21e-9, 35e-9), (49e-9, 65e-9)]) == 1   # pulse before the first event
    assert late_count([]) == 2


def test_late_without_events_fails():
    with pytest.raises(WaveformError):
        pump.late_errors([], [], 1e-9, 15e-9, PERIOD, 1e-6)


# MATCHING LOOP

def two_pole(frequencies, gain=1000, first=1e3, second=1e6):
    return gain / ((1 + 1j * frequencies / first) * (1 + 1j * frequencies / second))


def test_two_pole_return_ratio_has_its_textbook_margin():
    from scipy.optimize import brentq
    frequencies = np.logspace(2, 10, 4001)
    crossover = brentq(lambda f: abs(two_pole(f)) - 1, 1e3, 1e9)
    expected = 180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 1e6))
    margin, found = pump.return_margin(frequencies, two_pole(frequencies))
    assert found == pytest.approx(crossover, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)
    assert 50 < margin < 60


def test_a_further_pole_takes_margin_away():
    frequencies = np.logspace(2, 10, 4001)
    extra = two_pole(frequencies) / (1 + 1j * frequencies / 3e6)
    assert pump.return_margin(frequencies, extra)[0] < pump.return_margin(frequencies, two_pole(frequencies))[0] - 10


@pytest.mark.parametrize("ratio, why", [
    (lambda f: -two_pole(f), "positive feedback"),
    (lambda f: two_pole(f, gain=0.5), "no gain above one"),
    (lambda f: two_pole(f, second=1e12) * 0 + 1000 / (1 + 1j * f / 1e12), "no crossing in the grid"),
])
def test_return_ratios_without_a_margin_fail(ratio, why):
    frequencies = np.logspace(2, 10, 401)
    with pytest.raises(WaveformError):
        pump.return_margin(frequencies, ratio(frequencies))


def test_garbled_return_ratio_fails():
    frequencies = np.logspace(2, 10, 401)
    ratio = two_pole(frequencies)
    ratio[10] = np.nan
    with pytest.raises(WaveformError):
        pump.return_margin(frequencies, ratio)
    with pytest.raises(WaveformError):
        pump.return_margin(frequencies[::-1], two_pole(frequencies[::-1]))
