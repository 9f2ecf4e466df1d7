#!/usr/bin/env python3
import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import divider as divider_bench  # noqa: E402
from dayguard import deck, model, ngspice, waveform  # noqa: E402
from dayguard.corner import Corner  # noqa: E402

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
TARGETS = {31: 6.2e9, 32: 6.4e9}
MODES = ("hardened", "fallback")
BAND_CODES = 16
WORKERS = 4

# Oscillator runs
STEPS_PER_CYCLE = 50
PROBE_CODES = (0, 5, 10, 15)
PROBE_STOP = 8e-9
STARTED = 4e-9
SWEEP_EDGE = 0.2            # vtune sweep from 0.2 V to vdd - 0.2 V
SWEEP_START = 5e-9
SWEEP_RAMP = 25e-9
SWEEP_BIN = 1e-9
PUMP_EDGE = 0.25            # pump's matched range 0.25 V to vdd - 0.25 V
DRIFT = 0.09                # vtune drift of the lock point over -40 to 125 C
USABLE_GAIN = 100e6         # the tuning curve ends where |K_vco| falls below this

# Sensitivity run (ns): supply step, tail current step, gate-bias and well triangles
SUPPLY_STEP = 0.03
SUPPLY_RISE = 1e-9
TAIL_STEP = 200e-6
GATE_CURRENT = 20e-6
WELL_CURRENT = 10e-6
SENSE_START = 8e-9
TAIL_AT = 9e-9
SUPPLY_AT = 13e-9
GATE_AT = 18e-9
WELL_AT = 28e-9
TRIANGLE = 5e-9
SUPPLY_BACK = 2e-9          # after the last triangle
SENSE_TAIL = 6.5e-9
QUIET_AFTER_STEP = 3.5e-9
OUTLIER = 6                 # cycles off the first fit by more than this many median deviations are dropped

# Impulse sensitivity run
KICK_CHARGE = 5e-15
KICK_WIDTH = 10e-12
KICKS = 24
KICK_FIRST = 5e-9
KICK_SPACING = 1.5e-9
KICK_SETTLE = 0.4e-9
ISF_STEPS_PER_CYCLE = 100

# Ripple and noise
RIPPLE_HZ = 20e6
RIPPLE_V = 0.01
REFERENCE_FLOOR_DBC = -150  # assumed floor of the external 200 MHz reference, which the specification leaves open
PAIR_NOISE_FACTOR = 1.0     # channel-noise factor of the cross-coupled pair, taken equal to the tank loss
PFD_NODE_F = 5e-15          # assumed capacitance of a flip-flop output node, for its kT/C edge noise
NOISE_SWEEP = "dec 20 1e3 1e9"

# Pump, preset and bias
TANK_MEAN = 0.44            # mean tank voltage under oscillation, as the sensitivity run reads it at tt
PRESET_STOP = 3e-6
PRESET_TOLERANCE = 0.01
BIAS_STOP = 1.5e-6
BIAS_TOLERANCE = 2e-3
BIAS_RAMP = 10e-9
STILL_LOAD = 10.0           # ohm across the tank in the bias run
STILL_LIMIT = 1e-3          # largest tank differential voltage allowed in the bias run
STILL_FLOOR = 10e-6         # tank differential voltage below this is numerical residue
PFD_CYCLES = 2             # one reference edge to settle from the operating point, then the edge that is read
LOGIC = ROOT / "benches" / "logic.py"
PLANT = ROOT / "dayguard" / "plant.py"


class MeasurementError(RuntimeError):
    """A block measurement that can't give its figure."""


# DECK HELPERS

def inserted(text, lines):
    """The deck with lines placed ahead of its .options line."""
    marker = "\n.options"
    if marker not in text:
        raise MeasurementError("deck without an .options line")
    head, tail = text.split(marker, 1)
    return head + "\n" + "\n".join(lines) + marker + tail


def supply_replaced(text, source):
    pattern = re.compile(r"^vsupa vdda 0 .*$", re.MULTILINE)
    if not pattern.search(text):
        raise MeasurementError("deck without the vdda supply line")
    return pattern.sub(f"vsupa vdda 0 {source}", text, count=1)


def oscillator_deck(name, corner, mode, band, vtune_points, stop, steps_per_cycle, saved="v(outp) v(outn)"):
    return deck.oscillator(name, corner, mode, band, vtune_points, stop, 1 / TARGETS[32] / steps_per_cycle, saved)


def control_lines(corner, levels, steps=None):
    return deck.controls(levels, corner.vdd, steps)


def header(title, corner, levels=()):
    return [title, *deck.includes(corner, levels), ""]


# FREQUENCY FROM ZERO CROSSINGS

def tank_edges(vectors):
    return waveform.crossings(vectors["time"], vectors["v(outp)"] - vectors["v(outn)"], 0.0)


def trap_corrected(frequency, step):
    """Trapezoidal integration runs an LC tank slow: it settles at (2/h) atan(w h / 2) for a true w."""
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def mean_step(vectors, start, stop):
    t = vectors["time"]
    inside = t[(t >= start) & (t <= stop)]
    if inside.size < 10:
        raise waveform.WaveformError(f"fewer than 10 time points between {start:.3g} and {stop:.3g} s")
    return float(np.mean(np.diff(inside)))


def window_frequency(vectors, start, stop):
    edges = tank_edges(vectors)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 5:
        raise waveform.WaveformError(f"{edges.size} oscillator edges between {start:.3g} and {stop:.3g} s")
    raw = (edges.size - 1) / (edges[-1] - edges[0])
    return trap_corrected(raw, mean_step(vectors, start, stop))


def cycle_frequencies(vectors, start, stop):
    """Frequency of each oscillator cycle, with the time at its middle."""
    edges = tank_edges(vectors)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 5:
        raise waveform.WaveformError(f"{edges.size} oscillator edges between {start:.3g} and {stop:.3g} s")
    step = mean_step(vectors, start, stop)
    frequency = np.array([trap_corrected(value, step) for value in 1 / np.diff(edges)])
    return 0.5 * (edges[1:] + edges[:-1]), frequency, edges


def cycle_means(vectors, node, edges):
    """Mean of a node over each oscillator cycle."""
    t = vectors["time"]
    v = vectors[node]
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    at = np.interp(edges, t, integral)
    return np.diff(at) / np.diff(edges)


# BAND TABLE AND TUNING CURVES

@dataclass
class TuningCurve:
    band: int
    vtune: np.ndarray
    frequency: np.ndarray

    def gain(self):
        return np.gradient(self.frequency, self.vtune)

    def vtune_at(self, target):
        order = np.argsort(self.frequency)
        frequency, vtune = self.frequency[order], self.vtune[order]
        if not frequency[0] <= target <= frequency[-1]:
            return None
        return float(np.interp(target, frequency, vtune))

    def gain_at(self, vtune):
        return float(np.interp(vtune, self.vtune, self.gain()))

    def frequency_at(self, vtune):
        return float(np.interp(vtune, self.vtune, self.frequency))


