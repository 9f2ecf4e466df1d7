#!/usr/bin/env python3
import argparse
import concurrent.futures
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import deck, ngspice, waveform  # noqa: E402
from dayguard.corner import Corner  # noqa: E402
from dayguard.raw import read_raw  # noqa: E402

TARGETS = {"6g2": 6.2e9, "6g4": 6.4e9}
BANDS = tuple(range(16))
WARM_BAND = 8
RANGE_MARGIN = 0.25             # the pump's matched range is 0.25 V to vdd - 0.25 V
STEPS = 200                     # trapezoidal frequency error about 0.01% (0.5 MHz); 100 steps gave 2 MHz, 50 gave 8 MHz
KICK = 15e-3                    # differential start current for 40 ps, near the settled swing

WARM_STOP = 30e-9
WARM_STEP = 10e-12
WARM_WINDOW = 10e-9
POINT_STOP = 2.0e-9
POINT_SETTLE = 1.3e-9

STEP_V = 0.01
STEP_AT = 2e-9
STEP_STOP = 24e-9
STEP_WINDOW = (20e-9, 24e-9)
STEP_STEPS = 25

STARTUP_FILTER = 0.3e-6
STARTUP_STOP = 0.34e-6
STARTUP_STEP = 10e-12
STARTUP_WINDOW = 10e-9

PUSH_V = 0.03
PUSH_TIMES = (4e-9, 8e-9, 12e-9, 16e-9)    # up, down, up again, stop
PUSH_EDGE = 100e-12
PUSH_SETTLE = 1.5e-9

RIPPLE_STOP = 2.5e-9
RIPPLE_WINDOW = 0.8e-9
MODE_TIMES = (1e-9, 3e-9, 5e-9)     # hard falls, hard rises, stop
MODE_STEP = 2e-12
CONDUCTING = 0.3                # a switch gate this far from its off rail counts as conducting
BIAS_FILTER = 0.2e-6
BIAS_STOP = 3e-6
BIAS_STEP = 0.2e-9
BIAS_OFFSET = 0.01
FREQUENCY_TOLERANCE = 1e6
LOOP_BANDWIDTH = 4e6
ADMITTANCE_SPAN = (4.5e9, 8.5e9)
ADMITTANCE_POINTS = 401             # 10 MHz apart
SWING_SETTLED = 0.03
SWING_STOP = 6e-9               # the least swings settle within 4 ns of the kick, then drift by about 0.1% a ns
SWING_FROM = 4e-9
SWING_DRIFT = 0.01
SWING_POINTS = 3                # least swings of each mode's sweep that are run again until settled
TAIL_GATE = "vbp"               # the source's gate, driven straight from the bias block

# BUFFER DRIVE AND REST
DRIVE_FREQUENCIES = {"5g5": 5.5e9, "6g4": 6.4e9}
DRIVE_AMPLITUDES = (0.06, 0.08, 0.10, 0.12, 0.16, 0.30, 0.60, 1.20)
DRIVE_OHMS = 130                # each side, the tank's parallel loss (Q = 11, 0.6 nH, 6.3 GHz)
DRIVE_COMMON_MODE = 0.45
DRIVE_STOP = 30e-9
DRIVE_FROM = 18e-9              # the output inverter's bias settles within about 6 ns
DRIVE_STEPS = 25                # edges only, 6 ps apart at 6.4 GHz
REST_STOP = 30e-9
REST_FROM = 10e-9

# Nodes preset from the warm run. Bias nodes that are set by DC alone (gbias, vbp, the well network) start from the
# operating point, and bank nodes follow the band code, so neither is listed.
WARM_NODES = ("xvco.xtune.lp", "xvco.xtune.ln", "xbuf.gate_p", "xbuf.gate_n", "xbuf.first_p", "xbuf.first_n",
              "xbuf.second_p", "xbuf.second_n", "xbuf.sense_p", "xbuf.sense_n", "xbuf.sense2_p", "xbuf.sense2_n",
              "xbuf.ngate2_p", "xbuf.ngate2_n", "xbuf.pgate2_p", "xbuf.pgate2_n", "xbuf.out_gate_p",
              "xbuf.out_gate_n", "clk_out", "clk_out_b", "xpre.ckp", "xpre.ckn", "xpre.nb", "pre_p", "pre_n",
              "xpre.q1p", "xpre.q1n", "xpre.q2p", "xpre.q2n", "xpre.m2p", "xpre.m2n")
GATE_BIAS = {"xvco.xtune.gp": "xvco.xtune.gbias", "xvco.xtune.gn": "xvco.xtune.gbias"}
SWITCH_GATES = ("xvco.xtune.hard_ng", "xvco.xtune.hard_pg", "xvco.xtune.fall_ng", "xvco.xtune.fall_pg")


class BenchError(RuntimeError):
    """A bench result that can't be formed from the runs."""


# DECKS

def band_estimate(corner_frequency, band):
    """Rough band frequency from the warm band, to set 200 steps a cycle with some margin."""
    return 1.05 * corner_frequency * (6.9e9 - 0.073e9 * band) / (6.9e9 - 0.073e9 * WARM_BAND)


def point_deck(name, corner, mode, ics, points, warm_frequency, stop=POINT_STOP):
    """One deck that runs every (band, vtune) point in turn, altering the band and vtune sources between runs."""
    vdd = corner.vdd
    text = deck.oscillator(name, corner, mode, WARM_BAND, [(0, vdd / 2)], 0, 0, ics=ics, kick=KICK,
                           analysis=["ANALYSIS"])
    text = text.replace(f"vtune tune_drive 0 {deck.pwl([(0, vdd / 2)])}", f"vtune tune_drive 0 dc {vdd / 2:.4f}")
    analysis = []
    for index, (band, vtune) in enumerate(points):
        for bit in range(4):
            analysis.append(f"alter @vband{bit}[dc] = {((band >> bit) & 1) * vdd:.4f}")
        step = 1 / (STEPS * band_estimate(warm_frequency, band))
        analysis += [f"alter @vtune[dc] = {vtune:.5f}", f"tran 1p {stop:.4e} 0 {step:.4e}",
                     f"write {name}_{index}.raw v(outp) v(outn)", "destroy all"]
    analysis += ["op", f"write {name}.raw v(vtune)"]
    return text.replace("ANALYSIS", "\n".join(analysis))


