#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import deck, ngspice, waveform  # noqa: E402
from dayguard.corner import Corner  # noqa: E402

SOURCE_OHMS = 130           # each side: the tank's parallel loss, 261 ohm differential (Q = 11, 0.6 nH, 6.3 GHz)
COMMON_MODE = 0.45          # oscillator outputs sit near the centre tap
NOMINAL = 0.5               # single-ended amplitude, the 1 V peak differential budget of the oscillator
SMALL = 0.15                # single-ended amplitude, the divider's earlier small case
HALF = 0.075                # single-ended amplitude, half the oscillator's least settled swing with the bank allowance
TOP = 6.6e9                 # top of the chosen band with margin, the highest the counters see
RELEASE = 1e-9
COUNT_FROM = 6e-9
STOP = 36e-9
MARGIN = 1e-9               # feedback edges this close to the end are not counted
STEPS_PER_CYCLE = 50
SAVED = "v(outp) v(outn) v(fb) i(vsupa) i(vsupd)"
FULL_SPEED = ("tt", "ff")   # processes at which 7.2 GHz must count; at ss only the frequencies the loop visits
CALIBRATION_CLOCK_LOAD = "9f"   # cal_count's clock inverter and 60 um of wire, still once div_rst falls

# CALIBRATION COUNT
# The input lies half a count above a whole count in the gate, so a correct count reads half a count from the
# expected count at any gate phase, and one lost or gained reads one and a half off.
BITS = 11
COUNT_PORTS = " ".join(f"cnt{bit}" for bit in range(BITS))
WINDOW = 64 / 200e6         # the controller's gate, 64 reference cycles
SHORT_WINDOW = 10e-9
GATE_EDGE = 50e-12
GATE_AT = 3e-9              # prescaler and converters running
CHAIN_GATE_AT = COUNT_FROM  # the prescaler started from its balanced point runs evenly only after 4 ns at ss
SETTLED_AFTER = 10e-9       # ripple through the eleven stages, read before the controller does
READ_AFTER = 20e-9          # the controller reads two of its 10 ns cycles after the gate falls
CHAIN_READ = 2e-9           # the whole chain's read window, kept short for its run time
TAIL = 0.5e-9               # run past the read window, which starts from the gate edge's midpoint
COUNT_STEPS_PER_CYCLE = 10  # logic levels only, the count needs no frequency precision
REPEAT_WINDOW = 40e-9
REPEAT_GAP = 30e-9          # the controller's read and its next cycle before another window on the same code
CLOCK_EDGE = 30e-12
CLOCK_OHMS = 50


def offset_frequency(frequency, window):
    """Input frequency half a prescaler count above frequency over the window, the prescaler dividing by 2."""
    return frequency + 2 * 0.5 / window


def chain_case():
    """Name, input frequency and amplitude of the whole chain's short count."""
    return ("chain_6g4", offset_frequency(6.4e9, SHORT_WINDOW), SMALL)


def count_cases():
    """Name and input frequency of the long counts of cal_count alone: 6.4 GHz, and 7.0 GHz that the top band reaches."""
    return [("window_6g4", offset_frequency(6.4e9, WINDOW)), ("window_7g0", offset_frequency(7.0e9, WINDOW))]


def cases(small=SMALL, half=HALF):
    """Name, input frequency, single-ended amplitude and modulus of each counted case."""
    found = []
    for modulus in (31, 32):
        found += [(f"top_{modulus}", TOP, small, modulus), (f"6g2_small_{modulus}", 6.2e9, small, modulus),
                  (f"6g4_small_{modulus}", 6.4e9, small, modulus), (f"6g2_{modulus}", 6.2e9, NOMINAL, modulus),
                  (f"6g4_{modulus}", 6.4e9, NOMINAL, modulus), (f"7g2_{modulus}", 7.2e9, NOMINAL, modulus),
                  (f"half_top_{modulus}", TOP, half, modulus), (f"half_6g2_{modulus}", 6.2e9, half, modulus),
                  (f"half_6g4_{modulus}", 6.4e9, half, modulus)]
    return found


def half_swing(name):
    """Whether a case runs at half the oscillator's least swing, which divider_half_swing judges apart."""
    return name.startswith("half_")