def band_fit(probes):
    """1/f^2 is linear in the code, because each bit's plate and switch are scaled with its weight."""
    codes = np.array(sorted(probes))
    inverse = 1 / np.array([probes[code] for code in codes]) ** 2
    slope, offset = np.polyfit(codes, inverse, 1)
    table = 1 / np.sqrt(offset + slope * np.arange(BAND_CODES))
    residual = max(abs(table[code] - probes[code]) for code in codes)
    return table, residual


def probe_reading(vectors, vdd):
    """Frequency of a short run at mid-supply, and the vtune that it stands for.

    In the first nanoseconds the varactor gates sit below their DC bias while the shared bias node recovers from
    the start of oscillation, which reads as a higher vtune.
    """
    middle, frequency, edges = cycle_frequencies(vectors, STARTED, PROBE_STOP)
    gate = 0.5 * (cycle_means(vectors, "v(xvco.xtune.gp)", edges) + cycle_means(vectors, "v(xvco.xtune.gn)", edges))
    rest = 0.5 * (vectors["v(xvco.xtune.gp)"][0] + vectors["v(xvco.xtune.gn)"][0])
    return window_frequency(vectors, STARTED, PROBE_STOP), vdd / 2 - float(np.mean(gate) - rest)


def tuning_curve(vectors, band, vdd):
    """f(vtune) from one sweep up and back down.

    The sweep drags the varactor gates and their shared 10 pF bias node along through the varactors, and the
    bias node takes 75 ns to return. Each cycle is therefore placed at the vtune that gives the same gate-to-channel
    voltage with the gates at their DC bias, which is the start of the run. The two directions are then averaged.
    """
    low, high = SWEEP_EDGE, vdd - SWEEP_EDGE
    middle, frequency, edges = cycle_frequencies(vectors, SWEEP_START, SWEEP_START + 2 * SWEEP_RAMP)
    gate = 0.5 * (cycle_means(vectors, "v(xvco.xtune.gp)", edges) + cycle_means(vectors, "v(xvco.xtune.gn)", edges))
    rest = 0.5 * (vectors["v(xvco.xtune.gp)"][0] + vectors["v(xvco.xtune.gn)"][0])
    vtune = cycle_means(vectors, "v(vtune)", edges) - (gate - rest)
    grid = np.linspace(low + 0.02, high - 0.02, int(round((high - low - 0.04) / 0.01)) + 1)
    turn = SWEEP_START + SWEEP_RAMP
    branches = []
    for inside in (middle < turn, middle >= turn):
        bins = np.floor((middle[inside] - middle[inside][0]) / SWEEP_BIN).astype(int)
        volts = np.array([vtune[inside][bins == b].mean() for b in np.unique(bins)])
        hertz = np.array([frequency[inside][bins == b].mean() for b in np.unique(bins)])
        order = np.argsort(volts)
        branches.append(np.interp(grid, volts[order], hertz[order]))
    return TuningCurve(band, grid, 0.5 * (branches[0] + branches[1]))


def sweep_deck(name, corner, mode, band):
    vdd = corner.vdd
    low, high = SWEEP_EDGE, vdd - SWEEP_EDGE
    points = [(0, low), (SWEEP_START, low), (SWEEP_START + SWEEP_RAMP, high), (SWEEP_START + 2 * SWEEP_RAMP, low)]
    return oscillator_deck(name, corner, mode, band, points, SWEEP_START + 2 * SWEEP_RAMP, STEPS_PER_CYCLE,
                           "v(outp) v(outn) v(vtune) v(xvco.xtune.gp) v(xvco.xtune.gn)")


# SENSITIVITY RUN

def sensitivity_deck(name, corner, mode, band, vtune):
    vdd = corner.vdd
    hardened = mode == "hardened"
    back = (WELL_AT if hardened else GATE_AT) + 2 * TRIANGLE + SUPPLY_BACK
    stop = back + SENSE_TAIL
    edge = 0.2e-9
    supply = deck.pwl([(0, vdd), (SUPPLY_AT, vdd), (SUPPLY_AT + SUPPLY_RISE, vdd + SUPPLY_STEP),
                       (back, vdd + SUPPLY_STEP), (back + SUPPLY_RISE, vdd)])
    tail = deck.pwl([(0, 0), (TAIL_AT, 0), (TAIL_AT + edge, TAIL_STEP)])

    def triangle(at, current):
        return deck.pwl([(0, 0), (at, 0), (at + edge, current), (at + TRIANGLE, current),
                         (at + TRIANGLE + edge, -current), (at + 2 * TRIANGLE, -current),
                         (at + 2 * TRIANGLE + edge, 0)])

    # Test currents are placed on the oscillator's own nodes, outside every block.
    lines = ["* SENSITIVITY TEST CURRENTS",
             f"itail_test 0 xvco.ct {tail}",
             f"igate_test 0 xvco.xtune.gbias {triangle(GATE_AT, GATE_CURRENT)}"]
    if hardened:
        lines.append(f"iwell_test 0 xvco.xtune.well {triangle(WELL_AT, WELL_CURRENT)}")
    saved = ("v(outp) v(outn) v(clk_out) v(vdda) v(xvco.ct) v(xvco.xtune.gp) v(xvco.xtune.gn) v(xvco.xtune.well) "
             "v(xvco.vbp)")
    text = oscillator_deck(name, corner, mode, band, [(0, vtune)], stop, STEPS_PER_CYCLE, saved)
    return inserted(supply_replaced(text, supply), lines), stop


@dataclass
class Sensitivity:
    supply_hz_per_v: float      # oscillator with the slow bias nodes held
    tail_hz_per_a: float
    gate_hz_per_v: float
    well_hz_per_v: float
    buffer_s_per_v: float
    ct_v: float
    tank_v: float
    buffer_error: str = ""     # why buffer_s_per_v was not measured


def robust_fit(matrix, values):
    """Least squares, refitted once without the cycles that the first fit misses by far."""
    scale = np.max(np.abs(matrix), axis=0)
    keep = np.ones(values.size, bool)
    for _ in range(2):
        solution, *_ = np.linalg.lstsq(matrix[keep] / scale, values[keep], rcond=None)
        error = np.abs(matrix / scale @ solution - values)
        deviation = np.median(error[keep])
        keep = error <= OUTLIER * max(deviation, 1e-30)
    if keep.sum() < 0.8 * values.size:
        raise waveform.WaveformError(f"{values.size - keep.sum()} of {values.size} cycles fit no sensitivity")
    return solution / scale, float(np.max(error[keep]))