def warm_ics(vectors):
    """Means of the AC-coupled nodes over the end of a warm run. The varactor gates are moved by the difference
    between their bias node at the operating point and under oscillation, because the bias node is not preset."""
    t = vectors["time"]
    inside = t >= t[-1] - WARM_WINDOW
    nodes = WARM_NODES + tuple(GATE_BIAS) + tuple(set(GATE_BIAS.values())) + ("outp", "outn")
    mean = {node: float(np.mean(vectors[f"v({node})"][inside])) for node in nodes}
    ics = [(node, mean[node]) for node in WARM_NODES]
    ics += [(gate, mean[gate] + float(vectors[f"v({bias})"][0]) - mean[bias]) for gate, bias in GATE_BIAS.items()]
    tank = (mean["outp"] + mean["outn"]) / 2
    return tuple(ics) + (("outp", tank), ("outn", tank))


def frequency_after(vectors, start, stop=None):
    t = vectors["time"]
    edges = waveform.crossings(t, vectors["v(outp)"] - vectors["v(outn)"], 0.0)
    edges = edges[(edges >= start) & (edges <= (t[-1] if stop is None else stop))]
    if edges.size < 4:
        raise waveform.WaveformError(f"{edges.size} oscillator edges between {start:.3g} s and the end")
    return (edges.size - 1) / (edges[-1] - edges[0])


# BAND SWEEP

def sweep_mode(corner, folder, mode, bands):
    """Warm run, then every band at the ends and middle of the matched range."""
    vdd = corner.vdd
    warm_name = f"warm_{mode}"
    vectors = ngspice.run(folder, warm_name, deck.oscillator(warm_name, corner, mode, WARM_BAND, [(0, vdd / 2)],
                                                             WARM_STOP, WARM_STEP, saved=""))
    ics = warm_ics(vectors)
    warm_frequency = frequency_after(vectors, WARM_STOP - WARM_WINDOW)
    vtunes = (RANGE_MARGIN, vdd / 2, vdd - RANGE_MARGIN)
    points = [(band, vtune) for band in bands for vtune in vtunes]
    name = f"points_{mode}"
    ngspice.run(folder, name, point_deck(name, corner, mode, ics, points, warm_frequency))
    table = np.zeros((len(bands), len(vtunes)))
    swings = np.zeros_like(table)
    for index, (band, vtune) in enumerate(points):
        raw = folder / f"{name}_{index}.raw"
        if not raw.exists():
            raise ngspice.SimulationError(f"{raw}: missing")
        vectors = read_raw(raw)
        cell = bands.index(band), vtunes.index(vtune)
        table[cell] = frequency_after(vectors, POINT_SETTLE)
        swings[cell] = peak_swing(vectors, POINT_SETTLE)
    return dict(ics=ics, vtunes=np.array(vtunes), table=table, swings=swings, bands=bands,
                warm_frequency=warm_frequency)


def peak_swing(vectors, start, settled=SWING_SETTLED):
    """Peak differential swing, half the peak-to-peak of outp - outn, averaged over the whole cycles after start. A
    swing that still moves by more than the share settled between the first and last of them is not read."""
    t = vectors["time"]
    difference = vectors["v(outp)"] - vectors["v(outn)"]
    edges = waveform.crossings(t, difference, 0.0)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise waveform.WaveformError(f"{edges.size} oscillator edges after {start:.3g} s, 4 wanted for the swing")
    peaks = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (t >= first) & (t <= last)
        if np.count_nonzero(inside) < 8:
            raise waveform.WaveformError(f"fewer than 8 samples in the cycle at {first:.4g} s")
        peaks.append(float(np.ptp(difference[inside])) / 2)
    if abs(peaks[-1] - peaks[0]) > settled * peaks[-1]:
        raise waveform.WaveformError(f"swing moves from {peaks[0]:.3f} to {peaks[-1]:.3f} V after {start:.3g} s")
    return float(np.mean(peaks))


def least_points(sweep, count=SWING_POINTS):
    """The (band, vtune) points of the sweep's least swings, least first."""
    order = np.argsort(sweep["swings"], axis=None)[:count]
    rows, columns = np.unravel_index(order, sweep["swings"].shape)
    return [(sweep["bands"][row], float(sweep["vtunes"][column])) for row, column in zip(rows, columns)]


def settled_swing(corner, folder, mode, sweep):
    """Least swing of the sweep's least points, each run again for SWING_STOP and read after SWING_FROM."""
    points = least_points(sweep)
    name = f"settled_{mode}"
    ngspice.run(folder, name, point_deck(name, corner, mode, sweep["ics"], points, sweep["warm_frequency"],
                                         SWING_STOP))
    found = []
    for index, (band, vtune) in enumerate(points):
        raw = folder / f"{name}_{index}.raw"
        if not raw.exists():
            raise ngspice.SimulationError(f"{raw}: missing")
        found.append((peak_swing(read_raw(raw), SWING_FROM, SWING_DRIFT), band, vtune))
    return min(found)


def band_edges(table):
    return table.min(axis=1), table.max(axis=1)


def inside_margin(table, target):
    """Largest distance from the target to the nearer edge of a band that holds it, negative when none does."""
    low, high = band_edges(table)
    return float(np.max(np.minimum(target - low, high - target)))


def overlap_share(table):
    """Least overlap of adjacent bands as a share of the band step (band centres ordered by frequency)."""
    low, high = band_edges(table)
    order = np.argsort((low + high) / 2)
    low, high = low[order], high[order]
    centre = (low + high) / 2
    step = np.diff(centre)
    if np.any(step <= 0):
        raise BenchError("two bands share one centre frequency")
    return float(np.min((high[:-1] - low[1:]) / step))


