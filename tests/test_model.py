import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dayguard import model
from dayguard.model import Loop

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def design(kvco=-300e6, icp=400e-6, r=7.1e3, c1=40e-12, c2=1.4e-12, modulus=32, reference=200e6, delay=0.0):
    return Loop(kvco, icp, r, c1, c2, modulus, reference, delay)


def second_order(natural_hz, damping, modulus=32, reference=200e6):
    """A loop with a negligible ripple capacitor, placed at a given natural frequency and damping."""
    c1 = 40e-12
    omega = 2 * math.pi * natural_hz
    icp = 400e-6
    kvco = -omega ** 2 * modulus * c1 / icp
    r = 2 * damping / (omega * c1)
    return design(kvco, icp, r, c1, c1 * 1e-7, modulus, reference)


# PHASE MARGIN

def closed_form_margin(loop):
    """Margin of (1 + s R C1) / (s^2 (1 + s R C1 C2 / (C1 + C2))) with half a period and the loop delay."""
    scale = -loop.kvco_hz_per_v * loop.icp_a / (loop.modulus * (loop.c1_f + loop.c2_f))
    zero = loop.r_ohm * loop.c1_f
    pole = zero * loop.c2_f / (loop.c1_f + loop.c2_f)
    delay = loop.period / 2 + loop.delay_s

    def excess(omega):
        return math.log(scale * math.hypot(1, omega * zero) / (omega ** 2 * math.hypot(1, omega * pole)))

    crossing = brentq(excess, 1e3, 1e10)
    return math.degrees(math.atan(crossing * zero) - math.atan(crossing * pole) - crossing * delay)


@pytest.mark.parametrize("kvco", [-200e6, -300e6, -480e6])
def test_continuous_margin_matches_closed_form(kvco):
    loop = design(kvco=kvco)
    assert model.continuous_phase_margin_deg(loop) == pytest.approx(closed_form_margin(loop), abs=0.05)


def test_review_finding_at_slow_corner():
    # R and C1 10% up and C2 = 1.6 pF: 57 degrees at 410 MHz/V and 54 at 480 MHz/V with half a period of delay
    slow = dict(r=7.81e3, c1=44e-12, c2=1.6e-12)
    assert model.continuous_phase_margin_deg(design(kvco=-410e6, **slow)) == pytest.approx(57, abs=0.5)
    assert model.continuous_phase_margin_deg(design(kvco=-480e6, **slow)) == pytest.approx(54, abs=0.5)


def test_sampled_margin_near_continuous_for_a_slow_loop():
    loop = design()
    assert model.phase_margin_deg(loop) == pytest.approx(model.continuous_phase_margin_deg(loop), abs=0.5)


def test_delay_costs_its_phase():
    loop = design()
    later = design(delay=0.5e-9)
    crossing = model.crossover_hz(loop)
    expected = math.degrees(2 * math.pi * crossing * 0.5e-9)
    assert model.phase_margin_deg(loop) - model.phase_margin_deg(later) == pytest.approx(expected, rel=0.1)


def test_factor_of_two_in_gain_or_current_moves_the_margin():
    nominal = model.phase_margin_deg(design())
    assert abs(model.phase_margin_deg(design(kvco=-600e6)) - nominal) > 3
    assert abs(model.phase_margin_deg(design(icp=800e-6)) - nominal) > 3
    assert model.phase_margin_deg(design(kvco=-600e6)) == pytest.approx(model.phase_margin_deg(design(icp=800e-6)))


def test_positive_gain_is_refused():
    with pytest.raises(ValueError, match="positive-feedback"):
        model.phase_margin_deg(design(kvco=300e6))


@pytest.mark.parametrize("field, value", [("icp_a", 0.0), ("r_ohm", -1.0), ("c1_f", float("nan")), ("kvco_hz_per_v", 0)])
def test_garbled_loop_fails(field, value):
    loop = design()
    setattr(loop, field, value)
    with pytest.raises(ValueError):
        model.phase_margin_deg(loop)