def sensitivities(vectors, mode, stop):
    """Least squares of cycle frequency and buffer delay on the perturbations and the slow nodes."""
    middle, frequency, edges = cycle_frequencies(vectors, SENSE_START, stop)
    t = vectors["time"]
    supply = cycle_means(vectors, "v(vdda)", edges)
    gate = 0.5 * (cycle_means(vectors, "v(xvco.xtune.gp)", edges) + cycle_means(vectors, "v(xvco.xtune.gn)", edges))
    well = cycle_means(vectors, "v(xvco.xtune.well)", edges)
    tail = np.where(middle > TAIL_AT, TAIL_STEP, 0.0)
    back = stop - SENSE_TAIL
    quiet = np.ones(middle.size, bool)
    for at in (SUPPLY_AT, TAIL_AT, back):
        quiet &= ~((middle > at) & (middle < at + QUIET_AFTER_STEP))
    columns = [np.ones_like(middle), middle * 1e9, supply, tail, gate]
    if mode == "hardened":
        columns.append(well)
    solution, residual = robust_fit(np.column_stack(columns)[quiet], frequency[quiet])

    # Buffer delay, tank crossing to the next rising clk_out crossing. At ss the delay comes close to a whole
    # period, so it is unwrapped as a phase to keep a step of the supply from reading as a jump of one cycle.
    clock = waveform.crossings(t, vectors["v(clk_out)"], float(np.mean(supply)) / 2)
    position = np.searchsorted(clock, edges[:-1])
    valid = position < clock.size
    period = np.diff(edges)[valid]
    delay = np.unwrap(2 * np.pi * (clock[position[valid]] - edges[:-1][valid]) / period) * period / (2 * np.pi)
    delay_matrix = np.column_stack([np.ones_like(middle), middle * 1e9, supply, tail])[valid & quiet]
    # clk_out drops edges at ss and -40 C. The buffer's figure is then left out, and the loop's figures go on.
    try:
        delay_solution, _ = robust_fit(delay_matrix, delay[quiet[valid]])
        buffer, buffer_error = float(delay_solution[2]), ""
    except waveform.WaveformError as error:
        buffer, buffer_error = float("nan"), f"clk_out delay: {error}"

    late = (middle > back - 2e-9) & (middle < back)
    return Sensitivity(
        supply_hz_per_v=float(solution[2]), tail_hz_per_a=float(solution[3]), gate_hz_per_v=float(solution[4]),
        well_hz_per_v=float(solution[5]) if mode == "hardened" else 0.0,
        buffer_s_per_v=buffer, buffer_error=buffer_error,
        ct_v=float(np.mean(cycle_means(vectors, "v(xvco.ct)", edges)[late])),
        tank_v=float(np.mean(0.5 * (cycle_means(vectors, "v(outp)", edges) +
                                    cycle_means(vectors, "v(outn)", edges))[late]))), residual


# IMPULSE SENSITIVITY

def isf_deck(name, corner, band, vtune, period):
    times = [KICK_FIRST + k * KICK_SPACING + (k * 7 % KICKS) * period / KICKS for k in range(KICKS)]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for at in times:
        points += [(at, 0.0), (at + KICK_WIDTH / 2, peak), (at + KICK_WIDTH, 0.0)]
    stop = times[-1] + KICK_SPACING
    text = oscillator_deck(name, corner, "hardened", band, [(0, vtune)], stop, ISF_STEPS_PER_CYCLE)
    return inserted(text, ["* CHARGE KICKS", f"iisf 0 outp {deck.pwl(points)}"]), np.array(times), stop


def impulse_sensitivity(vectors, times, stop):
    """Phase shift per charge (rad/C) of each kick, and the kick's phase in the cycle (0 at a rising crossing)."""
    edges = tank_edges(vectors)
    bounds = list(times) + [stop]
    shifts, phases = [], []
    for index, at in enumerate(times):
        previous = bounds[index - 1] if index else at - KICK_SPACING
        before = edges[(edges > previous + KICK_SETTLE) & (edges < at - KICK_WIDTH)]
        after = edges[(edges > at + KICK_SETTLE) & (edges < bounds[index + 1] - KICK_WIDTH)]
        if before.size < 4 or after.size < 4:
            raise waveform.WaveformError(f"too few oscillator edges around the kick at {at:.4g} s")
        line_before = np.polyfit(np.arange(before.size), before, 1)
        start = np.searchsorted(edges, after[0])
        count = start - np.searchsorted(edges, before[0])
        line_after = np.polyfit(np.arange(after.size) + count, after, 1)
        period = line_before[0]
        cycle = (at - line_before[1]) / period
        moved = np.polyval(line_after, cycle) - np.polyval(line_before, cycle)
        shifts.append(-2 * np.pi * moved / period / KICK_CHARGE)
        phases.append(cycle % 1.0)
    return np.array(phases), np.array(shifts)


def rms_over_cycle(phases, values):
    order = np.argsort(phases)
    phase = np.concatenate([phases[order], [phases[order][0] + 1]])
    value = np.concatenate([values[order], [values[order][0]]])
    squared = np.trapezoid(value ** 2, phase) / (phase[-1] - phase[0])
    return math.sqrt(squared), float(np.trapezoid(value, phase) / (phase[-1] - phase[0]))


