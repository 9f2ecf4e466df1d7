import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from dayguard.waveform import WaveformError  # noqa: E402

PERIOD = loop.PERIOD


def test_alignment_takes_the_buffer_delay_off_the_feedback_edge():
    nominal = np.arange(1, 7) * PERIOD
    ref = nominal + 80e-12
    fb = np.array([3.3e-9, 8.3e-9, 13.3e-9, 18.3e-9, 23.3e-9, 28.3e-9])
    first, anchor = loop.alignment(fb, ref, nominal, 12e-9)
    assert anchor == pytest.approx(13.3e-9)
    assert first == pytest.approx(13.3e-9 - 80e-12)
    first, _ = loop.alignment(fb, nominal + 160e-12, nominal, 12e-9)
    assert first == pytest.approx(13.3e-9 - 160e-12)


def test_alignment_fails_without_a_late_feedback_edge():
    nominal = np.arange(1, 7) * PERIOD
    with pytest.raises(WaveformError, match="no feedback edge"):
        loop.alignment(np.array([3e-9, 8e-9]), nominal, nominal, 12e-9)


def test_step_edges_put_the_step_after_the_hold():
    first = 27.92e-9
    edges, step_index, before = loop.step_edges(first, 8, 40)
    assert before == 5
    assert edges[before] == pytest.approx(first)
    assert np.allclose(np.diff(edges), PERIOD)
    assert step_index - before == 1 + 8
    assert edges.size - step_index == 40 + 1
    edges, step_index, before = loop.step_edges(first, 2, 8)
    assert step_index - before == 3 and edges.size - step_index == 9


def test_the_closing_error_moves_every_reference_edge(monkeypatch):
    nominal = loop.NOMINAL
    open_vectors = {"fb_edges": nominal + 0.3e-9}
    monkeypatch.setattr(loop, "rising", lambda vectors, node, vdd: nominal + 90e-12)
    edges = {}

    def pll_deck(name, corner, mode, modulus, band, vtune, ref_edges, *rest, **options):
        edges[name] = ref_edges
        raise loop.ngspice.SimulationError("stop")

    monkeypatch.setattr(loop, "pll_deck", pll_deck)

    class Corner:
        vdd = 1.2

    for start_error, step in ((0.0, False), (-6e-12, True)):
        with pytest.raises(loop.ngspice.SimulationError):
            loop.closed_loop(Corner, "hardened", 32, 6, 0.5, open_vectors, Path("."), (2, 8), step,
                             start_error=start_error)
    twin, step = edges["closed_hardened_10_twin"], edges["closed_hardened_10_step"]
    assert twin.size == step.size
    moved = step - twin
    assert np.allclose(moved[moved < 100e-12], 6e-12)
    assert np.count_nonzero(moved > 100e-12) == 9
    assert np.allclose(moved[moved > 100e-12], 6e-12 + loop.STEP)


def test_open_frequency_counts_oscillator_cycles_after_the_start():
    frequency = 6.4e9
    t = np.arange(0, 30e-9, 1 / frequency / 50)
    swing = 0.4 * np.sin(2 * np.pi * frequency * t)
    vectors = {"time": t, "v(outp)": 0.6 + swing, "v(outn)": 0.6 - swing}
    assert loop.open_frequency(vectors, 32, 20e-9) == pytest.approx(frequency, rel=2e-5)
    slow = {"time": t, "v(outp)": 0.6 - swing, "v(outn)": 0.6 + swing}
    assert loop.open_frequency(slow, 32, 20e-9) == pytest.approx(frequency, rel=2e-5)
    still = {"time": t, "v(outp)": np.full(t.size, 0.6), "v(outn)": np.full(t.size, 0.5)}
    with pytest.raises(WaveformError, match="did not start"):
        loop.open_frequency(still, 32, 20e-9)


def test_open_frequency_of_the_behavioural_divider():
    vectors = {"fb_edges": 7e-9 + np.arange(6) * 5.05e-9}
    assert loop.open_frequency(vectors, 32, 6e-9, behavioural=True) == pytest.approx(32 / 5.05e-9)