def test_worst_margin_in_both_orders():
    flat, steep = design(kvco=-300e6), design(kvco=-480e6)
    for order in ((flat, steep), (steep, flat)):
        margin, loop = model.worst_margin(order)
        assert loop is steep
        assert margin == pytest.approx(model.phase_margin_deg(steep))
    with pytest.raises(ValueError):
        model.worst_margin([])


# STEP RESPONSE

def test_step_matches_continuous_second_order():
    natural, damping = 200e3, 0.7
    loop = second_order(natural, damping)
    cycles = 2000
    error = model.step_response(loop, 250e-12, cycles)
    t = np.arange(cycles + 1) * loop.period
    omega = 2 * math.pi * natural
    ringing = omega * math.sqrt(1 - damping ** 2)
    expected = -250e-12 * np.exp(-damping * omega * t) * (
        np.cos(ringing * t) - damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * t))
    assert np.max(np.abs(error - expected)) < 0.01 * 250e-12

    doubled = model.step_response(second_order(natural * math.sqrt(2), damping * math.sqrt(2)), 250e-12, cycles)
    assert np.max(np.abs(doubled - expected)) > 0.05 * 250e-12


def test_first_cycles_follow_the_hold():
    loop = design(c2=40e-12 * 1e-7)
    period = loop.period
    gain = -loop.kvco_hz_per_v * loop.icp_a / (loop.modulus * loop.c1_f)
    zero = loop.r_ohm * loop.c1_f
    error = model.step_response(loop, 250e-12, 3)
    assert error[0] == pytest.approx(-250e-12)
    assert error[1] == pytest.approx(-250e-12 * (1 - gain * (period ** 2 / 2 + zero * period)), rel=1e-4)

    half = design(c2=40e-12 * 1e-7, delay=period / 2)
    held = period / 2
    error = model.step_response(half, 250e-12, 3)
    assert error[1] == pytest.approx(-250e-12 * (1 - gain * (held ** 2 / 2 + zero * held)), rel=1e-4)


def test_step_sign_and_settling():
    error = model.step_response(design(), 250e-12, 200)
    assert error[0] == pytest.approx(-250e-12)
    assert abs(error[-1]) < 0.01 * 250e-12
    assert model.step_response(design(), -250e-12, 200)[0] == pytest.approx(250e-12)


def test_positive_gain_runs_away():
    error = model.step_response(design(kvco=300e6), 250e-12, 40)
    assert np.max(np.abs(error)) > 2 * 250e-12


def test_factor_of_two_in_current_changes_the_step():
    nominal = model.step_response(design(), 250e-12, 40)
    doubled = model.step_response(design(icp=800e-6), 250e-12, 40)
    assert np.max(np.abs(doubled - nominal)) > 0.1 * 250e-12


# NOISE

def test_flat_psd_integrates_to_its_band():
    grid = np.logspace(3, 9, 301)
    density = np.full(grid.size, 1e-30)
    assert model.integrated_rms(grid, density) == pytest.approx(math.sqrt(1e-30 * (100e6 - 10e3)), rel=1e-3)
    assert model.integrated_rms(grid, 4 * density) == pytest.approx(2 * model.integrated_rms(grid, density))


def test_falling_psd_integrates_to_its_closed_form():
    grid = np.logspace(3, 9, 3001)
    density = 1e-18 / grid ** 2
    expected = math.sqrt(1e-18 * (1 / 10e3 - 1 / 100e6))
    assert model.integrated_rms(grid, density) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("grid, density", [
    (np.logspace(5, 9, 10), np.ones(10)),            # misses the low end
    (np.logspace(3, 7, 10), np.ones(10)),            # misses the high end
    (np.logspace(3, 9, 10), -np.ones(10)),
    (np.logspace(3, 9, 10), np.full(10, np.nan)),
    (np.logspace(3, 9, 10), np.ones(9)),
])
def test_garbled_psd_fails(grid, density):
    with pytest.raises(ValueError):
        model.integrated_rms(grid, density)


def test_pump_noise_as_timing():
    loop = design()
    assert model.pump_timing_psd(loop, 1e-22, 0.2) == pytest.approx(0.2 * 1e-22 * (5e-9 / 400e-6) ** 2)