def coil_values(netlist):
    """Total inductance and series resistance of the coil's pi model, read from the netlist."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+coil\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasurementError(f"no coil subcircuit in {netlist}")
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    inductance = resistance = 0.0
    for line in found.group(1).splitlines():
        parts = line.split("$")[0].split()
        if len(parts) < 4:
            continue
        number = re.fullmatch(r"([0-9.eE+-]+)([fpnumk]?)", parts[3].lower())
        if not number:
            continue
        value = float(number.group(1)) * units.get(number.group(2), 1.0)
        if parts[0].lower().startswith("l"):
            inductance += value
        elif parts[0].lower().startswith("r"):
            resistance += value
    if inductance <= 0 or resistance <= 0:
        raise MeasurementError("coil without inductors or loss resistors")
    return inductance, resistance


# NOISE AND RIPPLE PATHS OF THE OSCILLATOR BIAS

def bias_noise_deck(name, corner, mode, band, vtune, ct_v, tank_v):
    hard, filt = deck.MODES[mode]
    levels = dict(deck.band_levels(band), hard=hard, filt=filt, vco_en=1)
    return "\n".join([
        *header(f"oscillator bias noise {name}", corner),
        "* SUPPLIES",
        f"vsupa vdda 0 dc {corner.vdd} ac 1",
        "iiref_vco vdda iref_vco 50u",
        *control_lines(corner, levels),
        "* TANK AND CENTRE TAP HELD AT THEIR MEAN UNDER OSCILLATION",
        f"vtank tank 0 {tank_v:.4f}",
        f"vct ct_hold 0 {ct_v:.4f}",
        "vtail_sense ct ct_hold 0",
        "htail tail_current 0 vtail_sense 1",
        f"vtune vtune 0 {vtune:.4f}",
        "xbias vdda 0 iref_vco filt vbp vco_bias",
        "xcore vdda 0 vbp ct tank tank vco_en vco_core",
        "xtune vdda 0 tank tank vtune band0 band1 band2 band3 hard filt vco_tune",
        "bgate gate 0 v=0.5*(v(xtune.gp)+v(xtune.gn))",
        # KLU gives wrong .noise results in this ngspice.
        ".options sparse",
        ".control",
        "op",
        *noise_lines(name, "tail", "v(tail_current)"),
        *noise_lines(name, "gate", "v(gate)", 1),
        *noise_lines(name, "well", "v(xtune.well)", 2),
        f"ac lin 1 {RIPPLE_HZ:.6e} {RIPPLE_HZ:.6e}",
        f"wrdata {name}_ripple.txt v(gate) v(xtune.well)",
        "op",
        f"write {name}.raw v(vdda)",
        ".endc",
        ".end",
        ""])


def noise_lines(name, tag, output, index=0):
    """The index-th noise analysis of a deck leaves its spectrum in plot noise(2 index + 1)."""
    return [f"noise {output} vsupa {NOISE_SWEEP}",
            f"setplot noise{2 * index + 1}",
            f"wrdata {name}_{tag}.txt onoise_spectrum"]


def read_columns(path, count):
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line") from error
    if table.ndim != 2 or table.shape[1] != count or table.shape[0] == 0:
        raise MeasurementError(f"{path}: {table.shape} values, {count} columns wanted")
    return table


def read_spectrum(path):
    """Frequency and a one-sided power density from a wrdata file of onoise_spectrum (V/sqrt(Hz))."""
    table = read_columns(path, 2)
    if np.any(np.diff(table[:, 0]) <= 0) or not np.all(np.isfinite(table[:, 1])):
        raise MeasurementError(f"{path}: garbled spectrum")
    return table[:, 0], table[:, 1] ** 2


# PUMP, FILTER, PRESET AND PFD

def pump_deck(name, corner, vtune):
    vdd = corner.vdd
    levels = dict(up=1, upb=0, dn=0, dnb=1, en=1, preset=0, hard=1)
    low, high = PUMP_EDGE, vdd - PUMP_EDGE
    return "\n".join([
        *header(f"pump current and noise {name}", corner),
        f"vsupa vdda 0 dc {vdd} ac 1",
        "iiref_cp vdda iref_cp 50u",
        *control_lines(corner, levels),
        "* OUTPUT HELD, CURRENT SENSED",
        f"vhold hold 0 {vtune:.4f}",
        "vpump_sense vtune hold 0",
        "hpump pump_current 0 vpump_sense 1",
        "xcp vdda 0 iref_cp up upb dn dnb en preset hard vtune cp",
        ".options sparse",
        ".control",
        *noise_lines(name, "pump", "v(pump_current)"),
        f"dc vhold {low:.4f} {high:.4f} 0.01",
        f"wrdata {name}_current.txt i(vpump_sense)",
        f"write {name}.raw v(hold)",
        ".endc",
        ".end",
        ""])


def filter_deck(name, corner, mode, points, tank_v):
    """Impedance at vtune of the filter, the pump at rest and the varactor port, at each tuning voltage."""
    hard, filt = deck.MODES[mode]
    levels = dict(deck.band_levels(0), hard=hard, filt=filt, up=0, upb=1, dn=0, dnb=1, en=1, preset=0)
    lines = [*header(f"tuning port impedance {name}", corner),
             f"vsupa vdda 0 {corner.vdd}",
             "iiref_cp vdda iref_cp 50u",
             *control_lines(corner, levels),
             f"vtank tank 0 {tank_v:.4f}",
             # A gigaohm sets the DC level of the otherwise floating node and adds 1 nS, against 2.5 uS of C1 at
             # the lowest frequency fitted.
             f"vbias bias 0 {points[0]:.4f}",
             "rbias bias vtune 1g",
             "itest 0 vtune dc 0 ac 1",
             "xcp vdda 0 iref_cp up upb dn dnb en preset hard vtune cp",
             "xlf vtune 0 vdda preset loop_filter",
             "xtune vdda 0 tank tank vtune band0 band1 band2 band3 hard filt vco_tune",
             "cwtune vtune 0 15f $ wire estimate, pump and filter to varactors, as in the PLL",
             ".control"]
    for index, vtune in enumerate(points):
        lines += [f"alter vbias dc={vtune:.4f}", "ac dec 20 1e4 1e9", f"wrdata {name}_{index}.txt v(vtune)",
                  "setplot const"]
    lines += ["op", f"write {name}.raw v(vtune)", ".endc", ".end", ""]
    return "\n".join(lines)


def fit_filter(table):
    """R, C1 and C2 of the filter and two shunt branches (R in series with C) from the tuning port's admittance,
    fitted over 10 kHz to 1 GHz. One branch is the varactor node behind its feed resistor, the other gathers the
    pump's and switches' parasitics."""
    frequency = table[:, 0]
    impedance = table[:, 1] + 1j * table[:, 2]
    inside = (frequency >= 1e4) & (frequency <= 1e9)
    omega = 2 * np.pi * frequency[inside]
    admittance = 1 / impedance[inside]

    def residual(logs):
        r, c1, c2, r_a, c_a, r_b, c_b = np.exp(logs)
        model_y = (1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
                   + 1j * omega * c_a / (1 + 1j * omega * r_a * c_a) + 1j * omega * c_b / (1 + 1j * omega * r_b * c_b))
        ratio = model_y / admittance - 1
        return np.concatenate([ratio.real, ratio.imag])

    # The parasitic branch's start is not known, so a few are tried and the best fit kept.
    fits = [least_squares(residual, np.log([7e3, 40e-12, 0.3e-12, 820, 1e-12, start_r, start_c]))
            for start_r in (1e4, 1e5, 1e6) for start_c in (0.1e-12, 0.5e-12, 2e-12)]
    best = min(fits, key=lambda fit: float(np.max(np.abs(fit.fun))))
    r, c1, c2, r_a, c_a, r_b, c_b = (float(value) for value in np.exp(best.x))
    worst = float(np.max(np.abs(best.fun)))
    if worst > 0.05:
        raise MeasurementError(f"the tuning port is not the filter with two shunt branches: {worst:.1%} misfit")

    # The three series branches are alike to the fit, so the filter's is taken as the one with the largest C.
    series = sorted(((r, c1), (r_a, c_a), (r_b, c_b)), key=lambda branch: branch[1], reverse=True)
    (r, c1), others = series[0], tuple(sorted(series[1:], key=lambda branch: branch[0]))
    return r, c1, c2, others, worst


def preset_deck(name, corner, mode, tank_v):
    hard, filt = deck.MODES[mode]
    levels = dict(deck.band_levels(0), hard=hard, filt=filt, up=0, upb=1, dn=0, dnb=1, en=0)
    steps = {"preset": (1e-9, 0, 1)}
    return "\n".join([
        *header(f"preset of the tuning voltage {name}", corner),
        f"vsupa vdda 0 {corner.vdd}",
        "iiref_cp vdda iref_cp 50u",
        *control_lines(corner, levels, steps),
        f"vtank tank 0 {tank_v:.4f}",
        "xcp vdda 0 iref_cp up upb dn dnb en preset hard vtune cp",
        "xlf vtune 0 vdda preset loop_filter",
        "xtune vdda 0 tank tank vtune band0 band1 band2 band3 hard filt vco_tune",
        "cwtune vtune 0 15f $ wire estimate",
        ".ic v(vtune)=0",
        *deck.transient(name, PRESET_STOP, 2e-9, "v(vtune)")])


def settle_time(t, v, final, tolerance):
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if outside.size == 0:
        return float(t[0])
    if outside[-1] + 1 >= t.size:
        raise waveform.WaveformError(f"still {abs(v[-1] - final):.3g} V away at the end of the run")
    return float(t[outside[-1] + 1])


def pfd_deck(name, corner):
    vdd = corner.vdd
    edges = (np.arange(PFD_CYCLES) + 1) * PERIOD
    clock = deck.pwl(deck.clock_points(edges, PERIOD, vdd))
    levels = dict(en=1, preset=0, hard=1)
    return "\n".join([
        *header(f"PFD on-time at lock {name}", corner),
        *deck.supplies(vdd, ("iref_cp",)),
        *control_lines(corner, levels),
        "* REFERENCE AND FEEDBACK TOGETHER, EACH THROUGH 50 OHM AND A KIT BUFFER",
        f"vref ref_drive 0 {clock}",
        "rref ref_drive ref_in 50",
        "xrefbuf ref ref_in vbench 0 sg13g2_buf_2",
        f"vfb fb_drive 0 {clock}",
        "rfb fb_drive fb_in 50",
        "xfbbuf fb fb_in vbench 0 sg13g2_buf_2",
        "xpfd vddd 0 ref fb up upb dn dnb late pfd_reset_b pfd",
        "xcp vdda 0 iref_cp up upb dn dnb en preset hard vtune cp",
        "xlf vtune 0 vdda preset loop_filter",
        f".ic v(vtune)={vdd / 2:.4f}",
        *deck.transient(name, (PFD_CYCLES + 0.5) * PERIOD, 5e-12,
                        "v(ref) v(up) v(xcp.gate_up) v(xcp.gate_dn)")])


def pfd_timing(vectors, vdd):
    """Time each pump switch conducts in a locked cycle, the delay from the reference edge, and the up edge's
    slope."""
    t = vectors["time"]
    half = vdd / 2
    start = (PFD_CYCLES - 0.5) * PERIOD
    ref = waveform.crossings(t, vectors["v(ref)"], half)
    ref = ref[ref > start]
    sink_on = waveform.crossings(t, vectors["v(xcp.gate_up)"], half, "rise")
    sink_off = waveform.crossings(t, vectors["v(xcp.gate_up)"], half, "fall")
    source_on = waveform.crossings(t, vectors["v(xcp.gate_dn)"], half, "fall")
    source_off = waveform.crossings(t, vectors["v(xcp.gate_dn)"], half, "rise")
    widths = []
    for on, off in ((sink_on, sink_off), (source_on, source_off)):
        on = on[on > start]
        if on.size == 0:
            raise waveform.WaveformError("a pump switch never turns on at lock")
        later = off[off > on[0]]
        if later.size == 0:
            raise waveform.WaveformError("a pump switch never turns off at lock")
        widths.append(float(later[0] - on[0]))
    if ref.size == 0:
        raise waveform.WaveformError("no reference edge in the PFD run")
    delay = float(sink_on[sink_on > start][0] - ref[0])
    up = vectors["v(up)"]
    slope = float(np.max(np.gradient(up, t)))
    return widths, delay, slope


def bias_deck(name, corner):
    """Bias, core and tuning network from power-up with the filters bypassed, the tank still."""
    vdd = corner.vdd
    levels = dict(deck.band_levels(0), hard=1, filt=0, vco_en=1)
    return "\n".join([
        *header(f"bias start {name}", corner, ("vco.inc",)),
        "* SUPPLY RAMPED IN 10 NS",
        f"vsupa vdda 0 {deck.pwl([(0, 0), (BIAS_RAMP, vdd)])}",
        f"iiref_vco vdda iref_vco {deck.pwl([(0, 0), (BIAS_RAMP, 50e-6)])}",
        *control_lines(corner, levels),
        f"vtune vtune 0 {vdd / 2:.4f}",
        "xvco vdda 0 iref_vco filt vco_en vtune band0 band1 band2 band3 hard outp outn vco",
        "* TANK HELD STILL",
        # A core of high gain starts from numerical noise within the run and drags the bias nodes. The resistor
        # carries no current while outp and outn are balanced, so the operating point stays as it is, and it adds
        # 100 mS of differential loss against the core's 26.5 mS at ff with a 12 mA source.
        f"rstill outp outn {STILL_LOAD:g}",
        ".ic v(xvco.xtune.gbias)=0 v(xvco.xtune.wfilt)=0 v(xvco.xtune.well)=0 v(xvco.vbp)=0",
        *deck.transient(name, BIAS_STOP, 2e-9,
                        "v(outp) v(outn) v(xvco.vbp) v(xvco.xtune.gbias) v(xvco.xtune.well)")])


def tank_still(vectors, start=BIAS_RAMP):
    """Peak differential tank voltage after the supply ramp, which must stay under STILL_LIMIT and must not grow
    from the middle to the last third of the run unless both are numerical residue."""
    try:
        t, outp, outn = vectors["time"], vectors["v(outp)"], vectors["v(outn)"]
    except KeyError as error:
        raise MeasurementError(f"bias run without {error.args[0]}, so the tank can't be checked") from None
    if not (t.size == outp.size == outn.size) or not np.all(np.isfinite(outp - outn)):
        raise MeasurementError("bias run with a garbled tank waveform")
    late = t > start
    if late.sum() < 30:
        raise MeasurementError(f"{late.sum()} tank points after {start:.3g} s, 30 wanted")
    difference = np.abs(outp - outn)
    peak = float(np.max(difference[late]))
    if peak > STILL_LIMIT:
        raise MeasurementError(f"the tank moved {peak * 1e3:.3g} mV apart in the bias run")
    third = (t[-1] - start) / 3
    middle = float(np.max(difference[(t > start + third) & (t <= start + 2 * third)], initial=0.0))
    last = float(np.max(difference[t > start + 2 * third], initial=0.0))
    if last > STILL_FLOOR and last > middle:
        raise MeasurementError(f"the tank grew from {middle * 1e6:.3g} to {last * 1e6:.3g} uV in the bias run")
    return peak


def bias_settling(vectors):
    t = vectors["time"]
    settle = 0.0
    for node in ("v(xvco.vbp)", "v(xvco.xtune.gbias)", "v(xvco.xtune.well)"):
        final = float(np.mean(vectors[node][t > BIAS_STOP - 50e-9]))
        settle = max(settle, settle_time(t, vectors[node], final, BIAS_TOLERANCE))
    return settle


# LOOP OPERATING POINTS

def measure_pump(corner, folder, vtune):
    """Pump current into vtune with up asserted, as a function of vtune, and the sink's noise at vtune."""
    folder = ngspice.prepare(folder)
    name = "pump"
    ngspice.run(folder, name, pump_deck(name, corner, vtune))
    current = read_columns(folder / f"{name}_current.txt", 2)
    frequency, psd = read_spectrum(folder / f"{name}_pump.txt")
    # The sensing source carries the sink's current out of the hold node, which reads negative.
    return current[:, 0], -current[:, 1], frequency, psd


