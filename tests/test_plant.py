import json
import math
from dataclasses import fields, replace

import pytest

from dayguard.plant import (RELEASE_LEAD_PS, RESET_DELAY_PS, RESET_WIDTH_PS, SYNC_STAGES, Plant, PlantError,
                            PlantParameters)

US = 1_000_000


def run(plant, until_ps):
    while plant.time_ps < until_ps:
        plant.advance_to(min(plant.next_event_ps(), until_ps))


def flat(frequency_hz, kvco=-350e6):
    """A plant whose code 0 sits at frequency_hz at the preset."""
    bands = [frequency_hz - code * 70e6 for code in range(16)]
    return PlantParameters(band_hz={"hardened": bands, "fallback": bands},
                           kvco_hz_per_v={"hardened": kvco, "fallback": kvco})


def started(params, band=0):
    plant = Plant(params)
    plant.set_controls(vco_en=1, preset=1, band=band)
    run(plant, 2 * US)
    return plant


def gate_count(plant, cycles=64):
    run(plant, plant.ref_rise_ps)
    plant.set_controls(cal_gate=1)
    run(plant, plant.time_ps + cycles * plant.period_ps)
    plant.set_controls(cal_gate=0)
    run(plant, plant.time_ps + 2000)
    return plant.count, plant.pins["cnt"]


def close_loop(plant):
    plant.set_controls(preset=0, div_rst=0, cp_en=1)


def mean_frequency(plant, window_ps):
    phase, start = plant.phase, plant.time_ps
    run(plant, start + window_ps)
    return (plant.phase - phase) / (window_ps * 1e-12)


# CALIBRATION COUNT

@pytest.mark.parametrize("frequency, expected", [(6.4e9, 1024), (6.2e9, 992), (7.0e9, 1120)])
def test_count_over_64_reference_cycles(frequency, expected):
    count, pins = gate_count(started(flat(frequency)))
    assert count == expected
    assert pins == expected


def test_count_share_comes_from_the_parameters():
    plant = started(replace(flat(6.4e9), count_keep=2 / 3))
    assert gate_count(plant) == (682, 682)
    plant = started(replace(flat(6.4e9), count_keep=1023 / 1024.5))
    assert gate_count(plant) == (1022, 1022)


@pytest.mark.parametrize("share", [0.0, -0.5, 2.0, "1", float("nan")])
def test_count_share_out_of_range_fails(share):
    with pytest.raises(PlantError):
        PlantParameters(count_keep=share)


def test_count_that_misses_toggles_is_fixed_for_each_window():
    plant = started(flat(6.4e9))
    plant.count_keep = 2 / 3
    assert gate_count(plant) == (682, 682)
    assert plant.window_count == 682
    plant.count_keep = 1.0
    assert plant.pins["cnt"] == 682
    assert gate_count(plant) == (1024, 1024)


def ckw_edge_ps(plant, edges):
    """Time of the ckw edge that lies edges after the present phase, at a steady frequency."""
    target = 2 * (math.floor(plant.phase / 2 + 1e-6) + edges)
    return plant.time_ps + math.ceil((target - plant.phase) / plant.frequency_hz() * 1e12)


def test_count_clears_on_the_first_ckw_edge_after_the_gate():
    plant = started(flat(6.4e9))
    gate_count(plant)
    run(plant, plant.ref_rise_ps)
    plant.set_controls(cal_gate=1)
    seen = ckw_edge_ps(plant, 1)
    run(plant, seen - 2)
    assert plant.pins["cnt"] == 1024
    run(plant, seen + 2)
    assert plant.count == 0 and plant.pins["cnt"] == 0


def test_count_starts_and_ends_three_ckw_edges_late():
    plant = started(flat(6.4e9))
    run(plant, plant.ref_rise_ps)
    plant.set_controls(cal_gate=1)
    run(plant, ckw_edge_ps(plant, 2) + 2)
    assert plant.count == 0
    run(plant, ckw_edge_ps(plant, 2) + 2)
    assert plant.count == 1
    run(plant, plant.ref_rise_ps + 63 * plant.period_ps)
    plant.set_controls(cal_gate=0)
    assert plant.window_count == 1024
    final = ckw_edge_ps(plant, SYNC_STAGES)
    run(plant, final - 2)
    assert plant.count == 1023 and plant.pins["cnt"] != 1024
    run(plant, final + 2)
    assert plant.count == 1024 and plant.pins["cnt"] == 1024
    run(plant, plant.time_ps + 100_000)
    assert plant.pins["cnt"] == 1024