def test_loop_passes_reference_in_band_and_oscillator_out_of_band():
    loop = design()
    reference, oscillator = model.transfers(loop, [10e3, 100e6])
    assert abs(reference[0]) == pytest.approx(1, abs=1e-3)
    assert abs(oscillator[0]) < 1e-3
    assert abs(oscillator[1]) == pytest.approx(1, abs=0.1)


def test_oscillator_frequency_noise_out_of_band():
    loop = design()
    psd = model.oscillator_timing(loop, [100e6], np.array([100.0]))
    _, oscillator = model.transfers(loop, [100e6])
    assert psd[0] == pytest.approx(100 / (2 * math.pi * 100e6 * 6.4e9) ** 2 * abs(oscillator[0]) ** 2)


def test_resistor_reaches_vtune_through_the_capacitor_divider():
    loop = design()
    low, high = np.abs(model.resistor_to_vtune(loop, [1.0, 1e12]))
    assert low == pytest.approx(40 / 41.4, rel=1e-6)
    assert high < 1e-3


# SUPPLY RIPPLE

def test_ripple_through_buffer_alone():
    total, oscillator, buffer = model.ripple_jitter_pp(design(), 20e6, 0.01, 0.0, -0.1e-9)
    assert total == pytest.approx(2e-12)
    assert oscillator == 0
    assert buffer == pytest.approx(2e-12)


def test_ripple_through_oscillator_above_the_loop():
    loop = second_order(1e3, 0.7)
    total, oscillator, _ = model.ripple_jitter_pp(loop, 20e6, 0.01, 40e6, 0.0)
    assert total == pytest.approx(2 * 40e6 * 0.01 / (2 * math.pi * 20e6 * 6.4e9), rel=1e-3)
    assert oscillator == pytest.approx(total)


def test_ripple_paths_add_as_phasors():
    loop = second_order(1e3, 0.7)
    swing = 40e6 * 0.01 / (2 * math.pi * 20e6 * 6.4e9)
    total, _, _ = model.ripple_jitter_pp(loop, 20e6, 0.01, 40e6, swing / 0.01)
    assert total == pytest.approx(2 * math.sqrt(2) * swing, rel=1e-3)


# BENCH ARITHMETIC

def test_trap_correction_inverts_the_warping():
    step = 3e-12
    true = 6.4e9
    simulated = math.atan(math.pi * true * step) / (math.pi * step)
    assert simulated < true * 0.999
    assert bench.trap_corrected(simulated, step) == pytest.approx(true, rel=1e-12)


def test_band_fit_of_a_linear_bank():
    codes = np.arange(16)
    frequency = 1 / np.sqrt(2e-20 + 1e-22 * codes)
    table, residual = bench.band_fit({code: frequency[code] for code in (0, 5, 10, 15)})
    assert np.allclose(table, frequency, rtol=1e-9)
    assert residual < 1
    assert table[0] > table[15]


def test_filter_fit_recovers_its_parts():
    frequency = np.logspace(3, 9, 121)
    omega = 2 * np.pi * frequency
    admittance = (1j * omega * 0.3e-12 + 1j * omega * 40e-12 / (1 + 1j * omega * 7.1e3 * 40e-12)
                  + 1j * omega * 1.0e-12 / (1 + 1j * omega * 820 * 1.0e-12)
                  + 1j * omega * 0.3e-12 / (1 + 1j * omega * 12e3 * 0.3e-12))
    impedance = 1 / admittance
    table = np.column_stack([frequency, impedance.real, impedance.imag])
    r, c1, c2, branches, misfit = bench.fit_filter(table)
    assert (r, c1, c2) == pytest.approx((7.1e3, 40e-12, 0.3e-12), rel=1e-3)
    assert np.ravel(branches) == pytest.approx((820, 1.0e-12, 12e3, 0.3e-12), rel=1e-3)
    halved = np.column_stack([frequency, impedance.real, impedance.imag / 2])
    with pytest.raises(bench.MeasurementError):
        bench.fit_filter(halved)