def measure_filter(corner, folder, mode, points, tank_v):
    folder = ngspice.prepare(folder)
    name = f"filter_{mode}"
    ngspice.run(folder, name, filter_deck(name, corner, mode, points, tank_v))
    return [fit_filter(read_columns(folder / f"{name}_{index}.txt", 3)) for index in range(len(points))]


def measure_pfd(corner, folder):
    folder = ngspice.prepare(folder)
    vectors = ngspice.run(folder, "pfd", pfd_deck("pfd", corner))
    return pfd_timing(vectors, corner.vdd)


def measure_loop(corner, folder, mode, modulus, kvco_hz_per_v, vtune=None):
    """The loop's pump current, filter and delay measured at this corner, around a given oscillator gain."""
    vtune = corner.vdd / 2 if vtune is None else vtune
    folder = Path(folder)
    volts, current, _, _ = measure_pump(corner, folder / "pump", vtune)
    r, c1, c2, branches, _ = measure_filter(corner, folder / "filter", mode, [vtune], TANK_MEAN)[0]
    _, delay, _ = measure_pfd(corner, folder / "pfd")
    return model.Loop(kvco_hz_per_v=kvco_hz_per_v, icp_a=float(np.interp(vtune, volts, current)), r_ohm=r,
                      c1_f=c1, c2_f=c2, modulus=modulus, reference_hz=REFERENCE, delay_s=max(delay, 0.0),
                      branches=branches)