def fake_closed(failures):
    calls = []

    def closed(corner, mode, modulus, found, cycles, step, behaviour=None, max_step=None, start_error=0.0):
        calls.append((step, max_step))
        if max_step is None and step in failures:
            raise loop.ngspice.SimulationError(failures[step])
        return dict(step=step, max_step=max_step)

    return closed, calls


def test_a_stalled_settling_pair_runs_again_at_half_the_step(monkeypatch):
    closed, calls = fake_closed({False: "x.sp: exit 1, timestep too small, simulation(s) aborted"})
    monkeypatch.setattr(loop, "closed", closed)
    pair = loop.settling_pair(None, 32, {}, None)
    assert pair["fine"] and pair["step"]["max_step"] == pair["twin"]["max_step"] == loop.BEHAVIOURAL_STEP / 2
    assert sorted(calls, key=str) == sorted([(True, None), (False, None), (True, loop.BEHAVIOURAL_STEP / 2),
                                             (False, loop.BEHAVIOURAL_STEP / 2)], key=str)


def test_a_settling_pair_keeps_its_step_when_both_runs_pass(monkeypatch):
    closed, calls = fake_closed({})
    monkeypatch.setattr(loop, "closed", closed)
    pair = loop.settling_pair(None, 32, {}, None)
    assert not pair["fine"] and pair["step"]["step"] and not pair["twin"]["step"] and len(calls) == 2


def test_a_settling_pair_fails_on_any_other_error(monkeypatch):
    closed, _ = fake_closed({True: "x.sp: exit 1, singular matrix"})
    monkeypatch.setattr(loop, "closed", closed)
    with pytest.raises(loop.ngspice.SimulationError, match="singular"):
        loop.settling_pair(None, 32, {}, None)


def pair_from(difference, twin_level=-6e-12, before=3):
    """Step and twin runs whose phase errors differ by `difference` from the step on, at 200 MHz."""
    twin = np.full(before + difference.size, twin_level)
    errors = twin.copy()
    errors[before:] += difference
    ref = 50e-9 + np.arange(twin.size) * PERIOD
    return dict(step=dict(ref=ref, fb=ref + errors, step_index=before), twin=dict(ref=ref, fb=ref + twin))


def test_the_model_gap_is_the_largest_distance_to_the_response():
    base = dict(kvco_hz_per_v=-380e6, icp_a=400e-6, r_ohm=5.5e3, c1_f=60e-12, c2_f=2.1e-12, modulus=32,
                reference_hz=200e6, delay_s=0.0)
    response = loop.model.step_response(loop.model.Loop(**base), loop.STEP, 8)
    gap, residual = loop.model_gap(loop.model.Loop(**base), pair_from(response.copy()), 8)
    assert gap == pytest.approx(0, abs=1e-6)
    assert residual == pytest.approx(response[8] / -loop.STEP * 100)
    moved = response.copy()
    moved[5] += 10e-12
    assert loop.model_gap(loop.model.Loop(**base), pair_from(moved), 8)[0] == pytest.approx(4.0)
    with pytest.raises(WaveformError, match="cycles after the step"):
        loop.model_gap(loop.model.Loop(**base), pair_from(response[:6].copy()), 8)


def test_step_figures_read_the_residual_against_the_twin():
    difference = -loop.STEP * np.linspace(1, 0.4, 9)
    figures = {}
    loop.step_figures(figures, pair_from(difference), 8, "locked_")
    assert figures["locked_residual_signed_pct"] == pytest.approx(40)
    assert figures["locked_static_error_ps"] == pytest.approx(-6)
    overshoot = difference.copy()
    overshoot[-1] = 0.1 * loop.STEP
    loop.step_figures(figures, pair_from(overshoot), 8, "locked_")
    assert figures["locked_residual_signed_pct"] == pytest.approx(-10)
    assert figures["locked_residual_pct"] == pytest.approx(10)