def test_varactor_branch_costs_margin_and_reduces_to_plain_c2():
    base = dict(kvco_hz_per_v=-400e6, icp_a=400e-6, r_ohm=7.1e3, c1_f=40e-12, modulus=32, delay_s=0.3e-9)
    plain = model.phase_margin_deg(model.Loop(c2_f=1.3e-12, **base))
    isolated = model.phase_margin_deg(model.Loop(c2_f=1.3e-12, branches=((1e-3, 1e-18),), **base))
    assert isolated == pytest.approx(plain, abs=0.01)
    lumped = model.phase_margin_deg(model.Loop(c2_f=2.3e-12, **base))
    behind = model.phase_margin_deg(model.Loop(c2_f=1.3e-12, branches=((820, 1.0e-12),), **base))
    assert lumped < behind < plain


def test_isf_rms_in_both_orders():
    phases = np.linspace(0, 1, 24, endpoint=False)
    values = 3.0 * np.sin(2 * np.pi * phases) + 1.0
    for order in (np.arange(24), np.arange(24)[::-1]):
        rms, mean = bench.rms_over_cycle(phases[order], values[order])
        assert rms == pytest.approx(math.sqrt(4.5 + 1), rel=1e-2)
        assert mean == pytest.approx(1.0, abs=1e-2)


def test_kick_shift_read_from_edges():
    period = 1 / 6.4e9
    kicks = np.array([5e-9, 6.5e-9 + 0.3 * period])
    stop = 8e-9
    edges = np.arange(0, stop, period)
    shift = 0.2e-12
    edges = np.where(edges > kicks[0], edges - shift, edges)
    edges = np.where(edges > kicks[1], edges + 2 * shift, edges)
    t = np.linspace(0, stop, 200001)
    phase = np.interp(t, edges, np.arange(edges.size))
    vectors = {"time": t, "v(outp)": np.sin(2 * np.pi * phase), "v(outn)": -np.sin(2 * np.pi * phase)}
    phases, shifts = bench.impulse_sensitivity(vectors, kicks, stop)
    assert shifts[0] == pytest.approx(2 * np.pi * shift / period / bench.KICK_CHARGE, rel=0.02)
    assert shifts[1] == pytest.approx(-2 * 2 * np.pi * shift / period / bench.KICK_CHARGE, rel=0.02)
    assert phases[1] == pytest.approx(((kicks[1] + shift) / period) % 1, abs=0.02)


def test_truncated_kick_run_fails():
    period = 1 / 6.4e9
    t = np.linspace(0, 5.5e-9, 20001)
    vectors = {"time": t, "v(outp)": np.sin(2 * np.pi * t / period), "v(outn)": -np.sin(2 * np.pi * t / period)}
    with pytest.raises(bench.waveform.WaveformError):
        bench.impulse_sensitivity(vectors, np.array([5e-9, 6.5e-9]), 8e-9)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 1e-9\n1e4 x\n")
    with pytest.raises(bench.MeasurementError):
        bench.read_spectrum(path)
    with pytest.raises(bench.MeasurementError):
        bench.read_spectrum(tmp_path / "missing.txt")


def test_settle_time_and_a_run_that_never_settles():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.6 * (1 - np.exp(-t / 100e-9))
    assert bench.settle_time(t, v, 0.6, 0.006) == pytest.approx(100e-9 * math.log(100), rel=0.01)
    with pytest.raises(bench.waveform.WaveformError):
        bench.settle_time(t, v, 0.7, 0.006)


# TANK HELD STILL IN THE BIAS RUN

def tank_run(envelope):
    t = np.linspace(0, bench.BIAS_STOP, 751)
    swing = envelope(t) * np.sin(2 * np.pi * 6.4e9 * t + 0.3)
    return {"time": t, "v(outp)": 0.4 + swing / 2, "v(outn)": 0.4 - swing / 2}


@pytest.mark.parametrize("start", [2e-6, 0.5e-3])
def test_still_tank_passes_with_its_peak(start):
    vectors = tank_run(lambda t: start * np.exp(-t / 0.4e-6))
    assert 0.5 * start < bench.tank_still(vectors) <= start