# ONE MODE

@dataclass
class ModeResult:
    mode: str
    probes: dict = field(default_factory=dict)
    table: np.ndarray = None
    fit_residual: float = 0.0
    curves: dict = field(default_factory=dict)         # band -> TuningCurve
    lock: dict = field(default_factory=dict)           # modulus -> (band, vtune, kvco)
    sensitivity: Sensitivity = None
    sensitivity_residual: float = 0.0
    noise: dict = field(default_factory=dict)
    ripple: dict = field(default_factory=dict)
    filters: dict = field(default_factory=dict)        # vtune -> (R, C1, C2, misfit)
    preset_v: float = 0.0
    preset_time: float = 0.0


def run_mode(corner, mode, pool):
    folder = ngspice.prepare(corner.folder / mode)
    result = ModeResult(mode)
    vdd = corner.vdd

    # Band table at mid-supply
    names = {code: f"probe_{code}" for code in PROBE_CODES}
    saved = "v(outp) v(outn) v(xvco.xtune.gp) v(xvco.xtune.gn)"
    jobs = {code: pool.submit(ngspice.run, folder, names[code],
                              oscillator_deck(names[code], corner, mode, code, [(0, vdd / 2)], PROBE_STOP,
                                              STEPS_PER_CYCLE, saved)) for code in PROBE_CODES}
    probes = {code: probe_reading(job.result(), vdd) for code, job in jobs.items()}
    table, _ = band_fit({code: frequency for code, (frequency, _) in probes.items()})

    # Tuning curve in each band that holds a target
    bands = {modulus: int(np.argmin(np.abs(table - target))) for modulus, target in TARGETS.items()}
    jobs = {band: pool.submit(ngspice.run, folder, f"sweep_{band}", sweep_deck(f"sweep_{band}", corner, mode, band))
            for band in sorted(set(bands.values()))}
    for band, job in jobs.items():
        result.curves[band] = tuning_curve(job.result(), band, vdd)
    for modulus, band in bands.items():
        band, vtune = lock_point(result.curves, band, TARGETS[modulus], corner, mode, folder, pool)
        result.lock[modulus] = (band, vtune, result.curves[band].gain_at(vtune))
    for code, (frequency, vtune) in probes.items():
        nearest = result.curves[min(result.curves, key=lambda band: abs(band - code))]
        result.probes[code] = frequency + nearest.gain_at(vtune) * (vdd / 2 - vtune)
    for band, curve in result.curves.items():
        result.probes[band] = curve.frequency_at(vdd / 2)
    result.table, result.fit_residual = band_fit(result.probes)

    # Sensitivities at the 6.4 GHz lock point
    band, vtune, _ = result.lock[32]
    text, stop = sensitivity_deck("sense", corner, mode, band, vtune)
    vectors = pool.submit(ngspice.run, folder, "sense", text).result()
    result.sensitivity, result.sensitivity_residual = sensitivities(vectors, mode, stop)
    sensitivity = result.sensitivity

    # Noise of the bias networks, filter impedance and preset
    noise_job = pool.submit(ngspice.run, folder, "bias_noise",
                            bias_noise_deck("bias_noise", corner, mode, band, vtune, sensitivity.ct_v,
                                            sensitivity.tank_v))
    points = sorted({round(result.lock[m][1], 4) for m in TARGETS} | {round(vdd / 2, 4)})
    filter_job = pool.submit(measure_filter, corner, folder / "filter", mode, points, sensitivity.tank_v)
    preset_job = pool.submit(ngspice.run, folder, "preset", preset_deck("preset", corner, mode, sensitivity.tank_v))
    noise_job.result()
    for tag in ("tail", "gate", "well"):
        result.noise[tag] = read_spectrum(folder / f"bias_noise_{tag}.txt")
    # wrdata repeats the frequency ahead of each complex vector
    ripple = read_columns(folder / "bias_noise_ripple.txt", 6)[0]
    result.ripple = {"gate": complex(ripple[1], ripple[2]), "well": complex(ripple[4], ripple[5])}
    result.filters = dict(zip(points, filter_job.result()))
    preset = preset_job.result()
    result.preset_v = float(np.mean(preset["v(vtune)"][preset["time"] > PRESET_STOP - 50e-9]))
    result.preset_time = settle_time(preset["time"], preset["v(vtune)"], result.preset_v, PRESET_TOLERANCE)
    return result


def lock_point(curves, band, target, corner, mode, folder, pool):
    """The band's vtune for the target; a neighbour band is swept when the fit picked a band that misses it."""
    for _ in range(3):
        vtune = curves[band].vtune_at(target)
        if vtune is not None:
            return band, vtune
        band = band + 1 if curves[band].frequency.min() > target else band - 1
        if not 0 <= band < BAND_CODES:
            break
        if band not in curves:
            name = f"sweep_{band}"
            vectors = pool.submit(ngspice.run, folder, name, sweep_deck(name, corner, mode, band)).result()
            curves[band] = tuning_curve(vectors, band, corner.vdd)
    raise MeasurementError(f"{target / 1e9:.2f} GHz lies in no swept band in {mode} mode")


# THE MODEL AT THIS CORNER

def margin_points(curve, vtune, vdd):
    """Gains at which the loop can lock: the lock point moved by the temperature drift, inside the pump's range."""
    low = max(vtune - DRIFT, PUMP_EDGE)
    high = min(vtune + DRIFT, vdd - PUMP_EDGE)
    if low > high:
        raise MeasurementError(f"lock point {vtune:.3f} V lies outside the pump's matched range")
    return np.linspace(low, high, 19)


