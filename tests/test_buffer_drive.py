import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco  # noqa: E402
from dayguard import deck  # noqa: E402
from dayguard.waveform import WaveformError  # noqa: E402

FREQUENCY = 6.4e9


def drive_vectors(amplitude, divide=1, stop=vco.DRIVE_STOP):
    """Tank sine of a peak differential amplitude and a square clk_out at the tank's frequency over divide."""
    t = np.linspace(0, stop, 200001)
    tank = np.sin(2 * np.pi * FREQUENCY * t)
    output = (np.sin(2 * np.pi * FREQUENCY / divide * t - 0.3) > 0) * 1.2
    return {"time": t, "v(outp)": 0.45 + amplitude * tank / 2, "v(outn)": 0.45 - amplitude * tank / 2,
            "v(clk_out)": output}


# DRIVE

def test_a_clean_output_misses_nothing_and_gives_the_input_amplitude():
    amplitude, missed, output = vco.drive_result(drive_vectors(0.3), 1.2)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    assert missed == 0
    assert output == pytest.approx(1.2)


def test_an_output_at_a_third_misses_two_cycles_in_three():
    _, missed, _ = vco.drive_result(drive_vectors(0.3, divide=3), 1.2)
    cycles = (vco.DRIVE_STOP - vco.DRIVE_FROM) * FREQUENCY
    assert missed == pytest.approx(cycles * 2 / 3, abs=3)


def test_a_still_output_misses_every_cycle():
    vectors = drive_vectors(0.3)
    vectors["v(clk_out)"] = np.zeros_like(vectors["time"])
    _, missed, output = vco.drive_result(vectors, 1.2)
    assert output == 0
    assert missed == pytest.approx((vco.DRIVE_STOP - vco.DRIVE_FROM) * FREQUENCY, abs=2)


def test_a_truncated_drive_run_fails():
    with pytest.raises(WaveformError):
        vco.drive_result(drive_vectors(0.3, stop=vco.DRIVE_STOP / 2), 1.2)


def test_least_drive_is_the_bottom_of_the_passing_run_from_the_top():
    results = [(0.10, 50, 0.1), (0.14, 0, 0.5), (0.12, 3, 0.2), (0.20, 0, 0.9), (0.30, 0, 1.1)]
    assert vco.least_drive(results) == (0.14, 0, 0.5)
    assert vco.least_drive(results[::-1]) == (0.14, 0, 0.5)


def test_a_miss_above_a_pass_moves_the_least_drive_up():
    assert vco.least_drive([(0.10, 0, 0.5), (0.14, 2, 0.6), (0.20, 0, 0.9)])[0] == 0.20


def test_least_drive_fails_when_the_largest_amplitude_misses():
    with pytest.raises(vco.BenchError):
        vco.least_drive([(0.10, 0, 0.5), (0.20, 1, 0.6)])
    with pytest.raises(vco.BenchError):
        vco.least_drive([])


# REST

def rest_vectors(clk_out, clk_out_b, stop=vco.REST_STOP):
    t = np.linspace(0, stop, 30001)
    return {"time": t, "v(clk_out)": clk_out(t), "v(clk_out_b)": clk_out_b(t)}


def test_parked_outputs_give_no_edges_and_their_levels():
    edges, low, high = vco.rest_figures(rest_vectors(lambda t: 0.01 + 0 * t, lambda t: 1.19 + 0 * t), 1.2)
    assert edges == 0
    assert low == pytest.approx(0.01) and high == pytest.approx(1.19)


def test_a_ringing_output_gives_its_crossings_after_the_first_10_ns():
    ring = lambda t: 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * t + 0.1)  # noqa: E731
    edges, _, _ = vco.rest_figures(rest_vectors(ring, lambda t: 1.19 + 0 * t), 1.2)
    assert edges == 40
    edges, _, _ = vco.rest_figures(rest_vectors(lambda t: 0 * t, ring), 1.2)
    assert edges == 40


def test_a_truncated_rest_run_fails():
    with pytest.raises(WaveformError):
        vco.rest_figures(rest_vectors(lambda t: 0 * t, lambda t: 0 * t, stop=vco.REST_FROM), 1.2)


# SETTLED SWING

def test_least_points_are_the_least_swings_of_the_sweep_least_first():
    sweep = {"swings": np.array([[0.5, 0.4, 0.3], [0.6, 0.2, 0.7]]), "bands": (3, 9),
             "vtunes": np.array([0.25, 0.6, 0.95])}
    assert vco.least_points(sweep, 3) == [(9, 0.6), (3, 0.95), (3, 0.6)]


# BANK ALLOWANCE

BANK = """.subckt other a b
xc a b cap_cmim w=10u l=10u
.ends other
.subckt vco_tune vdda vss outp outn
* SWITCHED BANK, each cap_cmim behind its switch
xc0p outp bp0 cap_cmim w=5.8u l=5.8u  $ weight 1
xc3p outp bp3 cap_cmim w=16.4u l=16.4u
xm0s bp0 band0 bn0 vss sg13_lv_nmos w=32u l=0.13u
.ends vco_tune
"""


def test_allowance_puts_plate_and_scaled_wiring_ahead_of_each_bank_capacitor():
    lines = deck.bank_allowance(BANK).split("\n")
    assert "rxc0p_allowance outp outp_xc0p 1.5" in lines
    assert "xc0p outp_xc0p bp0 cap_cmim w=5.8u l=5.8u $ weight 1" in lines
    resistor = next(line for line in lines if line.startswith("rxc3p_allowance"))
    assert float(resistor.split()[-1]) == pytest.approx(0.5 + 5.8 ** 2 / 16.4 ** 2, rel=1e-3)
    assert "xc a b cap_cmim w=10u l=10u" in lines
    assert "* SWITCHED BANK, each cap_cmim behind its switch" in lines
    assert "xm0s bp0 band0 bn0 vss sg13_lv_nmos w=32u l=0.13u" in lines


@pytest.mark.parametrize("text", ["", ".subckt vco_tune a b\nxm a b a a sg13_lv_nmos w=1u l=0.13u\n.ends",
                                  ".subckt vco_tune a b\nxc a b cap_cmim w=1u\n.ends",
                                  ".subckt vco_tune a b\nxc a b cap_cmim w=1u l=1u\n",
                                  ".subckt vco_tune a b\nxc a b cap_cmim w=1u l=1q\n.ends"])
def test_allowance_refuses_a_netlist_it_cannot_place(text):
    with pytest.raises(deck.NetlistError):
        deck.bank_allowance(text)