def span_in_steps(table):
    low, high = band_edges(table)
    centre = np.sort((low + high) / 2)
    return float(np.min(high - low) / np.mean(np.diff(centre)))


def holding_band(table, vtunes, target):
    """The row of the band that holds the target farthest from its edges, and the vtune at which it reaches it."""
    low, high = band_edges(table)
    margin = np.minimum(target - low, high - target)
    row = int(np.argmax(margin))
    if margin[row] < 0:
        raise BenchError(f"no band holds {target / 1e9:.2f} GHz")
    curve = table[row]
    order = np.argsort(curve)
    vtune = float(np.interp(target, curve[order], vtunes[order]))
    return row, vtune


def gains(table, vtunes):
    """K_vco of each band over the lower and upper halves of the range."""
    return np.diff(table, axis=1) / np.diff(vtunes)


def kvco_at(table, vtunes, row, vtune):
    slopes = gains(table, vtunes)[row]
    return float(slopes[0] if vtune <= vtunes[1] else slopes[1])


# SHORT RUNS

def step_gain(corner, folder, ics):
    vdd = corner.vdd
    middle = vdd / 2
    runs = {"none": [(0, middle)], "static": [(0, middle + STEP_V)],
            "fast": [(0, middle), (STEP_AT, middle), (STEP_AT + 10e-12, middle + STEP_V)]}
    result = {}
    for tag, points in runs.items():
        name = f"step_{tag}"
        vectors = ngspice.run(folder, name, deck.oscillator(name, corner, "hardened", WARM_BAND, points, STEP_STOP,
                                                            1 / 6.4e9 / STEP_STEPS, ics=ics, kick=KICK))
        result[tag] = frequency_after(vectors, *STEP_WINDOW)
    static = result["static"] - result["none"]
    return 100 * (result["fast"] - result["none"]) / static, static / STEP_V


def startup_drift(corner, folder):
    vdd = corner.vdd
    name = "startup"
    text = deck.oscillator(name, corner, "hardened", WARM_BAND, [(0, vdd / 2)], STARTUP_STOP, STARTUP_STEP,
                           ics=(("xvco.xtune.well", 0.0),), filt_at=STARTUP_FILTER)
    vectors = ngspice.run(folder, name, text)
    starts = np.arange(STARTUP_FILTER, STARTUP_STOP - STARTUP_WINDOW / 2, STARTUP_WINDOW)
    found = [frequency_after(vectors, start, start + STARTUP_WINDOW) for start in starts]
    return float(max(found) - min(found))


def pushing(corner, folder, ics, band, vtune):
    """Oscillator frequency and buffer delay with vdda stepped up by 30 mV, down by 60 mV and up by 60 mV again.

    Both signs of a 60 mV step within 100 ps are met around the nominal supply, and a slow drift cancels in the
    pushing figures. The first step waits 4 ns, because the buffer's AC-coupled nodes start from the operating point.
    """
    vdd = corner.vdd
    up, down, again, stop = PUSH_TIMES
    high, low = vdd + PUSH_V, vdd - PUSH_V
    supply = [(0, vdd), (up, vdd), (up + PUSH_EDGE, high), (down, high), (down + PUSH_EDGE, low), (again, low),
              (again + PUSH_EDGE, high)]
    name = "pushing"
    text = deck.oscillator(name, corner, "hardened", band, [(0, vtune)], stop, 1 / 6.4e9 / STEPS,
                           saved="v(outp) v(outn) v(clk_out) v(vdda)", ics=ics, kick=KICK, supply_points=supply)
    return push_figures(ngspice.run(folder, name, text))


def cycle_delays(tank, output):
    """Delay from each rising tank crossing to the rising output crossing of its own cycle, NaN where there is none.

    A cycle's window is one tank period wide and centred on the median delay modulo the period, so a delay longer than
    a period is read modulo the period and a slow drift of delay is not read as a missed edge. Without any output edge
    every cycle is NaN.
    """
    tank, output = np.asarray(tank, float), np.asarray(output, float)
    if tank.size < 4 or not np.all(np.isfinite(tank)) or np.any(np.diff(tank) <= 0):
        raise waveform.WaveformError(f"{tank.size} tank edges, at least 4 rising in order wanted")
    if not np.all(np.isfinite(output)) or np.any(np.diff(output) <= 0):
        raise waveform.WaveformError("output edges are not finite and in order")
    delays = np.full(tank.size, np.nan)
    if output.size == 0:
        return delays
    period = float(np.median(np.diff(tank)))
    following = np.searchsorted(output, tank)
    inside = following < output.size
    if not inside.any():
        return delays
    typical = float(np.median((output[following[inside]] - tank[inside]) % period))
    for index, edge in enumerate(tank):
        found = output[(output >= edge + typical - period / 2) & (output < edge + typical + period / 2)]
        if found.size == 1:
            delays[index] = found[0] - edge
    return delays


def push_figures(vectors):
    """Frequency and buffer delay change per volt of vdda from the three plateaus of the pushing run, and the number
    of tank cycles without an output edge from the first step to the end of the run.

    A cycle with no output edge or with more than one counts as missed. The delay is averaged over the settled part
    of each plateau and leaves out missed cycles.
    """
    up, down, again, stop = PUSH_TIMES
    t = vectors["time"]
    tank = waveform.crossings(t, vectors["v(outp)"] - vectors["v(outn)"], 0.0)
    output = waveform.crossings(t, vectors["v(clk_out)"] - vectors["v(vdda)"] / 2, 0.0)
    delays = cycle_delays(tank, output)
    period = float(np.median(np.diff(tank)))
    counted = (tank >= up) & (tank + period < t[-1])
    missed = int(np.count_nonzero(counted & np.isnan(delays)))
    frequencies, means = [], []
    for start, end in ((up + PUSH_SETTLE, down), (down + PUSH_SETTLE, again), (again + PUSH_SETTLE, stop)):
        inside = (tank >= start) & (tank <= end - 0.3e-9)
        edges = tank[inside]
        if edges.size < 4:
            raise waveform.WaveformError(f"{edges.size} oscillator edges between {start:.3g} and {end:.3g} s")
        kept = delays[inside][np.isfinite(delays[inside])]
        if kept.size < 3:
            raise waveform.WaveformError(f"the output gave fewer than 3 edges between {start:.3g} and {end:.3g} s")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
        means.append(float(np.mean(kept)))
    frequency = (frequencies[0] + frequencies[2]) / 2 - frequencies[1]
    change = (means[0] + means[2]) / 2 - means[1]
    return frequency / (2 * PUSH_V), change / (2 * PUSH_V * 1e3), missed


