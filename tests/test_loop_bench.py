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
    edges, step_index, before = loop.step_edges(first, first + 80e-12, 40)
    assert before == 5
    assert edges[before] == pytest.approx(first)
    assert np.allclose(np.diff(edges), PERIOD)
    assert step_index - before == 1 + loop.BEFORE_STEP
    assert edges.size - step_index == loop.AFTER + 1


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

    def closed(corner, mode, modulus, found, cycles_after, step, behaviour=None, max_step=None):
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