def test_residue_below_the_floor_passes_even_when_it_rises():
    assert bench.tank_still(tank_run(lambda t: 1e-6 + 2e-6 * t / bench.BIAS_STOP)) < bench.STILL_FLOOR


def test_growing_tank_fails_below_the_limit():
    vectors = tank_run(lambda t: 1e-6 * np.exp(t / 0.25e-6))
    assert np.max(np.abs(vectors["v(outp)"] - vectors["v(outn)"])) < bench.STILL_LIMIT
    with pytest.raises(bench.MeasurementError, match="grew"):
        bench.tank_still(vectors)


def test_tank_over_the_limit_fails_even_when_it_decays():
    with pytest.raises(bench.MeasurementError, match="moved"):
        bench.tank_still(tank_run(lambda t: 5e-3 * np.exp(-t / 0.3e-6)))


@pytest.mark.parametrize("spoil", ["missing", "nan", "short"])
def test_garbled_tank_run_fails(spoil):
    vectors = tank_run(lambda t: 1e-6 * np.ones_like(t))
    if spoil == "missing":
        del vectors["v(outn)"]
    elif spoil == "nan":
        vectors["v(outp)"][400] = np.nan
    else:
        vectors = {name: value[:20] for name, value in vectors.items()}
    with pytest.raises(bench.MeasurementError):
        bench.tank_still(vectors)


def test_bias_deck_loads_the_tank_and_saves_it(monkeypatch):
    monkeypatch.setattr(bench.deck.ngspice, "stdcell_netlist", lambda: Path("cells.spice"))
    corner = bench.Corner("tt", 1.2, Path("header.spice"), Path("netlist.spice"), Path("."))
    text = bench.bias_deck("bias", corner)
    assert f"\nrstill outp outn {bench.STILL_LOAD:g}\n" in text
    assert "write bias.raw v(outp) v(outn) " in text
    assert "ikick" not in text


def test_missing_sequence_runner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "LOGIC", tmp_path / "logic.py")
    with pytest.raises(bench.MeasurementError, match="not found"):
        bench.sequence_times(tmp_path / "parameters.json")


def test_coil_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "blocks" / "coil.sp").read_text())
    inductance, resistance = bench.coil_values(netlist)
    assert inductance == pytest.approx(0.6e-9)
    assert resistance == pytest.approx(2.16)
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(bench.MeasurementError):
        bench.coil_values(netlist)


def test_plant_parameters_carry_exactly_the_plant_keys():
    vtune = np.linspace(0.22, 0.98, 77)
    curve = bench.TuningCurve(7, vtune, 6.4e9 - 400e6 * (vtune - 0.6) * np.exp(-((vtune - 0.6) / 0.3) ** 2))
    results = {}
    for mode in bench.MODES:
        result = bench.ModeResult(mode)
        result.curves = {7: curve}
        result.lock = {32: (7, 0.6, curve.gain_at(0.6))}
        result.table = np.linspace(6.9e9, 6.0e9, 16)
        result.filters = {0.6: (7.1e3, 40e-12, 0.3e-12, ((820.0, 1.0e-12), (12e3, 0.3e-12)), 0.0)}
        result.preset_v, result.preset_time = 0.6, 1.3e-6
        results[mode] = result

    class Corner:
        vdd = 1.2

    pump = (np.linspace(0.25, 0.95, 71), np.full(71, 400e-6))
    parameters = bench.plant_parameters(Corner, results, pump, 0.48e-6, 0.99)
    assert set(parameters) == {"vdd", "reference_hz", "band_hz", "kvco_hz_per_v", "tuning_low_v", "tuning_high_v",
                               "icp_a", "r_ohm", "c1_f", "c2_f", "preset_v", "preset_time_s", "bias_settle_s",
                               "count_keep"}
    assert parameters["count_keep"] == 0.99
    assert len(parameters["band_hz"]["hardened"]) == 16
    assert parameters["kvco_hz_per_v"]["fallback"] < 0
    assert parameters["tuning_low_v"] < 0.6 < parameters["tuning_high_v"]