def drive_deck(name, corner, runs):
    """The output buffer with its loads alone, from a sine source of the tank's impedance, one transient for each
    (frequency, peak differential amplitude) in turn."""
    vdd = corner.vdd
    analysis = []
    for index, (frequency, amplitude) in enumerate(runs):
        for side, phase in (("p", 0), ("n", 180)):
            analysis.append(f"alter @vsrc{side}[sin] = [ {DRIVE_COMMON_MODE} {amplitude / 2:.5f} {frequency:.6e} 0 0 "
                            f"{phase} ]")
        analysis += [f"tran 1p {DRIVE_STOP:.4e} 0 {1 / frequency / DRIVE_STEPS:.4e}",
                     f"write {name}_{index}.raw v(outp) v(outn) v(clk_out)", "destroy all"]
    analysis += ["op", f"write {name}.raw v(outp)"]
    return "\n".join([
        f"buffer drive {name}", *deck.includes(corner, ()), "", *deck.supplies(vdd, ()),
        *deck.controls(dict(vco_en=1), vdd),
        "* TANK'S SOURCE",
        f"vsrcp srcp 0 sin({DRIVE_COMMON_MODE} 0 {runs[0][0]:.6e} 0 0 0)",
        f"vsrcn srcn 0 sin({DRIVE_COMMON_MODE} 0 {runs[0][0]:.6e} 0 0 180)",
        f"rsrcp srcp outp {DRIVE_OHMS}",
        f"rsrcn srcn outn {DRIVE_OHMS}",
        "",
        "* BUFFER AND LOADS",
        "xbuf vdda 0 outp outn vco_en clk_out clk_out_b out_buffer",
        "cload clk_out 0 50f",
        "cload_b clk_out_b 0 50f",
        ".options method=trap", ".control", "set filetype=binary", *analysis, ".endc", ".end", ""])


def drive_result(vectors, vdd):
    """Peak differential amplitude at the buffer's input, the tank cycles after DRIVE_FROM without exactly one
    rising clk_out edge, and clk_out's peak-to-peak swing."""
    t = vectors["time"]
    waveform.require_span(t, DRIVE_FROM, DRIVE_STOP - 1e-12, "buffer drive run")
    difference = vectors["v(outp)"] - vectors["v(outn)"]
    inside = t >= DRIVE_FROM
    tank = waveform.crossings(t, difference, 0.0)
    tank = tank[tank >= DRIVE_FROM]
    output = waveform.crossings(t, vectors["v(clk_out)"], vdd / 2)
    output = output[output >= DRIVE_FROM]
    # the last tank cycle may end after the run
    delays = cycle_delays(tank[:-1], output)
    return (float(np.ptp(difference[inside]) / 2), int(np.count_nonzero(np.isnan(delays))),
            float(np.ptp(vectors["v(clk_out)"][inside])))


def least_drive(results):
    """The result of the least amplitude from which every larger one gives exactly one clk_out edge a tank cycle."""
    results = sorted(results)
    if not results or results[-1][1]:
        raise BenchError("the buffer misses cycles at the largest amplitude")
    least = results[-1]
    for result in reversed(results):
        if result[1]:
            break
        least = result
    return least


def buffer_drive(corner, folder, tag):
    """The result of least_drive() at one of DRIVE_FREQUENCIES, from one deck."""
    runs = [(DRIVE_FREQUENCIES[tag], amplitude) for amplitude in DRIVE_AMPLITUDES]
    name = f"drive_{tag}"
    ngspice.run(folder, name, drive_deck(name, corner, runs))
    results = []
    for index in range(len(runs)):
        raw = folder / f"{name}_{index}.raw"
        if not raw.exists():
            raise ngspice.SimulationError(f"{raw}: missing")
        results.append(drive_result(read_raw(raw), corner.vdd))
    return least_drive(results)


def buffer_rest(corner, folder):
    """Crossings of mid-supply by clk_out and clk_out_b, and their mean levels, after REST_FROM with vco_en low."""
    vdd = corner.vdd
    name = "rest"
    text = deck.oscillator(name, corner, "hardened", WARM_BAND, [(0, vdd / 2)], REST_STOP, 1 / 6.4e9 / DRIVE_STEPS,
                           saved="v(clk_out) v(clk_out_b)", enable=0)
    return rest_figures(ngspice.run(folder, name, text), vdd)


def rest_figures(vectors, vdd):
    t = vectors["time"]
    waveform.require_span(t, REST_FROM, REST_STOP - 1e-12, "rest run")
    inside = t >= REST_FROM
    edges = 0
    levels = []
    for node in ("v(clk_out)", "v(clk_out_b)"):
        level = vectors[node][inside]
        above = level > vdd / 2
        edges += int(np.count_nonzero(above[1:] != above[:-1]))
        levels.append(float(np.mean(level)))
    return edges, *levels