def test_count_cleared_while_the_loop_is_closed():
    plant = started(flat(6.4e9))
    gate_count(plant)
    close_loop(plant)
    run(plant, plant.time_ps + 1000)
    assert plant.count == 0 and plant.pins["cnt"] == 0 and plant.window_count is None


def test_watchdog_bit_stops_in_the_closed_loop_and_restarts_from_its_clear():
    plant = started(flat(6.4e9))
    close_loop(plant)
    changes = pin_changes(plant, plant.time_ps + 200_000, "wd")
    assert all(level == 0 for _, level in changes) and plant.pins["wd"] == 0
    plant.set_controls(div_rst=1, cp_en=0, preset=1)
    released = plant.time_ps
    rises = [time for time, level in pin_changes(plant, released + 50_000, "wd") if level]
    assert 9_600 < rises[0] - released <= 10_002
    assert all(abs(later - earlier - 20_000) <= 2 for earlier, later in zip(rises, rises[1:]))


def test_count_is_eleven_bits():
    plant = started(flat(6.4e9))
    plant.count = 2048 + 5
    plant._outputs()
    assert plant.pins["cnt"] == 5


def test_oscillator_waits_for_the_bias():
    params = flat(6.4e9)
    plant = Plant(params)
    plant.set_controls(vco_en=1, preset=1)
    run(plant, round(params.bias_settle_s * 1e12) - 10_000)
    assert not plant.running and plant.phase == 0
    run(plant, round(params.bias_settle_s * 1e12) + 10_000)
    assert plant.running


def test_watchdog_bit_period_at_6g4():
    plant = started(flat(6.4e9))
    rises = []
    last = plant.pins["wd"]
    while len(rises) < 4:
        plant.advance_to(plant.next_event_ps())
        if plant.pins["wd"] and not last:
            rises.append(plant.time_ps)
        last = plant.pins["wd"]
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    assert all(abs(period - 20_000) <= 2 for period in periods)


# PRESET, PUMP AND FILTER

def test_preset_settles_within_its_time():
    params = PlantParameters()
    plant = Plant(params)
    plant.set_controls(preset=1)
    run(plant, round(params.preset_time_s * 1e12))
    assert abs(plant.vtune - params.preset_v["hardened"]) < 0.006


@pytest.mark.parametrize("output, sign", [("dn", 1), ("up", -1)])
def test_pump_charge_and_sign(output, sign):
    params = PlantParameters()
    plant = started(params)
    plant.set_controls(preset=0, div_rst=0, cp_en=1)
    plant.fb_next = None
    start = plant.vtune
    setattr(plant, f"{output}_since", plant.time_ps)
    plant.advance_to(plant.time_ps + 1000)
    setattr(plant, f"{output}_since", None)
    plant.advance_to(plant.time_ps + 200_000)
    expected = params.icp_a * 1e-9 / (params.c1_f + params.c2_f)
    assert (plant.vtune - start) == pytest.approx(sign * expected, rel=0.01)


def test_loop_settles_with_the_right_sign():
    params = flat(6.42e9)
    plant = started(params)
    close_loop(plant)
    run(plant, plant.time_ps + 3 * US)
    assert mean_frequency(plant, 200_000) == pytest.approx(6.4e9, abs=0.2e6)
    assert plant.vtune == pytest.approx(0.6 + 20e6 / 350e6, abs=0.003)


def test_swapped_gain_sign_runs_away():
    params = flat(6.42e9, kvco=350e6)
    plant = started(params)
    close_loop(plant)
    run(plant, plant.time_ps + 3 * US)
    assert abs(plant.frequency_hz() - 6.4e9) > 50e6


# PFD LATE FLAG AND COMPARATORS

@pytest.mark.parametrize("width_ps, flagged", [(1500, True), (500, False)])
def test_late_flag_is_stretched_to_three_cycles(width_ps, flagged):
    plant = Plant(PlantParameters())
    plant.set_controls(div_rst=0)
    run(plant, plant.ref_rise_ps)
    plant.advance_to(plant.time_ps + width_ps)
    plant._feedback_edge()
    plant.set_controls(div_rst=1)
    high = 0
    for _ in range(6):
        run(plant, plant.ref_rise_ps + 500)
        high += plant.pins["late"]
    assert high == (3 if flagged else 0)



def pin_changes(plant, until_ps, pin):
    changes = []
    while plant.time_ps < until_ps:
        changed = plant.advance_to(min(plant.next_event_ps(), until_ps))
        if pin in changed:
            changes.append((plant.time_ps, changed[pin]))
    return changes