def period_errors(counts, modulus, expected):
    """Periods whose count is not the modulus, plus each period missing from a divider that stopped or slowed."""
    return waveform.count_errors(counts, modulus) + max(0, expected - len(counts))


def counted(name, process):
    """Whether a case enters count_errors: 7.2 GHz is required at tt and ff only, and the half-swing cases count
    apart."""
    return not half_swing(name) and (not name.startswith("7g2") or process in FULL_SPEED)


def oscillator_source(frequency, amplitude):
    return ["* OSCILLATOR: SINE THROUGH THE TANK'S PARALLEL LOSS",
            f"vsrcp srcp 0 sin({COMMON_MODE} {amplitude} {frequency:.6e} 0 0 0)",
            f"vsrcn srcn 0 sin({COMMON_MODE} {amplitude} {frequency:.6e} 0 0 180)",
            f"rsrcp srcp outp {SOURCE_OHMS}",
            f"rsrcn srcn outn {SOURCE_OHMS}",
            ""]


def tank_and_fb_loads():
    return ["cwoutp outp 0 8f", "cwoutn outn 0 8f", "xbuf vbuf 0 outp outn vbuf clk_out clk_out_b out_buffer",
            "cload clk_out 0 50f", "cload_b clk_out_b 0 50f", "cwfb fb 0 4f"]


def divider_deck(name, corner, frequency, amplitude, modulus, stop=STOP, saved=SAVED, nodeset=None, start=None):
    """The divider from the oscillator's source. nodeset guides the operating point, and start gives the initial
    conditions of a transient that starts by uic instead of from an operating point."""
    vdd = corner.vdd
    lines = [f"divider {name}", *deck.includes(corner, ("divider.inc",)),
             f".include {ROOT / 'blocks' / 'out_buffer.sp'}", "",
             *deck.supplies(vdd, ()), f"vsupb vbuf 0 {vdd}",
             *deck.controls({"s_sel": int(modulus == 32)}, vdd, {"div_rst": (RELEASE, 1, 0)}),
             *oscillator_source(frequency, amplitude),
             "* LOADS AS IN THE PLL: WIRE, OUTPUT BUFFER INTO 50 FF, PFD FLOP ON FB",
             *tank_and_fb_loads(),
             "xfbload fbq fbqn fb vbench vbench vbench 0 sg13g2_dfrbp_1",
             "",
             f"cckw ckw 0 {CALIBRATION_CLOCK_LOAD}",
             "",
             "xdiv vdda vddd 0 outp outn s_sel div_rst fb ckw divider",
             *(f".nodeset v({node})={value:.9g}" for node, value in (nodeset or {}).items()),
             *(f".ic v({node})={value:.9g}" for node, value in (start or {}).items())]
    if stop is None:
        analysis = [".options method=trap", ".control", "set filetype=binary", "op", f"write {name}.raw all",
                    ".endc", ".end", ""]
    else:
        analysis = deck.transient(name, stop, 1 / frequency / STEPS_PER_CYCLE, saved, uic=start is not None)
    return "\n".join(lines + analysis)


def gate_source(vdd, window, at=GATE_AT, gaps=()):
    """cal_gate through 1 kohm, opened at at for the window, and again for the window after each gap."""
    points = [(0.0, 0.0)]
    for gap in (0.0, *gaps):
        at += gap
        points += [(at, 0.0), (at + GATE_EDGE, vdd), (at + window, vdd), (at + window + GATE_EDGE, 0.0)]
        at += window
    return ["* CAL_GATE THROUGH 1 KOHM", f"vcal_gate cal_gate_drive 0 {deck.pwl(points)}",
            "rcal_gate cal_gate_drive cal_gate 1k", ""]


def count_loads():
    return ["* LOADS AS IN THE PLL: WIRE AND THE CONTROLLER'S INPUTS, TWO FLOP CLOCKS ON WD", "cwd wd 0 10f",
            *(f"ccnt{bit} cnt{bit} 0 6f" for bit in range(BITS)), ""]


def analog_start(point):
    """Initial conditions for the chain: the tank, prescaler and output buffer nodes from the divider's own
    operating point. The prescaler's input bias settles through 20 kohm and would take most of the gate otherwise."""
    analog = ("outp", "outn", "clk_out", "clk_out_b", "xdiv.xprescaler.", "xbuf.")
    return {node: value for node, value in point.items() if node.startswith(analog)}