def vtune_ripple(corner, folder, ics):
    """Ripple on vtune with the loop filter on it and the pump as a high-impedance source."""
    vdd = corner.vdd
    name = "ripple"
    text = deck.oscillator(name, corner, "hardened", WARM_BAND, [(0, vdd / 2)], RIPPLE_STOP, 1 / 6.4e9 / STEPS,
                           saved="v(outp) v(outn) v(vtune) v(xvco.xtune.vvar)", ics=ics, kick=KICK)
    text = text.replace("rtune tune_drive vtune 10", "rtune tune_drive vtune 100k\nxlf vtune 0 vdda 0 loop_filter")
    text = text.replace(".options", f".ic v(vtune)={vdd / 2:.4f} v(xlf.zero)={vdd / 2:.4f}\n.options", 1)
    vectors = ngspice.run(folder, name, text)
    t = vectors["time"]
    inside = t >= RIPPLE_STOP - RIPPLE_WINDOW
    frequency_after(vectors, RIPPLE_STOP - RIPPLE_WINDOW)
    ripple = {node: float(np.ptp(vectors[f"v({node})"][inside])) for node in ("vtune", "xvco.xtune.vvar")}
    return ripple["vtune"], ripple["xvco.xtune.vvar"]


def mode_overlap(corner, folder):
    """Time during which both well paths conduct while hard falls and rises, from their gate voltages."""
    vdd = corner.vdd
    fall, rise, stop = MODE_TIMES
    hard = [(0, vdd), (fall, vdd), (fall + 50e-12, 0), (rise, 0), (rise + 50e-12, vdd)]
    name = "mode_change"
    text = deck.oscillator(name, corner, "hardened", WARM_BAND, [(0, vdd / 2)], stop, MODE_STEP,
                           saved=" ".join(f"v({node})" for node in SWITCH_GATES), hard_points=hard)
    text = "\n".join(line for line in text.split("\n") if not line.startswith("ikick"))
    vectors = ngspice.run(folder, name, text)
    return overlap_time(vectors["time"], *(vectors[f"v({node})"] for node in SWITCH_GATES), vdd)


def overlap_time(t, hard_n, hard_p, fall_n, fall_p, vdd):
    grid = np.linspace(t[0], t[-1], 200001)
    hard_on = (np.interp(grid, t, hard_n) > CONDUCTING) | (np.interp(grid, t, hard_p) < vdd - CONDUCTING)
    fall_on = (np.interp(grid, t, fall_n) > CONDUCTING) | (np.interp(grid, t, fall_p) < vdd - CONDUCTING)
    if not (hard_on.any() and fall_on.any()):
        raise waveform.WaveformError("a well path never conducts in the mode-change run")
    return float(np.count_nonzero(hard_on & fall_on) * (grid[1] - grid[0]))


def well_leakage(corner, folder, mode):
    """Largest DC current drawn from vtune over the matched range, oscillator still."""
    vdd = corner.vdd
    name = f"leak_{mode}"
    text = deck.oscillator(name, corner, mode, WARM_BAND, [(0, vdd / 2)], 0, 0, analysis=[
        f"dc vtune {RANGE_MARGIN:.3f} {vdd - RANGE_MARGIN:.3f} 0.01", f"write {name}.raw i(vtune) v(vtune)"])
    text = text.replace(f"vtune tune_drive 0 {deck.pwl([(0, vdd / 2)])}", f"vtune tune_drive 0 dc {vdd / 2:.4f}")
    vectors = ngspice.run(folder, name, text)
    current = vectors.get("i(vtune)", vectors.get("vtune#branch"))
    if current is None or current.size < 10:
        raise waveform.WaveformError(f"{name}: no current sweep")
    return float(np.max(np.abs(current)))


def tuning_pole(corner, folder, mode):
    """Phase lag at the loop bandwidth and the -3 dB frequency from vtune to the varactor node, worst of the range."""
    vdd = corner.vdd
    name = f"pole_{mode}"
    vtunes = (RANGE_MARGIN, vdd / 2, vdd - RANGE_MARGIN)
    analysis = []
    for index, vtune in enumerate(vtunes):
        analysis += [f"alter @vtune[dc] = {vtune:.4f}", "ac dec 40 1meg 20g",
                     f"meas ac lag_{index} find vp(xvco.xtune.vvar) at={LOOP_BANDWIDTH:.4g}",
                     f"meas ac pole_{index} when vdb(xvco.xtune.vvar)=-3.0103 fall=1",
                     f"echo measured lag_{index} = $&lag_{index} pole_{index} = $&pole_{index}"]
    analysis += ["op", f"write {name}.raw v(vtune)"]
    text = deck.oscillator(name, corner, mode, WARM_BAND, [(0, vdd / 2)], 0, 0, analysis=analysis)
    text = text.replace(f"vtune tune_drive 0 {deck.pwl([(0, vdd / 2)])}", f"vtune tune_drive 0 dc {vdd / 2:.4f} ac 1")
    ngspice.run(folder, name, text)
    log = (folder / f"{name}.log").read_text(errors="replace")
    lags, poles = [], []
    for index in range(len(vtunes)):
        found = re.search(rf"^measured lag_{index} = (\S+) pole_{index} = (\S+)\s*$", log, re.M)
        if not found:
            raise waveform.WaveformError(f"{name}: no phase or pole measured at point {index}")
        lags.append(-np.degrees(float(found[1])))
        poles.append(float(found[2]))
    return max(lags), min(poles)