@pytest.mark.parametrize("fb_first", [False, True])
def test_reset_pulse_follows_the_later_edge(fb_first):
    plant = Plant(PlantParameters())
    plant.set_controls(div_rst=0)
    edge = plant.ref_rise_ps
    if fb_first:
        run(plant, edge - 300)
        plant._feedback_edge()
        assert pin_changes(plant, edge, "pfd_reset_b") == []
        later = edge
    else:
        run(plant, edge)
        plant.advance_to(edge + 300)
        plant._feedback_edge()
        later = edge + 300
    changes = pin_changes(plant, later + 2000, "pfd_reset_b")
    assert changes == [(later + RESET_DELAY_PS, 0), (later + RESET_DELAY_PS + RESET_WIDTH_PS, 1)]
    assert plant.up_since is None and plant.dn_since is None


def fb_after_reference():
    """A plant whose fb edge comes 100 ps after a reference edge, and the time of that fb edge."""
    plant = Plant(PlantParameters())
    plant.set_controls(div_rst=0)
    run(plant, plant.ref_rise_ps)
    closing = plant.time_ps + 100
    plant.advance_to(closing)
    plant._feedback_edge()
    return plant, closing


def test_edges_inside_the_reset_are_ignored():
    plant, closing = fb_after_reference()
    plant.advance_to(closing + RESET_DELAY_PS + 50)
    plant._feedback_edge()
    assert plant.dn_since is None and plant.pins["pfd_reset_b"] == 0
    run(plant, closing + RESET_DELAY_PS + RESET_WIDTH_PS + 50)
    plant._feedback_edge()
    assert plant.dn_since == plant.time_ps and plant.pins["pfd_reset_b"] == 1


def test_no_reset_without_the_reference():
    plant = Plant(PlantParameters())
    plant.set_controls(div_rst=0)
    run(plant, plant.ref_rise_ps + 100)
    plant._feedback_edge()
    run(plant, plant.time_ps + 2000)
    plant.set_reference(False)
    changes = []
    for _ in range(3):
        changes += pin_changes(plant, plant.time_ps + 5000, "pfd_reset_b")
        plant._feedback_edge()
    changes += pin_changes(plant, plant.time_ps + 5000, "pfd_reset_b")
    assert changes == []
    assert plant.dn_since is not None


def test_edge_after_the_flops_release_is_seen():
    plant, closing = fb_after_reference()
    rise = closing + RESET_DELAY_PS + RESET_WIDTH_PS
    plant.advance_to(rise - RELEASE_LEAD_PS - 10)
    plant._feedback_edge()
    assert plant.dn_since is None
    plant.advance_to(rise - RELEASE_LEAD_PS + 10)
    plant._feedback_edge()
    assert plant.dn_since == plant.time_ps and plant.pins["pfd_reset_b"] == 0


def test_divider_reset_leaves_a_lead_to_be_answered():
    plant = Plant(PlantParameters())
    plant.set_controls(div_rst=0)
    run(plant, plant.ref_rise_ps + 2000)
    plant._feedback_edge()
    run(plant, plant.time_ps + 2000)
    plant._feedback_edge()
    plant.set_controls(div_rst=1)
    assert plant.dn_since is not None
    answer = plant.ref_rise_ps
    changes = pin_changes(plant, answer + 3 * plant.period_ps, "pfd_reset_b")
    assert changes == [(answer + RESET_DELAY_PS, 0), (answer + RESET_DELAY_PS + RESET_WIDTH_PS, 1)]
    assert plant.up_since is None and plant.dn_since is None


def test_dropped_reference_edge_keeps_the_grid():
    plant = Plant(PlantParameters())
    period = plant.period_ps
    run(plant, plant.ref_rise_ps)
    plant.drop_reference_edge()
    changes = pin_changes(plant, plant.time_ps + 5 * period + 1, "clk_ref")
    rises = [time for time, level in changes if level == 1]
    falls = [time for time, level in changes if level == 0]
    assert [later - earlier for earlier, later in zip(rises, rises[1:])] == [period] * 3
    assert rises[0] == 2 * period + period
    assert len(falls) == 4 and falls[0] == period + period // 2


@pytest.mark.parametrize("edges", [0, -1, 1.5, True, "1"])
def test_dropping_a_garbled_count_fails(edges):
    with pytest.raises(ValueError):
        Plant(PlantParameters()).drop_reference_edge(edges)


def test_no_edge_to_drop_without_the_reference():
    plant = Plant(PlantParameters())
    plant.set_reference(False)
    with pytest.raises(ValueError):
        plant.drop_reference_edge()


def locked_plant():
    plant = started(flat(6.42e9))
    close_loop(plant)
    run(plant, plant.time_ps + 3 * US)
    return plant