def chain_lines(title, corner, frequency, amplitude, div_rst, gate, start):
    """Prescaler, counter and cal_count from the oscillator's source with their loads, started with uic from the nodes
    in start and every other node at 0 V."""
    vdd = corner.vdd
    return [title, *deck.includes(corner, ("divider.inc",)),
            f".include {ROOT / 'blocks' / 'out_buffer.sp'}", "",
            *deck.supplies(vdd, ()), f"vsupb vbuf 0 {vdd}",
            *div_rst, *gate,
            *oscillator_source(frequency, amplitude),
            # fb is held by div_rst, so its flop would only add devices
            "* LOADS AS IN THE PLL: WIRE, OUTPUT BUFFER INTO 50 FF, WIRE ON FB AND CKW",
            *tank_and_fb_loads(),
            "cwckw ckw 0 5f",
            *count_loads(),
            "xdiv vdda vddd 0 outp outn s_sel div_rst fb ckw divider",
            f"xcal vddd 0 ckw div_rst cal_gate wd {COUNT_PORTS} cal_count",
            *(f".ic v({node})={value:.9g}" for node, value in start.items())]


def chain_deck(name, corner, frequency, amplitude, saved, start):
    """The chain with div_rst high from RELEASE and the gate open for SHORT_WINDOW."""
    vdd = corner.vdd
    stop = CHAIN_GATE_AT + SHORT_WINDOW + SETTLED_AFTER + CHAIN_READ + TAIL
    lines = chain_lines(f"calibration chain {name}", corner, frequency, amplitude,
                        deck.controls({"s_sel": 1}, vdd, {"div_rst": (RELEASE, 0, 1)}),
                        gate_source(vdd, SHORT_WINDOW, CHAIN_GATE_AT), start)
    # No operating point: with cal_count beside the divider Newton did not converge at tt or ff. Every state that the
    # read depends on is forced while div_rst is low and again by the gate's own clear, so where the logic powers up
    # does not matter.
    lines += deck.transient(name, stop, 1 / frequency / COUNT_STEPS_PER_CYCLE, saved, uic=True)
    return "\n".join(lines), stop


def repeat_deck(name, corner, frequency, amplitude, saved, start):
    """The chain with div_rst high from the start and two gates of REPEAT_WINDOW, REPEAT_GAP apart, as the search
    opens them on one code. Nothing clears the count before the first gate, so it starts from where the logic
    powers up."""
    vdd = corner.vdd
    stop = CHAIN_GATE_AT + 2 * REPEAT_WINDOW + REPEAT_GAP + SETTLED_AFTER + CHAIN_READ + TAIL
    lines = chain_lines(f"calibration repeat {name}", corner, frequency, amplitude,
                        deck.controls({"s_sel": 1, "div_rst": 1}, vdd),
                        gate_source(vdd, REPEAT_WINDOW, CHAIN_GATE_AT, (REPEAT_GAP,)), start)
    lines += deck.transient(name, stop, 1 / frequency / COUNT_STEPS_PER_CYCLE, saved, uic=True)
    return "\n".join(lines), stop


def window_deck(name, corner, clock, saved):
    """cal_count alone on a clock at the prescaler's rate, through 50 ohm and a kit buffer, gate open for WINDOW."""
    vdd = corner.vdd
    period = 1 / clock
    stop = GATE_AT + WINDOW + READ_AFTER + TAIL
    lines = [f"calibration count {name}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ngspice.stdcell_netlist()}", "",
             *deck.supplies(vdd, ()),
             *deck.controls({"div_rst": 1}, vdd), *gate_source(vdd, WINDOW),
             "* PRESCALER'S RATE THROUGH 50 OHM AND A KIT BUFFER",
             f"vclock clock_drive 0 pulse(0 {vdd} 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
             f"{period / 2 - CLOCK_EDGE:.6e} {period:.6e})",
             f"rclock clock_drive clock_in {CLOCK_OHMS}",
             "xclockbuf ckw clock_in vbench 0 sg13g2_buf_2",
             "cwckw ckw 0 5f",
             "",
             *count_loads(),
             f"xcal vddd 0 ckw div_rst cal_gate wd {COUNT_PORTS} cal_count",
             *deck.transient(name, stop, period / COUNT_STEPS_PER_CYCLE, saved)]
    return "\n".join(lines), stop