def bias_settling(corner, folder, ics, vbp_op):
    """Settling of vbp after filt rises, to within what moves the frequency by 1 MHz."""
    vdd = corner.vdd
    found = []
    for sign in (1, -1):
        name = f"vbp_{'up' if sign > 0 else 'down'}"
        offset = (("xvco.vbp", vbp_op + sign * BIAS_OFFSET),)
        vectors = ngspice.run(folder, name, deck.oscillator(name, corner, "hardened", WARM_BAND, [(0, vdd / 2)],
                                                            POINT_STOP, 1 / 6.4e9 / STEPS, ics=ics + offset,
                                                            kick=KICK))
        found.append(frequency_after(vectors, POINT_SETTLE))
    sensitivity = abs(found[0] - found[1]) / (2 * BIAS_OFFSET)

    # The bias block runs with its core and a damped coil alone. A still tank with all its loads is unstable, and
    # once it rings a microsecond run needs picosecond steps.
    name = "vbp_filter"
    lines = [f"bias filter {name}", *deck.includes(corner, ()), "", *deck.supplies(vdd, ("iref_vco",)),
             *deck.controls(dict(vco_en=1), vdd, {"filt": (BIAS_FILTER, 0, 1)}),
             "xbias vdda 0 iref_vco filt vbp vco_bias",
             "xcore vdda 0 vbp ct outp outn vco_en vco_core",
             "xcoil outp outn ct coil",
             "rdamp outp outn 20",
             *deck.transient(name, BIAS_STOP, BIAS_STEP, "v(vbp)")]
    vectors = ngspice.run(folder, name, "\n".join(lines))
    t, vbp = vectors["time"], vectors["v(vbp)"]
    after = t >= BIAS_FILTER + 50e-12
    final = vbp[-1]
    tolerance = FREQUENCY_TOLERANCE / sensitivity
    outside = np.nonzero(after & (np.abs(vbp - final) > tolerance))[0]
    settle = 0.0 if outside.size == 0 else float(t[outside[-1]] - BIAS_FILTER)
    if t[-1] - BIAS_FILTER - settle < 1e-6:
        raise waveform.WaveformError("vbp has not stayed settled for 1 us before the end of the run")
    deviation = np.abs(vbp - final)
    peak = int(np.argmax(np.where(after, deviation, 0)))
    decayed = np.nonzero((t > t[peak]) & (deviation < deviation[peak] / np.e))[0]
    if decayed.size == 0:
        raise waveform.WaveformError("the vbp step after filt rises never decays to 1/e")
    return settle, sensitivity, float(deviation[peak]), float(t[decayed[0]] - t[peak])


def bypass_resistance(corner, folder):
    """Resistance seen at vbp and at the current source's gate in fallback mode, from a 10 uA test current into
    each in turn, the bias block loaded by the core."""
    vdd = corner.vdd
    name = "bypass"
    lines = [f"bias bypass {name}", *deck.includes(corner, ()), "", *deck.supplies(vdd, ("iref_vco",)),
             *deck.controls(dict(filt=0, vco_en=1), vdd),
             "xbias vdda 0 iref_vco filt vbp vco_bias",
             "xcore vdda 0 vbp ct outp outn vco_en vco_core",
             "xcoil outp outn ct coil",
             "itest 0 vbp dc 0",
             f"itest_gate 0 {TAIL_GATE} dc 0",
             ".options method=trap", ".control", "set filetype=binary",
             "dc itest 0 10u 10u", f"write {name}.raw v(vbp)",
             "dc itest_gate 0 10u 10u", f"write {name}_gate.raw v({TAIL_GATE})", ".endc", ".end", ""]
    vectors = ngspice.run(folder, name, "\n".join(lines))
    gate = folder / f"{name}_gate.raw"
    if not gate.exists():
        raise ngspice.SimulationError(f"{gate}: missing")
    return (test_resistance(vectors, "v(vbp)"), test_resistance(read_raw(gate), f"v({TAIL_GATE})"))


def test_resistance(vectors, node):
    """Resistance from a two-point DC sweep of a 10 uA test current."""
    voltage = vectors.get(node)
    if voltage is None or voltage.size != 2:
        raise waveform.WaveformError(f"{node}: {0 if voltage is None else voltage.size} points, 2 expected")
    resistance = float((voltage[1] - voltage[0]) / 10e-6)
    if not np.isfinite(resistance) or resistance <= 0:
        raise waveform.WaveformError(f"{node}: {resistance:.4g} ohm")
    return resistance


# START-UP MARGIN

def admittance_deck(name, corner, mode, points):
    """The oscillator at its balanced operating point beside a copy of its tank and loads without the core, whose
    centre tap follows the oscillator's. A differential AC current of 1 A drives each, at every (band, vtune) point."""
    vdd = corner.vdd
    hard, filt = deck.MODES[mode]
    levels = dict(deck.band_levels(WARM_BAND), hard=hard, filt=filt, vco_en=1, mc=0)
    tanks = []
    for suffix in ("", "_loss"):
        tanks += [f"xtune{suffix} vdda 0 outp{suffix} outn{suffix} vtune band0 band1 band2 band3 hard filt vco_tune",
                  f"xcoil{suffix} outp{suffix} outn{suffix} ct{suffix} coil",
                  f"xpre{suffix} vdda 0 outp{suffix} outn{suffix} mc pre_p{suffix} pre_n{suffix} prescaler",
                  f"xbuf{suffix} vdda 0 outp{suffix} outn{suffix} vco_en clk_out{suffix} clk_out_b{suffix} out_buffer",
                  f"cpre_p{suffix} pre_p{suffix} 0 {deck.PRESCALER_LOAD}",
                  f"cpre_n{suffix} pre_n{suffix} 0 {deck.PRESCALER_LOAD}",
                  f"cload{suffix} clk_out{suffix} 0 50f",
                  f"cload_b{suffix} clk_out_b{suffix} 0 50f",
                  f"itest{suffix} outn{suffix} outp{suffix} dc 0 ac 1"]
    analysis = []
    for index, (band, vtune) in enumerate(points):
        for bit in range(4):
            analysis.append(f"alter @vband{bit}[dc] = {((band >> bit) & 1) * vdd:.4f}")
        analysis += [f"alter @vtune[dc] = {vtune:.5f}",
                     f"ac lin {ADMITTANCE_POINTS} {ADMITTANCE_SPAN[0]:.4e} {ADMITTANCE_SPAN[1]:.4e}",
                     f"wrdata {name}_{index}.txt real(v(outp)-v(outn)) imag(v(outp)-v(outn)) "
                     f"real(v(outp_loss)-v(outn_loss)) imag(v(outp_loss)-v(outn_loss))",
                     "destroy all"]
    analysis += ["op", f"write {name}.raw v(vtune)"]
    return "\n".join([
        f"oscillator admittance {name}", *deck.includes(corner, ("vco.inc",)), "",
        *deck.supplies(vdd, ("iref_vco",)), *deck.controls(levels, vdd),
        "* TUNING VOLTAGE",
        f"vtune vtune 0 dc {vdd / 2:.4f}",
        "",
        "* OSCILLATOR",
        "xbias vdda 0 iref_vco filt vbp vco_bias",
        "xcore vdda 0 vbp ct outp outn vco_en vco_core",
        "",
        "* TANKS AND LOADS",
        # The loss copy has no core, so its centre tap is held at the oscillator's to keep the same bias on the
        # bank and the varactors.
        "ect ct_loss 0 ct 0 1",
        *tanks,
        ".options method=trap", ".control", "set filetype=binary", *analysis, ".endc", ".end", ""])