# SENSITIVITIES WITH A FAILING BUFFER

def sensed(erratic=False, pushing=-50e6, delay_per_v=0.2e-9, step=1.5e-12):
    """A fallback sensitivity run: the tank follows vdda with a known pushing, clk_out lags each tank edge by a
    delay that follows vdda, and moves a third of its edges at random by up to a quarter period if asked."""
    stop = bench.GATE_AT + 2 * bench.TRIANGLE + bench.SUPPLY_BACK + bench.SENSE_TAIL
    t = np.arange(0, stop, step)
    vdd = 1.2 + bench.SUPPLY_STEP * np.clip((t - bench.SUPPLY_AT) / bench.SUPPLY_RISE, 0, 1)
    back = stop - bench.SENSE_TAIL
    vdd = np.where(t > back, 1.2 + bench.SUPPLY_STEP * np.clip(1 - (t - back) / bench.SUPPLY_RISE, 0, 1), vdd)
    gate = 0.4 + 0.01 * np.sin(2 * np.pi * t / 7e-9)
    frequency = 6.4e9 + pushing * (vdd - 1.2) + 80e6 * (gate - 0.4)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))))
    tank = 0.3 * np.sin(phase)
    delay = 40e-12 + delay_per_v * (vdd - 1.2)
    if erratic:
        cycle = (t * 6.4e9).astype(int)
        rng = np.random.default_rng(5)
        jumps = np.where(rng.random(cycle.max() + 1) < 0.35, rng.uniform(-40e-12, 40e-12, cycle.max() + 1), 0.0)
        delay = delay + jumps[cycle]
    clock_phase = np.interp(t - delay, t, phase)
    clock = np.where(np.sin(clock_phase) > 0, 1.2, 0.0)
    vectors = {"time": t, "v(outp)": 0.6 + tank, "v(outn)": 0.6 - tank, "v(vdda)": vdd, "v(xvco.xtune.gp)": gate,
               "v(xvco.xtune.gn)": gate, "v(xvco.xtune.well)": np.full_like(t, 0.6),
               "v(xvco.ct)": np.full_like(t, 0.45), "v(clk_out)": clock}
    return bench.sensitivities(vectors, "fallback", stop)


def test_sensitivities_read_the_pushing_and_the_buffer_delay():
    found, _ = sensed()
    assert found.buffer_error == ""
    assert found.supply_hz_per_v == pytest.approx(-50e6, rel=0.1)
    assert found.buffer_s_per_v == pytest.approx(0.2e-9, rel=0.2)


def test_a_buffer_that_stops_leaves_its_delay_out_and_the_oscillator_in():
    found, _ = sensed(erratic=True)
    assert "clk_out delay" in found.buffer_error
    assert math.isnan(found.buffer_s_per_v)
    assert found.supply_hz_per_v == pytest.approx(-50e6, rel=0.1)


@pytest.mark.parametrize("read, expected, share", [(683, 1024.5, 683 / 1024.5), (1025, 1024.5, 1025 / 1024.5)])
def test_count_share_is_read_over_expected(tmp_path, monkeypatch, read, expected, share):
    seen = {}

    def window(folder, corner, case):
        seen["case"] = case
        return dict(read=read, expected=expected)

    monkeypatch.setattr(bench.divider_bench, "window", window)
    monkeypatch.setattr(bench.ngspice, "prepare", lambda folder: folder)
    assert bench.count_share(None, tmp_path) == pytest.approx(share)
    assert seen["case"][1] * bench.divider_bench.WINDOW / 2 == pytest.approx(1024.5)


def test_count_share_without_a_count_fails(tmp_path, monkeypatch):
    def window(folder, corner, case):
        raise bench.waveform.WaveformError("fewer than 2 samples in the read window")

    monkeypatch.setattr(bench.divider_bench, "window", window)
    monkeypatch.setattr(bench.ngspice, "prepare", lambda folder: folder)
    with pytest.raises(bench.waveform.WaveformError):
        bench.count_share(None, tmp_path)