def operating_point(folder, corner, modulus, nodeset=None):
    """Node voltages at t = 0 of every count deck of one modulus.

    Both sine sources start at their common mode, so the cases of one modulus share one operating point. It takes
    gmin and source stepping, about 4 CPU-seconds at tt, so it is found once, and each case starts from it by uic.
    At ff with slow passives a count deck given it only as a nodeset found no operating point of its own.
    """
    name = f"op_{modulus}"
    vectors = ngspice.run(folder, name, divider_deck(name, corner, TOP, SMALL, modulus, stop=None, nodeset=nodeset))
    # device-internal nodes of the compact models can't be named in a nodeset
    return {key[2:-1]: float(value[0]) for key, value in vectors.items() if key.startswith("v(") and "#" not in key}


def count(folder, corner, case, saved=SAVED, start=None):
    name, frequency, amplitude, modulus = case
    vectors = ngspice.run(folder, name, divider_deck(name, corner, frequency, amplitude, modulus, saved=saved,
                                                     start=start))
    t = vectors["time"]
    osc = waveform.crossings(t, vectors["v(outp)"] - vectors["v(outn)"], 0.0)
    fb = waveform.crossings(t, vectors["v(fb)"], corner.vdd / 2)
    fb = fb[(fb >= COUNT_FROM) & (fb <= STOP - MARGIN)]
    try:
        counts = waveform.cycle_counts(osc, fb)
    except waveform.WaveformError:
        counts = np.array([], dtype=int)
    errors = period_errors(counts, modulus, int((STOP - MARGIN - COUNT_FROM) * frequency / modulus) - 1)
    power = {}
    rise = None
    if name == "6g4_32":
        rise = waveform.rise_time(t, vectors["v(fb)"], corner.vdd, COUNT_FROM) * 1e12
        window = (COUNT_FROM, STOP)
        power = {supply: waveform.mean_power(t, -vectors[f"i(vsup{supply})"], corner.vdd, *window) * 1e3
                 for supply in ("a", "d")}
    return dict(counts=counts, errors=errors, power=power, rise=rise)


# CALIBRATION MEASUREMENTS

def gate_pulses(t, v, vdd, after=0.0):
    """Rise and fall of each gate pulse at vdd/2, from after on."""
    rise = waveform.crossings(t, v, vdd / 2, "rise")
    fall = waveform.crossings(t, v, vdd / 2, "fall")
    rise, fall = rise[rise > after], fall[fall > after]
    if rise.size != fall.size or np.any(fall <= rise):
        raise waveform.WaveformError(f"{rise.size} rising and {fall.size} falling gate edges, whole pulses wanted")
    return [(float(opened), float(closed)) for opened, closed in zip(rise, fall)]


def gate_edges(t, v, vdd, after=0.0):
    """Rise and fall of the one gate pulse at vdd/2, from after on."""
    pulses = gate_pulses(t, v, vdd, after)
    if len(pulses) != 1:
        raise waveform.WaveformError(f"{len(pulses)} gate pulses, one wanted")
    return pulses[0]


def expected_count(clock_edges, opened, closed, prescale=1):
    """Clock cycles in the gate from the clock's own mean period, over prescale."""
    edges = np.asarray(clock_edges, dtype=float)
    inside = edges[(edges >= opened) & (edges <= closed)]
    if inside.size < 3:
        raise waveform.WaveformError(f"{inside.size} clock edges inside the gate")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    return (closed - opened) / period / prescale


def excess_error(read, expected):
    """Whole counts by which a read lies beyond the half count that the gate's phase allows."""
    return max(0, round(abs(read - expected) - 0.5))