def read_admittance(path):
    """Frequency and the differential admittances of the oscillator and of its tank without the core."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise waveform.WaveformError(f"{path}: {error}") from error
    if table.shape[1] != 8 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise waveform.WaveformError(f"{path}: {table.shape} table, 8 finite columns of 10 rows or more wanted")
    if np.any(table[:, 2::2] != table[:, :1]) or np.any(np.diff(table[:, 0]) <= 0):
        raise waveform.WaveformError(f"{path}: frequency columns differ or do not rise")
    frequency = table[:, 0]
    whole = 1 / (table[:, 1] + 1j * table[:, 3])
    loss = 1 / (table[:, 5] + 1j * table[:, 7])
    return frequency, whole, loss


def startup_figures(frequency, whole, loss):
    """Resonance of the whole oscillator (its susceptance rising through zero) and, there, the core's negative
    conductance over the tank's loss. Where several resonances are found, the one with the largest impedance counts."""
    rising = np.nonzero((whole.imag[:-1] < 0) & (whole.imag[1:] >= 0))[0]
    if rising.size == 0:
        raise waveform.WaveformError("no resonance in the admittance sweep")
    index = rising[np.argmax(np.abs(1 / whole[rising]))]
    share = -whole.imag[index] / (whole.imag[index + 1] - whole.imag[index])
    resonance = frequency[index] + share * (frequency[index + 1] - frequency[index])
    lossy = np.interp(resonance, frequency, loss.real)
    core = np.interp(resonance, frequency, whole.real) - lossy
    if lossy <= 0:
        raise waveform.WaveformError(f"tank without the core shows {lossy:.3g} S at {resonance / 1e9:.3f} GHz")
    return float(resonance), float(-core / lossy)


def startup_margin(corner, folder, mode, bands):
    """Least start-up ratio over the bands and the ends and middle of the matched range, with its band and vtune."""
    vdd = corner.vdd
    vtunes = (RANGE_MARGIN, vdd / 2, vdd - RANGE_MARGIN)
    points = [(band, vtune) for band in bands for vtune in vtunes]
    name = f"admittance_{mode}"
    ngspice.run(folder, name, admittance_deck(name, corner, mode, points))
    found = []
    for index, (band, vtune) in enumerate(points):
        resonance, ratio = startup_figures(*read_admittance(folder / f"{name}_{index}.txt"))
        found.append((ratio, band, vtune, resonance))
    return least_ratio(found)


def least_ratio(found):
    if not found:
        raise BenchError("no start-up ratio measured")
    return min(found, key=lambda entry: entry[0])


# REPORT

def write_table(path, corner, sweeps):
    lines = ["# generated by benches/vco.py: frequency in MHz of every band at three vtune points, schematic",
             "corner,mode,band,vtune_v,frequency_mhz"]
    for mode, sweep in sweeps.items():
        for row, band in enumerate(sweep["bands"]):
            for column, vtune in enumerate(sweep["vtunes"]):
                lines.append(f"{corner.name},{mode},{band},{vtune:.3f},{sweep['table'][row, column] / 1e6:.1f}")
    path.write_text("\n".join(lines) + "\n")


def band_list(text):
    bands = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        bands += range(int(first), int(last or first) + 1)
    if not bands or any(band not in BANDS for band in bands) or len(set(bands)) != len(bands):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of distinct band codes 0 to 15")
    return tuple(bands)