def loop_at(result, modulus, vtune, pump, delay, gain=None):
    volts, current = pump
    r, c1, c2, branches = filter_at(result.filters, vtune)
    band = result.lock[modulus][0]
    kvco = result.curves[band].gain_at(vtune) if gain is None else gain
    return model.Loop(kvco_hz_per_v=kvco, icp_a=float(np.interp(vtune, volts, current)), r_ohm=r, c1_f=c1,
                      c2_f=c2, modulus=modulus, reference_hz=REFERENCE, delay_s=delay, branches=branches)


def filter_at(filters, vtune):
    points = sorted(filters)
    values = np.array([[*filters[point][:3], *np.ravel(filters[point][3])] for point in points])
    r, c1, c2, *branch = (float(np.interp(vtune, points, values[:, column])) for column in range(values.shape[1]))
    return r, c1, c2, tuple(zip(branch[0::2], branch[1::2]))


def jitter(result, loop, pump_noise, duty, isf_rms, coil, pfd_slope, temperature):
    """Output timing noise of each source, integrated over the jitter band, in seconds rms."""
    grid = model.frequency_grid()
    kelvin = temperature + model.KELVIN
    sensitivity = result.sensitivity
    frequency, psd = pump_noise
    # The source is taken as noisy as the sink, whose bias holds in a DC analysis, and each flows while its own
    # switch conducts, which the duty sums.
    pump = model.pump_timing_psd(loop, model.interpolated(frequency, psd, grid), duty)
    pfd_edge = math.sqrt(model.BOLTZMANN * kelvin / PFD_NODE_F) / pfd_slope
    pfd = 2 * 2 * pfd_edge ** 2 / REFERENCE
    inductance, resistance = coil
    omega = 2 * np.pi * loop.output_hz
    parallel = (omega * inductance) ** 2 / resistance
    tank_current = 8 * model.BOLTZMANN * kelvin * (1 + PAIR_NOISE_FACTOR) / parallel

    def fm(tag, gain):
        f, s = result.noise[tag]
        return model.oscillator_timing(loop, grid, gain ** 2 * model.interpolated(f, s, grid))

    sources = {
        "pump": model.input_timing(loop, grid, pump + pfd),
        "reference": model.input_timing(loop, grid, model.reference_timing_psd(loop, REFERENCE_FLOOR_DBC)),
        "tail": fm("tail", sensitivity.tail_hz_per_a),
        "gate_bias": fm("gate", sensitivity.gate_hz_per_v),
        "well": fm("well", result_well_gain(result)),
        "filter_resistor": model.oscillator_timing(loop, grid, model.resistor_frequency_psd(loop, grid,
                                                                                             temperature)),
        "tank": model.oscillator_timing(loop, grid, 2 * model.tank_frequency_psd(loop, grid, isf_rms,
                                                                                  tank_current)),
    }
    rms = {name: model.integrated_rms(grid, psd) for name, psd in sources.items()}
    rms["total"] = model.integrated_rms(grid, sum(sources.values()))
    return rms


WELL_GAIN = {}


def result_well_gain(result):
    # The fallback well follows vtune through its switch, so its gain is taken from the hardened run.
    return WELL_GAIN.get("hardened", 0.0) if result.mode == "fallback" else result.sensitivity.well_hz_per_v


def ripple_jitter(result, loop):
    s = result.sensitivity
    pushing = (s.supply_hz_per_v + s.gate_hz_per_v * result.ripple["gate"] +
               result_well_gain(result) * result.ripple["well"])
    total, oscillator, buffer = model.ripple_jitter_pp(loop, RIPPLE_HZ, RIPPLE_V, pushing, s.buffer_s_per_v)
    return total, oscillator, buffer, abs(pushing)


def count_share(corner, folder):
    """Share of its clock that cal_count alone counts over the controller's gate at 6.4 GHz, read over expected."""
    case = ("count", divider_bench.offset_frequency(TARGETS[32], divider_bench.WINDOW))
    run = divider_bench.window(ngspice.prepare(folder), corner, case)
    return run["read"] / run["expected"]


def plant_parameters(corner, results, pump, bias_settle, count_keep=1.0):
    vdd = corner.vdd
    volts, current = pump
    lows, highs, gains = [], [], {}
    for mode, result in results.items():
        band = result.lock[32][0]
        curve = result.curves[band]
        usable = np.abs(curve.gain()) >= USABLE_GAIN
        if not usable.any():
            raise MeasurementError(f"no usable tuning range in band {band}, {mode} mode")
        inside = np.nonzero(usable)[0]
        lows.append(float(curve.vtune[inside[0]]))
        highs.append(float(curve.vtune[inside[-1]]))
        span = slice(inside[0], inside[-1] + 1)
        gains[mode] = float(np.polyfit(curve.vtune[span], curve.frequency[span], 1)[0])
    hardened = results["hardened"]
    r, c1, c2, branches = filter_at(hardened.filters, vdd / 2)
    cv = sum(capacitance for _, capacitance in branches)
    return {
        "vdd": vdd,
        "reference_hz": REFERENCE,
        "band_hz": {mode: [float(value) for value in result.table] for mode, result in results.items()},
        "kvco_hz_per_v": gains,
        "tuning_low_v": max(lows),
        "tuning_high_v": min(highs),
        "icp_a": float(np.interp(vdd / 2, volts, current)),
        "r_ohm": r,
        "c1_f": c1,
        "c2_f": c2 + cv,         # the plant takes the varactor node as part of C2
        "preset_v": {mode: result.preset_v for mode, result in results.items()},
        "preset_time_s": max(result.preset_time for result in results.values()),
        "bias_settle_s": bias_settle,
        "count_keep": count_keep,
    }