def decode_count(t, bits, vdd, start, stop):
    """Count on bits (least significant first) at vdd/2, which must hold one value at every sample from start to stop.

    A bit between 25% and 75% of vdd at any of those samples is not a logic level and fails.
    """
    t = np.asarray(t, dtype=float)
    if not bits:
        raise waveform.WaveformError("no count bits")
    waveform.require_span(t, start, stop, "count")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise waveform.WaveformError("fewer than 2 samples in the read window")
    value = np.zeros(np.count_nonzero(inside), dtype=int)
    for bit, v in enumerate(bits):
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise waveform.WaveformError(f"bit {bit} has {v.size} samples, time {t.size}")
        level = v[inside] / vdd
        if np.any((level > 0.25) & (level < 0.75)):
            raise waveform.WaveformError(f"bit {bit} is between logic levels in the read window")
        value += (level > 0.5).astype(int) << bit
    if np.any(value != value[-1]):
        raise waveform.WaveformError(f"the count changes from {value[0]} to {value[-1]} in the read window")
    return int(value[-1])


def mean_period(t, v, level, start, least=3):
    """Mean period of the rising edges after start; a period more than 5% off the median fails."""
    rise = waveform.crossings(t, v, level, "rise")
    rise = rise[rise >= start]
    if rise.size < least:
        raise waveform.WaveformError(f"{rise.size} rising edges after {start:.4g} s, at least {least} wanted")
    periods = np.diff(rise)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.05):
        raise waveform.WaveformError("uneven periods")
    return float(np.mean(periods))


def last_edge(t, bits, vdd, start):
    """Time from start to the last crossing of vdd/2 by any bit, or 0 if none crosses."""
    last = start
    for v in bits:
        edges = np.concatenate([waveform.crossings(t, v, vdd / 2, edge) for edge in ("rise", "fall")])
        edges = edges[edges >= start]
        if edges.size:
            last = max(last, float(edges.max()))
    return last - start


def read_count(vectors, vdd, clock_edges, prescale, read_for=READ_AFTER - SETTLED_AFTER, after=0.0):
    """Count read after the gate, count expected from the clock, and the ripple's settling time after the gate."""
    t = vectors["time"]
    opened, closed = gate_edges(t, vectors["v(cal_gate)"], vdd, after)
    expected = expected_count(clock_edges, opened, closed, prescale)
    bits = [vectors[f"v(cnt{bit})"] for bit in range(BITS)]
    read = decode_count(t, bits, vdd, closed + SETTLED_AFTER, closed + SETTLED_AFTER + read_for)
    return read, expected, last_edge(t, bits, vdd, closed)


COUNT_SAVED = "v(cal_gate) v(wd) v(ckw) " + " ".join(f"v(cnt{bit})" for bit in range(BITS))


def high_fraction(t, v, level, start, stop):
    """Mean share of each period that v spends above level, over the whole periods from start to stop."""
    inside = (t >= start) & (t <= stop)
    duty = waveform.duty_cycles(t[inside], v[inside], level)
    if duty.size < 2:
        raise waveform.WaveformError(f"{duty.size} whole periods from {start:.4g} to {stop:.4g} s, at least 2 wanted")
    return float(np.mean(duty))


def steady_clock(t, v, level, start, stop, period):
    """Fail unless every period of v from start to stop lies within 5% of period."""
    rise = waveform.crossings(t, v, level, "rise")
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < 3:
        raise waveform.WaveformError(f"{rise.size} clock edges from {start:.4g} to {stop:.4g} s, at least 3 wanted")
    if np.any(np.abs(np.diff(rise) / period - 1) > 0.05):
        raise waveform.WaveformError(f"clock not steady from {start:.4g} to {stop:.4g} s")


def half_period_cycles(t, v, level, clock_period, after=0.0):
    """Clock cycles from the first rise of v after after to its next fall."""
    rise = waveform.crossings(t, v, level, "rise")
    rise = rise[rise > after]
    if rise.size < 1:
        raise waveform.WaveformError("no rising edge")
    fall = waveform.crossings(t, v, level, "fall")
    fall = fall[fall > rise[0]]
    if fall.size < 1:
        raise waveform.WaveformError("no falling edge after the first rise")
    return float((fall[0] - rise[0]) / clock_period)