def main():
    parser = argparse.ArgumentParser(description="Band sweep and short runs of the oscillator")
    parser.add_argument("--bands", type=band_list, default=BANDS, help="band codes to sweep, such as 6-12")
    arguments = parser.parse_args()
    started = time.time()
    corner = Corner.from_environment()
    folder = ngspice.prepare(corner.folder)
    vdd = corner.vdd
    figures, failures = {}, []

    # the band sweep and the start-up ratio see the drawn bank's resistance
    allowed = deck.with_allowance(corner, folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        jobs = {mode: pool.submit(sweep_mode, allowed, ngspice.prepare(folder / mode), mode, arguments.bands)
                for mode in deck.MODES}
        side = {"startup": pool.submit(startup_drift, corner, ngspice.prepare(folder / "startup")),
                "mode": pool.submit(mode_overlap, corner, ngspice.prepare(folder / "mode")),
                "bypass": pool.submit(bypass_resistance, corner, ngspice.prepare(folder / "bypass")),
                **{f"leak_{mode}": pool.submit(well_leakage, corner, ngspice.prepare(folder / "leak"), mode)
                   for mode in deck.MODES},
                **{f"pole_{mode}": pool.submit(tuning_pole, corner, ngspice.prepare(folder / "pole"), mode)
                   for mode in deck.MODES},
                **{f"startup_{mode}": pool.submit(startup_margin, allowed, ngspice.prepare(folder / "startup_margin"),
                                                  mode, arguments.bands)
                   for mode in deck.MODES},
                **{f"drive_{tag}": pool.submit(buffer_drive, corner, ngspice.prepare(folder / "drive"), tag)
                   for tag in DRIVE_FREQUENCIES},
                "rest": pool.submit(buffer_rest, corner, ngspice.prepare(folder / "rest"))}
        sweeps = {mode: job.result() for mode, job in jobs.items()}
        ics = sweeps["hardened"]["ics"]
        table = sweeps["hardened"]["table"]
        vtunes = sweeps["hardened"]["vtunes"]
        try:
            push_row, push_vtune = holding_band(table, vtunes, TARGETS["6g4"])
            push_band = arguments.bands[push_row]
        except BenchError as error:
            failures.append(f"pushing: {error}")
            push_band, push_vtune = WARM_BAND, vdd / 2
        later = {"step": pool.submit(step_gain, corner, ngspice.prepare(folder / "step"), ics),
                 "push": pool.submit(pushing, corner, ngspice.prepare(folder / "push"), ics, push_band, push_vtune),
                 "ripple": pool.submit(vtune_ripple, corner, ngspice.prepare(folder / "ripple"), ics),
                 "bias": pool.submit(bias_settling, corner, ngspice.prepare(folder / "bias"), ics,
                                     float(read_raw(folder / "hardened" / "warm_hardened.raw")["v(xvco.vbp)"][0])),
                 **{f"settled_{mode}": pool.submit(settled_swing, allowed, ngspice.prepare(folder / "settled"), mode,
                                                   sweep)
                    for mode, sweep in sweeps.items()}}
        results = {}
        for key, job in {**side, **later}.items():
            try:
                results[key] = job.result()
            except (waveform.WaveformError, BenchError, ngspice.SimulationError) as error:
                failures.append(f"{key}: {error}")

    write_table(folder / "band_table.csv", corner, sweeps)
    for tag, target in TARGETS.items():
        margins = [inside_margin(sweep["table"], target) for sweep in sweeps.values()]
        figures[f"inside_{tag}_mhz"] = min(margins) / 1e6
    figures["overlap_pct"] = 100 * min(overlap_share(sweep["table"]) for sweep in sweeps.values())
    figures["band_span_steps"] = min(span_in_steps(sweep["table"]) for sweep in sweeps.values())
    largest = 0.0
    for mode, sweep in sweeps.items():
        label = "" if mode == "hardened" else "fallback_"
        for tag, target in TARGETS.items():
            try:
                row, vtune = holding_band(sweep["table"], sweep["vtunes"], target)
            except BenchError as error:
                failures.append(f"{mode} K_vco at {tag}: {error}")
                continue
            figures[f"{label}band_{tag}"] = sweep["bands"][row]
            figures[f"{label}vtune_{tag}_v"] = vtune
            figures[f"{label}kvco_{tag}_mhz_per_v"] = kvco_at(sweep["table"], sweep["vtunes"], row, vtune) / 1e6
            largest = max(largest, float(np.max(np.abs(gains(sweep["table"], sweep["vtunes"])[row]))))
    figures["kvco_largest_mhz_per_v"] = largest / 1e6
    figures["kvco_sign"] = float(np.sign(np.mean(gains(table, vtunes))))
    if "step" in results:
        figures["step_gain_pct"], step_static = results["step"]
    if "startup" in results:
        figures["startup_drift_mhz"] = results["startup"] / 1e6
    if "push" in results:
        figures["pushing_mhz_per_v"] = results["push"][0] / 1e6
        figures["buffer_pushing_ps_per_mv"] = results["push"][1] * 1e12
        figures["buffer_missed_edges"] = results["push"][2]
    if "ripple" in results:
        figures["vtune_ripple_mv"] = results["ripple"][0] * 1e3
        figures["varactor_ripple_mv"] = results["ripple"][1] * 1e3
    if "mode" in results:
        figures["mode_overlap_ps"] = results["mode"] * 1e12
    for mode in deck.MODES:
        if f"leak_{mode}" in results:
            figures[f"well_leak_na_{mode}"] = results[f"leak_{mode}"] * 1e9
    for mode in deck.MODES:
        if f"pole_{mode}" in results:
            label = "" if mode == "hardened" else "fallback_"
            figures[f"{label}tune_lag_deg"], pole = results[f"pole_{mode}"]
            figures[f"{label}tune_pole_mhz"] = pole / 1e6
    if "bias" in results:
        settle, sensitivity, kick, tau = results["bias"]
        figures["vbp_settle_ns"] = settle * 1e9
        figures["vbp_filter_tau_ns"] = tau * 1e9
        figures["vbp_sensitivity_mhz_per_v"] = sensitivity / 1e6
        figures["vbp_kick_mv"] = kick * 1e3
    if "bypass" in results:
        figures["vbp_source_ohm"], figures["tail_gate_source_ohm"] = results["bypass"]
    least = []
    for mode in deck.MODES:
        if f"startup_{mode}" in results:
            least.append(results[f"startup_{mode}"])
    if least:
        ratio, band, vtune, _ = least_ratio(least)
        figures["startup_ratio_min"] = ratio
        figures["startup_band"] = band
        figures["startup_vtune_v"] = vtune
    swings = np.concatenate([sweep["swings"].ravel() for sweep in sweeps.values()])
    figures["swing_sweep_min_v"] = float(np.min(swings))
    figures["swing_max_v"] = float(np.max(swings))
    settled = [results[f"settled_{mode}"] for mode in deck.MODES if f"settled_{mode}" in results]
    if len(settled) == len(deck.MODES):
        figures["swing_min_v"], figures["swing_min_band"], figures["swing_min_vtune_v"] = min(settled)
    drives = {tag: results[f"drive_{tag}"] for tag in DRIVE_FREQUENCIES if f"drive_{tag}" in results}
    for tag, (least, _, output) in drives.items():
        figures[f"buffer_least_amplitude_{tag}_v"] = least
        figures[f"buffer_least_output_{tag}_v"] = output
    if len(drives) == len(DRIVE_FREQUENCIES) and "swing_min_v" in figures:
        figures["buffer_drive_margin"] = figures["swing_min_v"] / max(least for least, _, _ in drives.values())
    if "rest" in results:
        figures["buffer_rest_edges"], figures["buffer_rest_clk_out_v"], figures["buffer_rest_clk_out_b_v"] = \
            results["rest"]
    figures["vco_wall_s"] = time.time() - started
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["vco_cpu_s"] = used.ru_utime + used.ru_stime

    ngspice.finish(figures, failures)


if __name__ == "__main__":
    main()