def sequence_times(parameters_path):
    """Lock and relock times from the controller's own sequence around this corner's plant."""
    missing = [os.path.relpath(path, ROOT) for path in (LOGIC, PLANT) if not path.exists()]
    if missing:
        raise MeasurementError(f"{' and '.join(missing)} not found, so lock and relock can't be run")
    done = subprocess.run([sys.executable, str(LOGIC), "--sequence", str(parameters_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise MeasurementError(f"benches/logic.py --sequence exited {done.returncode}: {done.stderr.strip()[-300:]}")
    found = dict(re.findall(r"^(lock_time_us|relock_time_us)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.MULTILINE))
    if set(found) != {"lock_time_us", "relock_time_us"}:
        raise MeasurementError("benches/logic.py --sequence printed no lock_time_us or relock_time_us")
    return {name: float(value) for name, value in found.items()}


def main():
    started = time.time()
    corner = Corner.from_environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    root = ngspice.prepare(corner.folder)
    vdd = corner.vdd
    figures, failures = {}, []

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool, \
            concurrent.futures.ThreadPoolExecutor(max_workers=2) as modes:
        hardened_job = modes.submit(run_mode, corner, "hardened", pool)
        fallback_job = modes.submit(run_mode, corner, "fallback", pool)
        pump_job = pool.submit(measure_pump, corner, root / "pump", vdd / 2)
        pfd_job = pool.submit(measure_pfd, corner, root / "pfd")
        bias_job = pool.submit(ngspice.run, ngspice.prepare(root / "bias"), "bias", bias_deck("bias", corner))
        count_job = pool.submit(count_share, corner, root / "count")
        hardened = hardened_job.result()
        WELL_GAIN["hardened"] = hardened.sensitivity.well_hz_per_v
        band, vtune, _ = hardened.lock[32]
        period = 1 / hardened.curves[band].frequency_at(vtune)
        text, kicks, stop = isf_deck("isf", corner, band, vtune, period)
        isf_job = pool.submit(ngspice.run, ngspice.prepare(root / "isf"), "isf", text)
        results = {"hardened": hardened, "fallback": fallback_job.result()}
        volts, current, pump_frequency, pump_psd = pump_job.result()
        widths, delay, pfd_slope = pfd_job.result()
        bias = bias_job.result()
        isf = isf_job.result()
        try:
            share = count_job.result()
        except (ngspice.SimulationError, waveform.WaveformError) as error:
            failures.append(f"count share: {error}")
            share = None

    # Block figures
    pump = (volts, current)
    duty = sum(widths) / PERIOD
    figures["icp_ua"] = float(np.interp(vdd / 2, volts, current)) * 1e6
    figures["icp_low_ua"] = float(np.interp(PUMP_EDGE, volts, current)) * 1e6
    figures["icp_high_ua"] = float(np.interp(vdd - PUMP_EDGE, volts, current)) * 1e6
    figures["pump_on_ps"] = sum(widths) * 1e12
    figures["pfd_delay_ps"] = delay * 1e12
    for mode, result in results.items():
        tag = "" if mode == "hardened" else "fallback_"
        r, c1, c2, branches = filter_at(result.filters, vdd / 2)
        (rv, cv), (rp, cp) = branches
        figures[f"{tag}r_kohm"] = r / 1e3
        figures[f"{tag}c1_pf"] = c1 * 1e12
        figures[f"{tag}c2_pf"] = c2 * 1e12
        figures[f"{tag}varactor_node_kohm"] = rv / 1e3
        figures[f"{tag}varactor_node_pf"] = cv * 1e12
        figures[f"{tag}parasitic_branch_kohm"] = rp / 1e3
        figures[f"{tag}parasitic_branch_pf"] = cp * 1e12
        figures[f"{tag}band_fit_residual_mhz"] = result.fit_residual / 1e6
        for modulus, (band, vtune, gain) in result.lock.items():
            figures[f"{tag}band_{modulus}"] = band
            figures[f"{tag}lock_vtune_{modulus}_v"] = vtune
            figures[f"{tag}kvco_{modulus}_mhz_per_v"] = gain / 1e6
        s = result.sensitivity
        figures[f"{tag}pushing_fast_mhz_per_v"] = s.supply_hz_per_v / 1e6
        figures[f"{tag}tail_mhz_per_ma"] = s.tail_hz_per_a / 1e9
        figures[f"{tag}gate_bias_mhz_per_v"] = s.gate_hz_per_v / 1e6
        if mode == "hardened":
            figures["well_mhz_per_v"] = s.well_hz_per_v / 1e6
        if s.buffer_error:
            failures.append(f"{mode} sensitivity, {s.buffer_error}")
        else:
            figures[f"{tag}buffer_ps_per_mv"] = s.buffer_s_per_v * 1e9
        figures[f"{tag}sensitivity_fit_mhz"] = result.sensitivity_residual / 1e6
        figures[f"{tag}preset_v"] = result.preset_v
        figures[f"{tag}preset_time_us"] = result.preset_time * 1e6

    # Phase margin over every gain the loop can lock at
    candidates = []
    for mode, result in results.items():
        for modulus in TARGETS:
            band, vtune, _ = result.lock[modulus]
            for point in margin_points(result.curves[band], vtune, vdd):
                candidates.append((loop_at(result, modulus, point, pump, delay), mode, point))
    margin, loop = model.worst_margin(candidate[0] for candidate in candidates)
    _, mode, point = next(candidate for candidate in candidates if candidate[0] is loop)
    modulus = loop.modulus
    figures["phase_margin_deg"] = margin
    figures["phase_margin_kvco_mhz_per_v"] = loop.kvco_hz_per_v / 1e6
    figures["phase_margin_vtune_v"] = point
    figures["phase_margin_modulus"] = modulus
    figures["phase_margin_hardened"] = int(mode == "hardened")
    figures["phase_margin_continuous_deg"] = model.continuous_phase_margin_deg(loop)
    figures["crossover_mhz"] = model.crossover_hz(loop) / 1e6

    # Impulse sensitivity of the tank
    try:
        phases, shifts = impulse_sensitivity(isf, kicks, stop)
        isf_rms, isf_mean = rms_over_cycle(phases, shifts)
        figures["isf_rms_rad_per_fc"] = isf_rms * 1e-15
        figures["isf_mean_rad_per_fc"] = isf_mean * 1e-15
        figures["isf_kicks"] = phases.size
    except waveform.WaveformError as error:
        failures.append(f"impulse sensitivity: {error}")
        isf_rms = None

    # Random and ripple jitter at the 6.4 GHz lock point of each mode
    coil = coil_values(corner.netlist)
    for mode, result in results.items():
        band, vtune, gain = result.lock[32]
        loop = loop_at(result, 32, vtune, pump, delay)
        if isf_rms is not None:
            rms = jitter(result, loop, (pump_frequency, pump_psd), duty, isf_rms, coil, pfd_slope, temperature)
            figures[f"rj_{mode}_ps"] = rms["total"] * 1e12
            for source, value in rms.items():
                if source != "total":
                    figures[f"rj_{mode}_{source}_ps"] = value * 1e12
        if result.sensitivity.buffer_error:
            failures.append(f"{mode} ripple jitter: no buffer delay to add")
            continue
        total, oscillator, buffer, pushing = ripple_jitter(result, loop)
        tag = "" if mode == "hardened" else "fallback_"
        if mode == "hardened":
            figures["dj_ripple_ps"] = total * 1e12
        else:
            figures["fallback_dj_ripple_ps"] = total * 1e12
        figures[f"{tag}dj_oscillator_ps"] = oscillator * 1e12
        figures[f"{tag}dj_buffer_ps"] = buffer * 1e12
        figures[f"{tag}pushing_20mhz_mhz_per_v"] = pushing / 1e6

    # Start-up figures and the controller's sequence
    try:
        figures["bias_tank_uv"] = tank_still(bias) * 1e6
        settle = bias_settling(bias)
        figures["bias_settle_us"] = settle * 1e6
    except (MeasurementError, waveform.WaveformError) as error:
        failures.append(f"bias run: {error}")
        settle = None
    if share is not None:
        figures["count_share"] = share
    if share is not None and settle is not None:
        parameters = plant_parameters(corner, results, pump, settle, share)
        path = corner.folder / "plant_parameters.json"
        path.write_text(json.dumps(parameters, indent=1))
        try:
            figures.update(sequence_times(path))
        except (MeasurementError, subprocess.TimeoutExpired) as error:
            failures.append(f"lock and relock: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["model_cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["model_wall_s"] = time.time() - started
    print("# random jitter is an estimate from .noise and the impulse sensitivity function, through the model")
    ngspice.finish(figures, failures)


if __name__ == "__main__":
    main()
