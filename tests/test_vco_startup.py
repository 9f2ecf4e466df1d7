import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402
from dayguard.waveform import WaveformError  # noqa: E402

FREQUENCY = np.linspace(4.5e9, 8.5e9, 401)


def tank(conductance, inductance=0.6e-9, capacitance=1.06e-12, frequency=FREQUENCY):
    omega = 2 * np.pi * frequency
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def write_table(path, frequency, whole, loss):
    columns = []
    for value in (1 / whole, 1 / loss):
        columns += [frequency, value.real, frequency, value.imag]
    np.savetxt(path, np.column_stack(columns))


# START-UP RATIO

def test_ratio_and_resonance_of_a_parallel_tank():
    loss = tank(5e-3)
    resonance, ratio = vco.startup_figures(FREQUENCY, loss - 12.5e-3, loss)
    assert resonance == pytest.approx(1 / (2 * np.pi * np.sqrt(0.6e-9 * 1.06e-12)), rel=1e-3)
    assert ratio == pytest.approx(2.5, rel=1e-3)


def test_a_core_that_adds_loss_gives_a_negative_ratio():
    loss = tank(5e-3)
    _, ratio = vco.startup_figures(FREQUENCY, loss + 2e-3, loss)
    assert ratio == pytest.approx(-0.4, rel=1e-3)


def test_the_strongest_of_two_resonances_counts():
    gigahertz = FREQUENCY / 1e9
    susceptance = 1e-3 * (gigahertz - 5.05) * (gigahertz - 6.05) * (gigahertz - 7.05)
    for low, high in ((-2e-3, -8e-3), (-8e-3, -2e-3)):
        whole = np.interp(gigahertz, [5.05, 7.05], [low, high]) + 1j * susceptance
        resonance, _ = vco.startup_figures(FREQUENCY, whole, tank(5e-3))
        assert resonance == pytest.approx(5.05e9 if low > high else 7.05e9, rel=1e-3)


def test_no_resonance_or_a_tank_without_loss_fails():
    with pytest.raises(WaveformError):
        vco.startup_figures(FREQUENCY, tank(-5e-3, capacitance=0.2e-12), tank(5e-3))
    with pytest.raises(WaveformError):
        vco.startup_figures(FREQUENCY, tank(-5e-3), tank(0.0))


def test_least_ratio_in_either_order():
    found = [(2.7, 3, 0.25, 6.5e9), (2.4, 15, 0.95, 5.8e9)]
    assert vco.least_ratio(found)[:2] == (2.4, 15)
    assert vco.least_ratio(found[::-1])[:2] == (2.4, 15)
    with pytest.raises(vco.BenchError):
        vco.least_ratio([])


def test_admittance_table_is_read_back(tmp_path):
    loss = tank(5e-3)
    write_table(tmp_path / "a.txt", FREQUENCY, loss - 12.5e-3, loss)
    frequency, whole, read_loss = vco.read_admittance(tmp_path / "a.txt")
    assert vco.startup_figures(frequency, whole, read_loss)[1] == pytest.approx(2.5, rel=1e-3)


def test_a_garbled_or_missing_admittance_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        vco.read_admittance(tmp_path / "missing.txt")
    (tmp_path / "short.txt").write_text("1 2 1 3\n")
    with pytest.raises(WaveformError):
        vco.read_admittance(tmp_path / "short.txt")
    loss = tank(5e-3)
    write_table(tmp_path / "shifted.txt", FREQUENCY, loss, loss)
    table = np.loadtxt(tmp_path / "shifted.txt")
    table[:, 4] += 1e6
    np.savetxt(tmp_path / "shifted.txt", table)
    with pytest.raises(WaveformError):
        vco.read_admittance(tmp_path / "shifted.txt")


# SWING

def sine(amplitude, growth=0.0, stop=2e-9, frequency=6.2e9):
    t = np.linspace(0, stop, 20001)
    swing = amplitude * (1 + growth * t / stop) * np.sin(2 * np.pi * frequency * t)
    return {"time": t, "v(outp)": 0.5 + swing / 2, "v(outn)": 0.5 - swing / 2}


def test_swing_is_the_peak_of_the_differential():
    assert vco.peak_swing(sine(1.1), 1.3e-9) == pytest.approx(1.1, rel=2e-3)
    assert vco.peak_swing(sine(0.55), 1.3e-9) == pytest.approx(0.55, rel=2e-3)


def test_a_growing_swing_or_too_few_cycles_fails():
    with pytest.raises(WaveformError):
        vco.peak_swing(sine(1.0, growth=0.5), 1.3e-9)
    with pytest.raises(WaveformError):
        vco.peak_swing(sine(1.0), 1.8e-9)


# BIAS SOURCE RESISTANCE

def test_resistance_from_the_test_current():
    assert vco.test_resistance({"v(vbp)": np.array([0.5, 0.505])}, "v(vbp)") == pytest.approx(500)
    for garbled in ({"v(vbp)": np.array([0.5])}, {}, {"v(vbp)": np.array([0.5, 0.49])}):
        with pytest.raises(WaveformError):
            vco.test_resistance(garbled, "v(vbp)")