@pytest.mark.parametrize("offset_ps", [300, -300])
def test_dropped_edge_in_lock(offset_ps):
    """fb lags (or leads) the reference by 300 ps when one reference edge is left out.

    The fb edge in the gap is answered by the next reference edge, whose reset follows it. The fb edge near
    that reference edge comes before the reset pulse, so a count of fb edges since the last pulse reaches two
    once and never three, and the PFD itself never sees that edge.
    """
    plant = locked_plant()
    period = plant.period_ps
    run(plant, plant.ref_rise_ps - 1000)
    plant.jitter(offset_ps)
    run(plant, plant.ref_rise_ps + 1000)
    gap = plant.ref_rise_ps
    plant.drop_reference_edge()

    events = []
    end = gap + 3 * period - 100
    while plant.time_ps < end:
        changed = plant.advance_to(min(plant.next_event_ps(), end))
        for pin in ("clk_ref", "fb", "pfd_reset_b", "late"):
            if pin in changed:
                events.append((plant.time_ps, pin, changed[pin]))

    answer = gap + period
    fb_edges = [time for time, pin, level in events if pin == "fb" and level == 1]
    resets = [time for time, pin, level in events if pin == "pfd_reset_b" and level == 0]
    references = [time for time, pin, level in events if pin == "clk_ref" and level == 1]
    assert references == [answer, answer + period]
    assert len(fb_edges) == 3
    assert fb_edges[0] == pytest.approx(gap + offset_ps, abs=20)
    assert fb_edges[1] == pytest.approx(answer + offset_ps, abs=150)
    assert resets[0] == answer + RESET_DELAY_PS
    assert not [reset for reset in resets if gap - period + 2000 < reset < answer]

    count, counts = 0, []
    for time, pin, level in events:
        if pin == "pfd_reset_b" and level == 0:
            count = 0
        elif pin == "fb" and level == 1:
            count += 1
            counts.append(count)
    assert counts == [1, 2, 1]
    assert any(pin == "late" and level == 1 for _, pin, level in events)


def test_jitter_moves_the_next_fb_edge():
    plant = started(flat(6.4e9))
    plant.set_controls(div_rst=0)
    edges = []
    while len(edges) < 3:
        changed = plant.advance_to(plant.next_event_ps())
        if changed.get("fb") == 1:
            edges.append(plant.time_ps)
            if len(edges) == 2:
                plant.jitter(200)
    assert edges[1] - edges[0] == pytest.approx(5000, abs=1)
    assert edges[2] - edges[1] == pytest.approx(5200, abs=2)

def test_comparator_hysteresis():
    params = PlantParameters()
    plant = Plant(params)
    for vtune, low in ((0.21, 1), (0.225, 0), (0.21, 0), (0.19, 1)):
        plant.vtune = vtune
        plant._outputs()
        assert plant.pins["vtune_low"] == low
    for vtune, high in ((0.99, 0), (1.01, 1), (0.99, 1), (0.97, 0)):
        plant.vtune = vtune
        plant._outputs()
        assert plant.pins["vtune_high"] == high


# PARAMETERS

def test_defaults_follow_the_plan():
    params = PlantParameters()
    assert params.band_hz["hardened"][0] == 6.85e9
    assert params.band_hz["hardened"][15] == pytest.approx(5.75e9)
    assert params.band_hz["fallback"][7] == pytest.approx(params.band_hz["hardened"][7] - 10e6)
    assert params.frequency("hardened", 0, 0.0) == pytest.approx(6.85e9 + 350e6 * 0.45)


def test_json_round_trip(tmp_path):
    path = tmp_path / "plant.json"
    params = replace(PlantParameters(), icp_a=380e-6)
    params.to_json(path)
    assert PlantParameters.from_json(path) == params


@pytest.mark.parametrize("change", ["missing", "unknown", "garbled", "short_table", "text", "list"])
def test_bad_json_fails(tmp_path, change):
    data = {item.name: getattr(PlantParameters(), item.name) for item in fields(PlantParameters)}
    path = tmp_path / "plant.json"
    if change == "missing":
        del data["c2_f"]
    elif change == "unknown":
        data["c3_f"] = 1e-12
    elif change == "short_table":
        data["band_hz"]["fallback"] = data["band_hz"]["fallback"][:15]
    elif change == "text":
        data["icp_a"] = "400u"
    text = json.dumps(data)
    if change == "garbled":
        text = text[: len(text) // 2]
    if change == "list":
        text = json.dumps(list(data))
    path.write_text(text)
    with pytest.raises(PlantError):
        PlantParameters.from_json(path)


def test_missing_json_fails(tmp_path):
    with pytest.raises(PlantError):
        PlantParameters.from_json(tmp_path / "none.json")