def chain(folder, corner, point, case=None, saved=COUNT_SAVED):
    name, frequency, amplitude = case or chain_case()
    text, stop = chain_deck(name, corner, frequency, amplitude, f"v(outp) v(outn) {saved}", analog_start(point))
    started = time.time()
    vectors = ngspice.run(folder, name, text)
    wall = time.time() - started
    t = vectors["time"]
    vdd = corner.vdd
    clock_period = 2 / frequency

    # start-up over before the gate opens: ckw steady and the count cleared by div_rst
    before = (CHAIN_GATE_AT - 1e-9, CHAIN_GATE_AT)
    steady_clock(t, vectors["v(ckw)"], vdd / 2, *before, clock_period)
    bits = [vectors[f"v(cnt{bit})"] for bit in range(BITS)]
    if decode_count(t, bits, vdd, *before) != 0:
        raise waveform.WaveformError("the count is not cleared before the gate opens")

    osc = waveform.crossings(t, vectors["v(outp)"] - vectors["v(outn)"], 0.0)
    # the uic start kicks cal_gate through the synchroniser's gate capacitance at t = 0
    read, expected, settle = read_count(vectors, vdd, osc, 2, CHAIN_READ, RELEASE)
    duty = high_fraction(t, vectors["v(ckw)"], vdd / 2, CHAIN_GATE_AT, CHAIN_GATE_AT + SHORT_WINDOW)
    # wd is cleared while div_rst is low, so its first high half is the first whole half period in the run
    try:
        wd_half, wd_failure = half_period_cycles(t, vectors["v(wd)"], vdd / 2, clock_period, RELEASE), None
    except waveform.WaveformError as error:
        wd_half, wd_failure = None, f"{name}: wd, {error}"
    return dict(name=name, read=read, expected=expected, settle=settle, wall=wall, ckw_high=duty,
                wd_half_cycles=wd_half, wd_failure=wd_failure)


def edges_between(edges, opened, closed):
    return int(np.count_nonzero((edges >= opened) & (edges <= closed)))


def repeat_case():
    """Name, input frequency and amplitude of the two windows on one code."""
    return ("repeat_6g4", offset_frequency(6.4e9, REPEAT_WINDOW), SMALL)


def repeat(folder, corner, point, saved=COUNT_SAVED):
    name, frequency, amplitude = repeat_case()
    text, stop = repeat_deck(name, corner, frequency, amplitude, saved, analog_start(point))
    started = time.time()
    vectors = ngspice.run(folder, name, text)
    wall = time.time() - started
    t = vectors["time"]
    vdd = corner.vdd
    ckw = vectors["v(ckw)"]
    steady_clock(t, ckw, vdd / 2, CHAIN_GATE_AT - 1e-9, CHAIN_GATE_AT, 2 / frequency)
    edges = waveform.crossings(t, ckw, vdd / 2, "rise")
    bits = [vectors[f"v(cnt{bit})"] for bit in range(BITS)]
    # the uic start kicks cal_gate through the synchroniser's gate capacitance at t = 0
    pulses = gate_pulses(t, vectors["v(cal_gate)"], vdd, 1e-9)
    if len(pulses) != 2:
        raise waveform.WaveformError(f"{name}: {len(pulses)} gate pulses, two wanted")
    windows = []
    for opened, closed in pulses:
        read = decode_count(t, bits, vdd, closed + SETTLED_AFTER, closed + SETTLED_AFTER + CHAIN_READ)
        windows.append((read, edges_between(edges, opened, closed)))
    return dict(name=name, windows=windows, wall=wall)


def window(folder, corner, case, saved=COUNT_SAVED):
    name, frequency = case
    clock = frequency / 2
    text, stop = window_deck(name, corner, clock, saved)
    started = time.time()
    vectors = ngspice.run(folder, name, text)
    wall = time.time() - started
    t = vectors["time"]
    edges = waveform.crossings(t, vectors["v(ckw)"], corner.vdd / 2)
    read, expected, settle = read_count(vectors, corner.vdd, edges, 1)
    period = mean_period(t, vectors["v(wd)"], corner.vdd / 2, GATE_AT)
    return dict(name=name, read=read, expected=expected, settle=settle, wd_period=period, wd_cycles=period * clock,
                wall=wall)


def collect(futures):
    """Results of the calibration runs that finished, and a line for each that could not be measured."""
    runs, failures = [], []
    for future in futures:
        try:
            runs.append(future.result())
        except (ngspice.SimulationError, waveform.WaveformError) as error:
            failures.append(str(error))
    return runs, failures