def test_the_open_loop_preset_lands_within_its_tolerance_through_the_secant(monkeypatch):
    class Corner:
        vdd = 1.2

    search = loop.Preset.__new__(loop.Preset)
    search.corner, search.target, search.behaviour = Corner, 6.4e9, None
    search.runs = search.points = 0
    # The oscillator alone reads -450 MHz/V, the whole loop -480 MHz/V and 30 MHz lower.
    monkeypatch.setattr(search, "point", lambda band, vtune: 6.4e9 - 450e6 * (vtune - 0.52), raising=False)
    measured = []

    def measure(band, vtune):
        measured.append(vtune)
        return 6.37e9 - 480e6 * (vtune - 0.52), {"vtune": vtune}

    monkeypatch.setattr(search, "measure", measure, raising=False)
    (vtune, frequency, vectors), gain = search.vtune(6)
    assert gain == pytest.approx(-450e6)
    assert abs(frequency - 6.4e9) < loop.PRESET_TOLERANCE
    assert vectors["vtune"] == vtune and len(measured) <= loop.PRESET_RUNS
    assert measured[1] - measured[0] == pytest.approx(-30e6 / 450e6, rel=1e-3)


def test_a_stalled_open_run_is_made_again_beside_its_vtune(monkeypatch):
    search = loop.Preset.__new__(loop.Preset)
    tried = []

    def measure(band, vtune):
        tried.append(vtune)
        if len(tried) < 3:
            raise loop.ngspice.SimulationError("open.sp: exit 1, timestep too small, simulation(s) aborted")
        return 6.4e9, {"vtune": vtune}

    monkeypatch.setattr(search, "measure", measure, raising=False)
    vtune, frequency, vectors = search.landed(6, 0.6)
    assert tried == pytest.approx([0.6, 0.6 + loop.NUDGE, 0.6 - loop.NUDGE])
    assert vtune == pytest.approx(0.6 - loop.NUDGE) and vectors["vtune"] == vtune


def test_an_open_run_that_keeps_stalling_or_fails_otherwise_is_not_retried(monkeypatch):
    search = loop.Preset.__new__(loop.Preset)
    for text, runs in (("timestep too small", 3), ("singular matrix", 1)):
        tried = []

        def measure(band, vtune):
            tried.append(vtune)
            raise loop.ngspice.SimulationError(f"open.sp: exit 1, {text}")

        monkeypatch.setattr(search, "measure", measure, raising=False)
        with pytest.raises(loop.ngspice.SimulationError, match=text):
            search.landed(6, 0.6)
        assert len(tried) == runs


def test_ten_cycles_with_a_moving_twin_give_the_correction_but_no_static_error():
    base = dict(kvco_hz_per_v=-380e6, icp_a=400e-6, r_ohm=5.5e3, c1_f=60e-12, c2_f=2.1e-12, modulus=32,
                reference_hz=200e6, delay_s=0.0)
    response = loop.model.step_response(loop.model.Loop(**base), loop.STEP, 8)
    locked = pair_from(response.copy())
    drift = np.arange(12) * 0.4e-12
    for run in (locked["step"], locked["twin"]):
        run["fb"] = run["fb"] + drift
        run.update(vectors={"time": np.arange(10) * 1e-9}, anchor=0.0, stop=1e-8, before=2, after=8)
    locked.update(before=2, after=8)
    runs = {"locked": locked, "model": loop.model.Loop(**base), "failures": []}
    result = loop.report(type("Corner", (), {"vdd": 1.2, "name": "ff"}), 32, dict(band=6, vtune=0.6, offset=0.0,
                         gain=-380e6, runs=2, points=9), None, runs, 0.0)
    assert "static_error_ps" not in result.values
    assert result.values["locked_twin_drift_ps_per_cycle"] == pytest.approx(0.4)
    assert result.values["correction_pct"] == pytest.approx(100 - response[8] / -loop.STEP * 100)
    assert not any("ten transistor cycles" in failure for failure in result.failures)