def main():
    parser = argparse.ArgumentParser(description="Divider counts per feedback period")
    parser.add_argument("--case", action="append", help="run only these cases (development)")
    parser.add_argument("--save", default="", help="more vectors to write (development)")
    parser.add_argument("--small", type=float, default=SMALL, help="single-ended amplitude of the small cases (development)")
    parser.add_argument("--half", type=float, default=HALF, help="single-ended amplitude of the half-swing cases (development)")
    arguments = parser.parse_args()
    started = time.time()
    corner = Corner.from_environment()
    folder = ngspice.prepare(corner.folder)
    process = os.environ.get("SIGNOFF_PROCESS", corner.name)
    wanted = lambda name: not arguments.case or name in arguments.case  # noqa: E731
    chosen = [case for case in cases(arguments.small, arguments.half) if wanted(case[0])]
    saved = f"{SAVED} {arguments.save}"
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        # the long counts go first, because they are the longest runs
        counting = [pool.submit(window, folder, corner, case) for case in count_cases() if wanted(case[0])]
        # N = 32 starts from the point of N = 31, because alone it found none at ff with slow passives
        moduli = sorted({case[3] for case in chosen})
        points = {}
        for modulus in moduli:
            points[modulus] = operating_point(folder, corner, modulus, points.get(moduli[0]))
        chained, repeated = [], []
        if wanted(chain_case()[0]) or wanted(repeat_case()[0]):
            point = points[moduli[0]] if moduli else operating_point(folder, corner, 31)
        if wanted(repeat_case()[0]):
            repeated.append(pool.submit(repeat, folder, corner, point))
        if wanted(chain_case()[0]):
            chained.append(pool.submit(chain, folder, corner, point))
        runs = pool.map(lambda case: count(folder, corner, case, saved, points[case[3]]), chosen)
        results = dict(zip((case[0] for case in chosen), runs))
        calibrated, failures = collect(counting)
        whole, chain_failures = collect(chained)
        repeats, repeat_failures = collect(repeated)
    figures = {"count_errors": sum(result["errors"] for name, result in results.items() if counted(name, process)),
               "half_swing_errors": sum(result["errors"] for name, result in results.items() if half_swing(name))}
    for name, result in results.items():
        counts = result["counts"]
        figures[f"errors_{name}"] = result["errors"]
        if counts.size:
            figures[f"count_min_{name}"] = int(counts.min())
            figures[f"count_max_{name}"] = int(counts.max())
        if result["rise"] is not None:
            figures["fb_rise_ps"] = result["rise"]
        if result["power"]:
            figures["prescaler_power_mw"] = result["power"]["a"]
            figures["counter_power_mw"] = result["power"]["d"]
    # A calibration run that fails leaves its error figure out, so its row is not measured, while the divider's own
    # counts are still given.
    if calibrated and not failures:
        figures["cal_count_error"] = max(excess_error(run["read"], run["expected"]) for run in calibrated)
    if whole and not chain_failures:
        figures["chain_count_error"] = excess_error(whole[0]["read"], whole[0]["expected"])
    for run in calibrated + whole:
        figures[f"cal_read_{run['name']}"] = run["read"]
        figures[f"cal_expected_{run['name']}"] = run["expected"]
        figures[f"cal_settle_ns_{run['name']}"] = run["settle"] * 1e9
        if "wd_cycles" in run:
            figures[f"wd_cycles_{run['name']}"] = run["wd_cycles"]
        if run["name"] == "window_6g4":
            figures["wd_period_ns"] = run["wd_period"] * 1e9
        if "ckw_high" in run:
            figures["chain_ckw_high_pct"] = run["ckw_high"] * 100
            if run["wd_half_cycles"] is None:
                chain_failures.append(run["wd_failure"])
            else:
                figures["chain_wd_half_cycles"] = run["wd_half_cycles"]
        figures[f"cal_wall_s_{run['name']}"] = run["wall"]
    for run in repeats:
        for order, (read, edges) in zip(("first", "second"), run["windows"]):
            figures[f"repeat_read_{order}"] = read
            figures[f"repeat_ckw_edges_{order}"] = edges
        read, edges = run["windows"][1]
        figures["repeat_count_offset"] = read - edges
        figures[f"cal_wall_s_{run['name']}"] = run["wall"]
    figures["divider_wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures + chain_failures + repeat_failures:
        print(f"not measured, {failure}", file=sys.stderr)


if __name__ == "__main__":
    main()
