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

from dayguard import deck, liberty, ngspice, pump, waveform  # noqa: E402
from dayguard.corner import Corner  # noqa: E402

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
TARGET = 6.4e9
# Band that holds 6.4 GHz near 0.42 V of vtune (see kvco_lock_vtune_v). The tank's capacitors place the band more
# than its transistors do, so the crossings of passives against transistors have their own. In the band of their
# transistors' corner they would lock at 1.25 and -0.75 V.
BANDS = {"tt": 7, "ss": 4, "ff": 10, "slow_fast_passives": 11, "fast_slow_passives": 3}
EDGE_RAMP = 30e-12
HEADROOM = 0.25                         # matched range of the pump from each rail
WORKERS = 4

# Tank drive. The oscillator swings 0.6 to 0.9 V peak differential across the corners, and the largest swing gives
# the largest ripple at twice its frequency, so every corner is driven with 0.9 V through 10 ohm a side. The tank's
# own impedance at 12.8 GHz is that of its capacitors, a few ohms.
TANK_PEAK = 0.45                        # V a side, 0.9 V peak differential
TANK_COMMON = 0.45                      # V, about the centre-tap level
TANK_SOURCE = 10                        # ohm a side

# Static error runs. Each phase offset is held for its number of cycles, and the last USED cycles of each enter the
# straight-line fit. The filter's R and ripple capacitance settle with about 13 ns, so each segment lasts at least
# three of those, and the charge of its last two cycles must agree within SETTLED_CHARGE (about 1 ps of error left).
SEGMENTS = ((0.0, 12), (10e-12, 8))
# A point whose charge has not settled is run once more on this schedule. At ss and -40 C the mid-range point moved
# 0.23 fC in its last cycle at 12 and 8 cycles, and 0.02 fC at 24 and 16, where its error changed by 0.14 ps.
SEGMENTS_LONG = ((0.0, 24), (10e-12, 16))
ENABLE = 2 * PERIOD
USED = 3
SETTLED_CHARGE = 0.2e-15
STATIC_STEP = 10e-12                    # agrees with 3 ps within 0.05 fC a cycle at tt

# At ss and -40 C the reset and late decks find no operating point, and the window deck's comparator trip stops on
# too small a timestep, until every node has a 1e12 ohm shunt. The shunt draws about 1 pA and moves no edge.
SHUNT_OPTIONS = "method=trap rshunt=1e12"

# Up and down currents, vtune held by a source
CURRENT_FIRST = 2e-9
CURRENT_BOTH = 3
CURRENT_PULSE = 2e-9
CURRENT_STEP = 10e-12

# Preset from a discharged filter
PRESET_AT = 10e-9
PRESET_STOP = 3e-6
PRESET_TOLERANCE = 10e-3
PRESET_STEP = 1e-9

# Late events: single cycles of long and short phase error, each followed by quiet cycles
LATE_EVENTS = (2e-9, -2e-9, 0.5e-9, -0.5e-9)
LATE_LONG = 1e-9
LATE_QUIET = 5
LATE_FIRST = 4
LATE_STRETCH = 15e-9
LATE_STEP = 20e-12

# Reset pulse into the controller's feedback watchdog. The tracking run holds each phase of fb against ref for its
# cycles, and then drops one reference edge, so that the count reaches 2 before a reset clears it. Each walk moves fb
# by RESET_WALK a cycle from RESET_WALK_FROM, so that the next edge of fb (fast) or ref (slow) lands in 150 ps steps
# from before the reset to after its release.
RESET_FIRST = 2                         # cycles that may start from a random state
RESET_CASES = ((-1e-9, 2), (-3e-12, 2), (3e-12, 2), (1e-9, 2), (0.0, 3))   # fb's period stays within 4 to 6 ns
RESET_MISSING = -2                      # reference edge left out, counted from the end
RESET_WALK_FROM = 3.2e-9
RESET_WALK = 150e-12
RESET_WALK_STEPS = 11
RESET_STEP = 10e-12
RESET_CELL = "sg13g2_dfrbp_1"
CLEARED = 0.1                           # share of vdd below which a count flop counts as clear

# Window comparators, on a slow triangle of vtune
WINDOW_EDGE = 0.12
WINDOW_RAMP = 20e-6
WINDOW_STEP = 5e-9

# Matching loop, opened at the OTA's input behind the dummy's switch, with both output switches off as in lock
MATCHING_SPAN = 0.15                    # V each side of mid-supply, beside the ends of the matched range
MATCHING_OPENED = ("xm_tg_dummy_n", "xm_tg_dummy_p")

# Oscillator gain
KVCO_STOP = 15e-9
KVCO_SETTLED = 6e-9
KVCO_SPAN = 0.1
KVCO_STEP = 3e-12


# DECKS

def static_deck(name, corner, mode, vtune, band, segments=SEGMENTS):
    """PFD, pump, filter and the oscillator's tuning port near lock, with a schedule of (phase, cycles) segments."""
    vdd = corner.vdd
    vddd = deck.digital_supply(vdd)
    hard, filt = deck.MODES[mode]
    levels = dict(deck.band_levels(band), hard=hard, filt=filt, preset=0)
    offsets = np.concatenate([np.full(cycles, offset) for offset, cycles in segments])
    ref_edges = PERIOD / 2 + np.arange(offsets.size) * PERIOD
    fb_edges = ref_edges + offsets
    stop = ref_edges[-1] + PERIOD / 2 + 0.5e-9
    # The operating point may leave either state flop set. The pump is enabled after two clean cycles, as the
    # controller enables it, so that a random first state never unbalances the matching loop.
    lines = [f"pump near lock {name}", *deck.includes(corner, ()), "",
             *deck.supplies(vdd, ("iref_cp",)), *deck.controls(levels, vddd, {"cp_en": (ENABLE, 0, 1)}),
             *clock_drivers(ref_edges, fb_edges, vddd),
             *tank_drive(),
             "* BLOCKS",
             "xpfd vddd 0 ref fb up upb dn dnb late pfd_reset_b pfd",
             "xcp vdda 0 iref_cp up upb dn dnb cp_en preset hard vtune cp",
             "vfilter vtune filter 0",
             "xlf filter 0 vdda preset loop_filter",
             "xtune vdda 0 outp outn vtune band0 band1 band2 band3 hard filt vco_tune",
             "xwindow vdda vddd 0 vtune vtune_low vtune_high vtune_window",
             "cload_low vtune_low 0 5f",
             "cload_high vtune_high 0 5f",
             "cload_late late 0 5f",
             "cload_reset pfd_reset_b 0 5f",
             *wire_loads(),
             f".ic v(vtune)={vtune:.4f} v(filter)={vtune:.4f} v(xlf.zero)={vtune:.4f}",
             *deck.transient(name, stop, STATIC_STEP, "v(ref) v(fb) v(vtune) i(vfilter)")]
    return "\n".join(lines), ref_edges


def clock_drivers(ref_edges, fb_edges, vdd):
    return ["* REFERENCE AND FEEDBACK THROUGH 50 OHM AND A KIT BUFFER",
            f"vref ref_drive 0 {deck.pwl(deck.clock_points(ref_edges, PERIOD, vdd))}",
            "rref ref_drive ref_in 50",
            "xrefbuf ref ref_in vbench 0 sg13g2_buf_2",
            f"vfb fb_drive 0 {deck.pwl(deck.clock_points(fb_edges, PERIOD, vdd))}",
            "rfb fb_drive fb_in 50",
            "xfbbuf fb fb_in vbench 0 sg13g2_buf_2",
            ""]


def tank_drive():
    return ["* TANK AT THE LOCK FREQUENCY",
            f"vtankp tank_p 0 sin({TANK_COMMON} {TANK_PEAK} {TARGET:.6e} 0 0 0)",
            f"vtankn tank_n 0 sin({TANK_COMMON} {TANK_PEAK} {TARGET:.6e} 0 0 180)",
            f"rtankp tank_p outp {TANK_SOURCE}",
            f"rtankn tank_n outn {TANK_SOURCE}",
            ""]


def wire_loads(feedback=True):
    return ["* WIRE ESTIMATES",
            "cwtune vtune 0 15f",
            *(["cwfb fb 0 4f"] if feedback else []),
            "cwup up 0 2f",
            "cwdn dn 0 2f",
            "cwupb upb 0 2f",
            "cwdnb dnb 0 2f",
            ""]


def current_deck(name, corner, vtune):
    """Pump alone with vtune held by a source, its inputs from kit inverters: both switches on, then up alone."""
    vddd = deck.digital_supply(corner.vdd)
    starts = CURRENT_FIRST + np.arange(CURRENT_BOTH + 1) * PERIOD
    both = [(start, start + CURRENT_PULSE) for start in starts[:-1]]
    alone = [(starts[-1], starts[-1] + CURRENT_PULSE / 2)]
    stop = starts[-1] + PERIOD
    lines = [f"pump currents {name}", *deck.includes(corner, ()), "",
             *deck.supplies(corner.vdd, ("iref_cp",)), *deck.controls(dict(cp_en=1, preset=0, hard=1), vddd),
             "* SWITCH INPUTS THROUGH 50 OHM AND KIT INVERTERS"]
    for signal, pulses, high in (("up", both + alone, True), ("upb", both + alone, False), ("dn", both, True),
                                 ("dnb", both, False)):
        lines += [f"v{signal} {signal}_drive 0 {deck.pwl(pulse_points(pulses, vddd, not high))}",
                  f"r{signal} {signal}_drive {signal}_in 50",
                  f"xinv_{signal} {signal} {signal}_in vddd 0 sg13g2_inv_2"]
    lines += ["", "* BLOCKS",
              "xcp vdda 0 iref_cp up upb dn dnb cp_en preset hard vtune cp",
              f"vhold vtune 0 {vtune:.4f}",
              *wire_loads(feedback=False),
              *deck.transient(name, stop, CURRENT_STEP, "i(vhold) v(xcp.dummy)")]
    return "\n".join(lines), both, alone


def opened_pump():
    """The pump's subcircuit as cp_opened, its matching loop cut where the dummy's switch meets the OTA's input. A
    1 GH choke closes the loop for the operating point and a 1 F capacitor brings in the test signal."""
    lines, opened = [], 0
    for line in (ROOT / "blocks" / "cp.sp").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "cp"]:
            line = " ".join([".subckt", "cp_opened", *fields[2:], "inject"])
        elif fields[:1] == [".ends"]:
            lines += ["lopen plus_return plus 1g", "cinject plus inject 1"]
            line = ".ends cp_opened"
        elif fields[:1] and fields[0] in MATCHING_OPENED:
            if fields[3] != "plus":
                raise waveform.WaveformError(f"{fields[0]} no longer reaches the OTA's input at its source")
            fields[3] = "plus_return"
            line = " ".join(fields)
            opened += 1
        lines.append(line)
    if opened != len(MATCHING_OPENED):
        raise waveform.WaveformError(f"{opened} of the dummy's switch devices found in the pump")
    return lines


def matching_deck(name, corner, points):
    vdd = corner.vdd
    vddd = deck.digital_supply(vdd)
    lines = [f"pump matching loop {name}", *deck.includes(corner, ()), *opened_pump(), "",
             *deck.supplies(vdd, ("iref_cp",)),
             *deck.controls(dict(cp_en=1, preset=0, hard=1, up=0, upb=1, dn=0, dnb=1), vddd),
             f"vhold vtune 0 {points[0]:.4f}",
             "vinject inject 0 dc 0 ac 1",
             "xcp vdda 0 iref_cp up upb dn dnb cp_en preset hard vtune inject cp_opened",
             ".control"]
    for index, vtune in enumerate(points):
        lines += [f"alter vhold dc={vtune:.4f}", "ac dec 50 1e3 1e10", "let ratio = -v(xcp.plus_return)/v(xcp.plus)",
                  f"wrdata {name}_{index}.txt ratio", "setplot const"]
    lines += ["op", f"write {name}.raw v(xcp.dummy)", ".endc", ".end", ""]
    return "\n".join(lines)


def matching(corner, folder, points):
    """Phase margin and crossover of the pump's matching loop at each vtune."""
    name = "matching"
    ngspice.run(folder, name, matching_deck(name, corner, points))
    found = []
    for index in range(len(points)):
        table = np.loadtxt(folder / f"{name}_{index}.txt", ndmin=2)
        if table.shape[1] != 3:
            raise waveform.WaveformError(f"{name}_{index}.txt has {table.shape[1]} columns, 3 wanted")
        found.append(pump.return_margin(table[:, 0], table[:, 1] + 1j * table[:, 2]))
    return found


def pulse_points(pulses, vdd, high):
    """Levels of a pulse train, high (or low) inside each pulse."""
    inside, outside = (vdd, 0.0) if high else (0.0, vdd)
    points = [(0.0, outside)]
    for start, stop in pulses:
        points += [(start, outside), (start + EDGE_RAMP, inside), (stop, inside), (stop + EDGE_RAMP, outside)]
    return points


def currents(corner, folder, vtune):
    """Sink current, and source minus sink current while both switches conduct, with vtune held.

    While both switches conduct, the dummy node carries no current and holds its level, so the matching loop keeps
    the source where it was set and the held source takes only the difference of the two currents.
    """
    name = f"current_{vtune:.3f}".replace(".", "p")
    text, both, alone = current_deck(name, corner, vtune)
    vectors = ngspice.run(folder, name, text)
    t = vectors["time"]
    held = vector(vectors, "i(vhold)", "vhold#branch")

    def mean(start, stop):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 3:
            raise waveform.WaveformError(f"{name}: too few samples between {start:.4g} and {stop:.4g} s")
        return float(np.trapezoid(held[inside], t[inside]) / (t[inside][-1] - t[inside][0]))

    difference = np.mean([mean(stop - 0.9e-9, stop - 0.2e-9) for _, stop in both])
    sink = -mean(alone[0][1] - 0.5e-9, alone[0][1] - 0.1e-9)
    if not sink > 0:
        raise waveform.WaveformError(f"{name}: the sink delivers {sink * 1e6:.1f} uA")
    return sink, sink + float(difference)


# PRESET

def preset_deck(name, corner, band, mode):
    """Pump, filter and tuning port from a discharged filter, preset rising at PRESET_AT, tank still."""
    vdd = corner.vdd
    hard, filt = deck.MODES[mode]
    levels = dict(deck.band_levels(band), hard=hard, filt=filt, cp_en=0, up=0, upb=1, dn=0, dnb=1)
    lines = [f"preset {name}", *deck.includes(corner, ()), "",
             *deck.supplies(vdd, ("iref_cp",)),
             *deck.controls(levels, deck.digital_supply(vdd), {"preset": (PRESET_AT, 0, 1)}),
             "* STILL TANK",
             f"vtankp outp 0 {TANK_COMMON}",
             f"vtankn outn 0 {TANK_COMMON}",
             "",
             "* BLOCKS",
             "xcp vdda 0 iref_cp up upb dn dnb cp_en preset hard vtune cp",
             "xlf vtune 0 vdda preset loop_filter",
             "xtune vdda 0 outp outn vtune band0 band1 band2 band3 hard filt vco_tune",
             "cwtune vtune 0 15f",
             ".ic v(vtune)=0 v(xlf.zero)=0",
             *deck.transient(name, PRESET_STOP, PRESET_STEP, "v(vtune) v(xlf.zero) v(xcp.preset_reference)")]
    return "\n".join(lines)


def preset(corner, folder, band, mode):
    """Time from preset rising until vtune and C1 both stay within tolerance of the settled preset voltage."""
    name = f"preset_{mode}"
    vectors = ngspice.run(folder, name, preset_deck(name, corner, band, mode))
    t = vectors["time"]
    vtune, zero = vectors["v(vtune)"], vectors["v(xlf.zero)"]
    tail = t >= PRESET_STOP - 0.2e-6
    final = float(np.mean(vtune[tail]))
    if np.ptp(vtune[tail]) > PRESET_TOLERANCE / 5:
        raise waveform.WaveformError(f"{name}: vtune still moves by {np.ptp(vtune[tail]) * 1e3:.1f} mV at the end")
    settle = pump.settling_time(t, (vtune, zero), (final, final), PRESET_TOLERANCE, PRESET_AT)
    return settle, final, float(np.mean(vectors["v(xcp.preset_reference)"][tail]))


# LATE EVENTS

def late_deck(name, corner):
    """PFD into the pump and filter, and single cycles of phase error among cycles in phase."""
    vdd = corner.vdd
    vddd = deck.digital_supply(vdd)
    offsets = [0.0] * LATE_FIRST
    for event in LATE_EVENTS:
        offsets += [event] + [0.0] * LATE_QUIET
    offsets = np.array(offsets)
    ref_edges = PERIOD / 2 + np.arange(offsets.size) * PERIOD
    stop = ref_edges[-1] + PERIOD / 2
    lines = [f"late events {name}", *deck.includes(corner, ()), "",
             *deck.supplies(vdd, ("iref_cp",)), *deck.controls(dict(cp_en=1, preset=0, hard=1), vddd),
             *clock_drivers(ref_edges, ref_edges + offsets, vddd),
             "* BLOCKS",
             "xpfd vddd 0 ref fb up upb dn dnb late pfd_reset_b pfd",
             "xcp vdda 0 iref_cp up upb dn dnb cp_en preset hard vtune cp",
             "xlf vtune 0 vdda preset loop_filter",
             "cload_late late 0 5f",
             "cload_reset pfd_reset_b 0 5f",
             f".ic v(vtune)={vdd / 2:.4f} v(xlf.zero)={vdd / 2:.4f}",
             *wire_loads(),
             *deck.transient(name, stop, LATE_STEP, "v(ref) v(late)", SHUNT_OPTIONS)]
    return "\n".join(lines), ref_edges, offsets


def late_errors(corner, folder):
    """Events whose late pulse is missing, extra or not 15 ns long within one reference cycle."""
    name = "late"
    text, ref_edges, offsets = late_deck(name, corner)
    vectors = ngspice.run(folder, name, text)
    t = vectors["time"]
    pulses = pump.high_intervals(t, vectors["v(late)"], deck.digital_supply(corner.vdd) / 2)
    # The operating point may start with late set, which clears within three cycles before the first event.
    pulses = [pulse for pulse in pulses if pulse[0] >= ref_edges[LATE_FIRST] - PERIOD / 2]
    events = [(ref_edges[index], offsets[index]) for index in range(offsets.size) if offsets[index] != 0]
    errors = pump.late_errors(pulses, events, LATE_LONG, LATE_STRETCH, PERIOD, t[-1])
    return errors, [fall - rise for rise, fall in pulses]


# RESET INTO THE WATCHDOG

def reset_deck(name, corner, fb_offsets, missing=()):
    """PFD into the pump and filter, its reset_b into the watchdog's count flops, fb at its own offset each cycle."""
    vdd = corner.vdd
    vddd = deck.digital_supply(vdd)
    ref_edges = PERIOD / 2 + np.arange(len(fb_offsets)) * PERIOD
    fb_edges = ref_edges + np.asarray(fb_offsets)
    stop = max(ref_edges[-1], fb_edges[-1]) + PERIOD / 2
    ref_edges = np.delete(ref_edges, list(missing))
    lines = [f"reset into the watchdog {name}", *deck.includes(corner, ()), "",
             *deck.supplies(vdd, ("iref_cp",)), *deck.controls(dict(cp_en=1, preset=0, hard=1, rst_n=1), vddd),
             *clock_drivers(ref_edges, fb_edges, vddd),
             "* BLOCKS",
             "xpfd vddd 0 ref fb up upb dn dnb late pfd_reset_b pfd",
             "xcp vdda 0 iref_cp up upb dn dnb cp_en preset hard vtune cp",
             "xlf vtune 0 vdda preset loop_filter",
             "cload_late late 0 5f",
             "cwreset pfd_reset_b 0 4f $ wire estimate, PFD to controller, 50 um",
             "",
             "* FEEDBACK WATCHDOG'S COUNT",
             # Synthesis gives the count's clear as rst_n AND pfd_reset_b, and the count saturates at 3.
             "xclear count_reset_b pfd_reset_b rst_n vddd 0 sg13g2_and2_1",
             "cwclear count_reset_b 0 2f",
             "xclock count_clock fb vddd 0 sg13g2_buf_2",
             "cwclock count_clock 0 4f",
             "cfb_count count_clock 0 39f $ clock pins of the feedback Gray count's 14 flops, 2.8 fF each",
             "xcount0 count0 count0_n count_clock next0 count_reset_b vddd 0 sg13g2_dfrbp_1",
             "xcount1 count1 count1_n count_clock next1 count_reset_b vddd 0 sg13g2_dfrbp_1",
             "xnext0 next0 count0 count1_n vddd 0 sg13g2_nand2_1",
             "xnext1 next1 count0_n count1_n vddd 0 sg13g2_nand2_1",
             "xtwo two count1 count0_n vddd 0 sg13g2_and2_1",
             "xtrip_next trip_next trip two vddd 0 sg13g2_or2_1",
             "xtrip trip trip_n count_clock trip_next rst_n vddd 0 sg13g2_dfrbp_1",
             "cload_gate count1 0 5f",
             "cload_trip trip 0 5f",
             f".ic v(vtune)={vdd / 2:.4f} v(xlf.zero)={vdd / 2:.4f}",
             *wire_loads(),
             *deck.transient(name, stop, RESET_STEP, "v(ref) v(fb) v(pfd_reset_b) v(count_reset_b) v(count_clock) "
                                                     "v(count0) v(count1)", SHUNT_OPTIONS)]
    return "\n".join(lines), ref_edges


def reset_offsets(run):
    """fb minus ref for each cycle, and the reference edges left out."""
    if run == "tracking":
        offsets = np.concatenate([np.zeros(RESET_FIRST)] + [np.full(cycles, offset) for offset, cycles in RESET_CASES])
        return offsets, (offsets.size + RESET_MISSING,)
    walk = RESET_WALK_FROM + np.arange(1, RESET_WALK_STEPS + 1) * RESET_WALK
    offsets = np.concatenate([np.full(RESET_FIRST, RESET_WALK_FROM), walk])
    return (-offsets if run == "fast" else offsets), ()


def reset_pulses(corner, folder, run):
    """Low pulses at the count flops' RESET_B, their slews, the clear failures and the release margins."""
    name = f"reset_{run}"
    offsets, missing = reset_offsets(run)
    text, ref_edges = reset_deck(name, corner, offsets, missing)
    vectors = ngspice.run(folder, name, text)
    t = vectors["time"]
    vdd = deck.digital_supply(corner.vdd)
    pin = vectors["v(count_reset_b)"]
    clock = waveform.crossings(t, vectors["v(count_clock)"], vdd / 2, "rise")
    begin = ref_edges[RESET_FIRST - 1]
    pulses = [pulse for pulse in pump.low_intervals(t, pin, vdd / 2) if pulse[0] > begin]
    wanted = ref_edges.size - RESET_FIRST if run == "tracking" else (ref_edges.size - RESET_FIRST) // 2
    if len(pulses) < wanted:
        raise waveform.WaveformError(f"{name}: {len(pulses)} reset pulses, at least {wanted} wanted")
    after = t > begin
    counts = (vectors["v(count0)"], vectors["v(count1)"])
    # Both bits must have been set at least once, or the clear is not tested.
    for bit, count in enumerate(counts[:2 if run == "tracking" else 1]):
        if np.max(count[after]) < 0.9 * vdd:
            raise waveform.WaveformError(f"{name}: count bit {bit} was never set, so its clear is not tested")
    removal, recovery = pump.release_margins([release for _, release in pulses], clock)
    return dict(widths=[release - fall for fall, release in pulses],
                failures=pump.clear_failures(t, counts, pulses, clock, CLEARED * vdd),
                removal=removal, recovery=recovery,
                fall_slews=pump.edge_slews(t[after], pin[after], vdd, "fall"),
                rise_slews=pump.edge_slews(t[after], pin[after], vdd, "rise"),
                clock_slews=pump.edge_slews(t[after], vectors["v(count_clock)"][after], vdd, "rise"))


def kit_reset_limits(process, results):
    """The kit's minimum width, recovery and removal at the slews that make each the largest."""
    tables = liberty.reset_constraints(liberty.library_path(process), RESET_CELL, "RESET_B")
    ns = 1e9
    falls = np.concatenate([result["fall_slews"] for result in results]) * ns
    rises = np.concatenate([result["rise_slews"] for result in results]) * ns
    clocks = np.concatenate([result["clock_slews"] for result in results]) * ns
    if not (falls.size and rises.size and clocks.size):
        raise waveform.WaveformError("no whole edge at RESET_B or at the clock")
    width = max(tables["width"].lookup(constrained_pin_transition=slew) for slew in (falls.min(), falls.max()))
    limits = {}
    for key in ("recovery", "removal"):
        limits[key] = max(tables[key].lookup(constrained_pin_transition=reset, related_pin_transition=clock)
                          for reset in (rises.min(), rises.max()) for clock in (clocks.min(), clocks.max()))
    return width / ns, limits["recovery"] / ns, limits["removal"] / ns, falls.max() / ns


# WINDOW COMPARATORS

def window_deck(name, corner):
    vdd = corner.vdd
    low, high = WINDOW_EDGE, vdd - WINDOW_EDGE
    ramp = [(0.0, low), (1e-6, low), (1e-6 + WINDOW_RAMP, high), (1e-6 + 2 * WINDOW_RAMP, low)]
    stop = ramp[-1][0] + 1e-6
    lines = [f"vtune window {name}", *deck.includes(corner, ()), "",
             *deck.supplies(vdd, ()),
             "* SLOW TRIANGLE ON VTUNE",
             f"vramp ramp 0 {deck.pwl(ramp)}",
             "rramp ramp vtune 1k",
             "",
             "xwindow vdda vddd 0 vtune vtune_low vtune_high vtune_window",
             "cload_low vtune_low 0 5f",
             "cload_high vtune_high 0 5f",
             *deck.transient(name, stop, WINDOW_STEP, "v(vtune) v(vtune_low) v(vtune_high) i(vsupa) i(vsupd)",
                             SHUNT_OPTIONS)]
    return "\n".join(lines)


def window(corner, folder):
    """Trip and release levels of both comparators, and the supply currents at rest."""
    name = "window"
    vectors = ngspice.run(folder, name, window_deck(name, corner))
    t, vtune = vectors["time"], vectors["v(vtune)"]
    level = deck.digital_supply(corner.vdd) / 2
    result = {}
    for signal in ("vtune_low", "vtune_high"):
        output = vectors[f"v({signal})"]
        rises = pump.switching_input(t, vtune, output, level, "rise")
        falls = pump.switching_input(t, vtune, output, level, "fall")
        if rises.size != 1 or falls.size != 1:
            raise waveform.WaveformError(f"{name}: {signal} rose {rises.size} and fell {falls.size} times")
        result[signal] = (float(rises[0]), float(falls[0]))
    rest = t < 0.9e-6
    result["current"] = -float(np.mean(vector(vectors, "i(vsupa)", "vsupa#branch")[rest]))
    result["digital_current"] = -float(np.mean(vector(vectors, "i(vsupd)", "vsupd#branch")[rest]))
    return result


# STATIC PHASE ERROR

def static_point(corner, folder, mode, vtune, band, retry=True):
    """Zero-charge phase, pump gain and the spur phasors, from the long schedule if the short one did not settle."""
    result = static_run(corner, folder, mode, vtune, band, SEGMENTS)
    if retry and abs(result["unsettled"]) > SETTLED_CHARGE:
        result = static_run(corner, folder, mode, vtune, band, SEGMENTS_LONG)
    return result


def static_run(corner, folder, mode, vtune, band, segments):
    name = f"static_{mode}_{vtune:.3f}".replace(".", "p") + ("_long" if segments is SEGMENTS_LONG else "")
    text, ref_nominal = static_deck(name, corner, mode, vtune, band, segments)
    vectors = ngspice.run(folder, name, text)
    t = vectors["time"]
    vddd = deck.digital_supply(corner.vdd)
    ref = waveform.crossings(t, vectors["v(ref)"], vddd / 2)
    fb = waveform.crossings(t, vectors["v(fb)"], vddd / 2)
    if ref.size != ref_nominal.size or fb.size != ref_nominal.size:
        raise waveform.WaveformError(f"{name}: {ref.size} reference and {fb.size} feedback edges, "
                                     f"{ref_nominal.size} expected")
    phases = fb - ref
    # Each cycle is centred on its reference edge, so that the pulses lie well inside it.
    boundaries = np.append(ref - PERIOD / 2, ref[-1] + PERIOD / 2)
    charges = pump.cycle_charges(t, vector(vectors, "i(vfilter)", "vfilter#branch"), boundaries)
    ends = np.cumsum([cycles for _, cycles in segments])
    used, tones, unsettled = [], [], []
    for end in ends:
        cycles = np.arange(end - USED, end)
        used.extend(cycles)
        tones.append((float(np.mean(phases[cycles])),
                      pump.tone(t, vectors["v(vtune)"], REFERENCE, boundaries[cycles[0]], boundaries[end])))
        unsettled.append(float(charges[end - 1] - charges[end - 2]))
    used = np.array(used)
    zero, slope = pump.zero_charge_phase(phases[used], charges[used])
    return dict(zero=zero, slope=slope, unsettled=max(unsettled, key=abs), tones=tones,
                long=segments is SEGMENTS_LONG)


def tone_at(tones, phase):
    """Spur phasor at one phase, by a straight line through the phasors of the segments."""
    phases = np.array([p for p, _ in tones])
    values = np.array([v for _, v in tones])
    real = np.polyval(np.polyfit(phases, values.real, 1), phase)
    imaginary = np.polyval(np.polyfit(phases, values.imag, 1), phase)
    return abs(complex(real, imaginary))


def vector(vectors, *names):
    for name in names:
        if name in vectors:
            return vectors[name]
    raise waveform.WaveformError(f"none of {', '.join(names)} in the waveform")


# OSCILLATOR GAIN

def oscillator_frequency(corner, folder, band, vtune):
    name = f"kvco_{vtune:.3f}".replace(".", "p")
    vectors = ngspice.run(folder, name, deck.oscillator(name, corner, "hardened", band, [(0, vtune)], KVCO_STOP,
                                                        KVCO_STEP))
    return waveform.frequency(vectors["time"], vectors["v(outp)"] - vectors["v(outn)"], 0.0, KVCO_SETTLED)


# REPORT

def main():
    parser = argparse.ArgumentParser(description="PFD, charge pump and filter near lock")
    parser.add_argument("--only", nargs="*", default=None, help="parts to run while designing")
    parser.add_argument("--points", nargs="*", type=float, default=None, help="vtune points while designing")
    parser.add_argument("--modes", nargs="*", default=list(deck.MODES), help="modes while designing")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    arguments = parser.parse_args()
    started = time.time()
    corner = Corner.from_environment()
    folder = ngspice.prepare(corner.folder)
    vdd = corner.vdd
    # A crossing takes the band of its transistors' corner.
    band = BANDS.get(corner.name, BANDS.get(os.environ.get("SIGNOFF_PROCESS", "tt"), BANDS["tt"]))
    # The reset into the watchdog is its own bench (pfd_reset), run with --only reset.
    parts = set(arguments.only or ("static", "kvco", "current", "preset", "late", "window", "matching"))
    points = tuple(arguments.points) if arguments.points else (HEADROOM, vdd / 2, vdd - HEADROOM)
    modes = tuple(arguments.modes)
    if os.environ.get("SIGNOFF_SEED") and not arguments.only:
        # A mismatch sample runs only the static error at the top of the range in hardened mode, where the
        # nominal error is largest, so that a sample takes about three minutes.
        parts, points, modes = {"static"}, (vdd - HEADROOM,), ("hardened",)
    # Mismatch samples keep the short schedule, because the long one was not tried on their drifting points.
    retry = not os.environ.get("SIGNOFF_SEED")
    figures, failures = {}, []

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        jobs = {}
        if "static" in parts:
            for mode in modes:
                for vtune in points:
                    jobs["static", mode, vtune] = pool.submit(static_point, corner, folder, mode, vtune, band, retry)
        if "kvco" in parts:
            for vtune in (vdd / 2 - KVCO_SPAN / 2, vdd / 2 + KVCO_SPAN / 2):
                jobs["kvco", vtune] = pool.submit(oscillator_frequency, corner, folder, band, vtune)
        if "preset" in parts:
            for mode in deck.MODES:
                jobs["preset", mode] = pool.submit(preset, corner, folder, band, mode)
        if "window" in parts:
            jobs["window"] = pool.submit(window, corner, folder)
        if "late" in parts:
            jobs["late"] = pool.submit(late_errors, corner, folder)
        if "matching" in parts:
            jobs["matching"] = pool.submit(matching, corner, folder,
                                           (HEADROOM, vdd / 2 - MATCHING_SPAN, vdd / 2, vdd / 2 + MATCHING_SPAN,
                                            vdd - HEADROOM))
        if "reset" in parts:
            for run in ("tracking", "fast", "slow"):
                jobs["reset", run] = pool.submit(reset_pulses, corner, folder, run)
        if "current" in parts:
            for vtune in points:
                jobs["current", vtune] = pool.submit(currents, corner, folder, vtune)
        results = {}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except (ngspice.SimulationError, waveform.WaveformError) as error:
                failures.append(f"{key}: {error}")

    kvco = None
    if "kvco" in parts and all(("kvco", v) in results for v in (vdd / 2 - KVCO_SPAN / 2, vdd / 2 + KVCO_SPAN / 2)):
        low, high = results["kvco", vdd / 2 - KVCO_SPAN / 2], results["kvco", vdd / 2 + KVCO_SPAN / 2]
        kvco = (high - low) / KVCO_SPAN
        middle = (high + low) / 2
        figures["kvco_band"] = band
        figures["kvco_mhz_per_v"] = kvco / 1e6
        figures["kvco_mid_frequency_mhz"] = middle / 1e6
        figures["kvco_lock_vtune_v"] = vdd / 2 + (TARGET - middle) / kvco

    if "late" in results:
        errors, widths = results["late"]
        figures["late_errors"] = errors
        if widths:
            figures["late_width_min_ns"] = min(widths) * 1e9
            figures["late_width_max_ns"] = max(widths) * 1e9

    runs = [results[key] for key in (("reset", "tracking"), ("reset", "fast"), ("reset", "slow")) if key in results]
    if "reset" in parts and len(runs) == 3:
        tracking = results["reset", "tracking"]
        figures["reset_width_min_ps"] = min(min(run["widths"]) for run in runs) * 1e12
        figures["reset_width_tracking_min_ps"] = min(tracking["widths"]) * 1e12
        figures["reset_width_max_ps"] = max(max(run["widths"]) for run in runs) * 1e12
        figures["reset_clear_failures"] = sum(run["failures"] for run in runs)
        walks = np.concatenate([results["reset", run]["recovery"] for run in ("fast", "slow")])
        if tracking["recovery"].size and tracking["removal"].size and walks.size:
            figures["reset_recovery_min_ns"] = float(np.min(tracking["recovery"])) * 1e9
            figures["reset_removal_min_ns"] = float(np.min(tracking["removal"])) * 1e9
            # The walks put fb edges at every distance from the release on purpose, so this is no margin.
            figures["reset_walk_recovery_min_ns"] = float(np.min(walks)) * 1e9
        else:
            failures.append("reset: a run with no fb edge on one side of every release")
        try:
            width, recovery, removal, slew = kit_reset_limits(os.environ.get("SIGNOFF_PROCESS", corner.name), runs)
            figures["reset_fall_slew_max_ps"] = slew * 1e12
            figures["reset_width_kit_ps"] = width * 1e12
            figures["reset_recovery_kit_ns"] = recovery * 1e9
            figures["reset_removal_kit_ns"] = removal * 1e9
        except (liberty.LibertyError, waveform.WaveformError, ngspice.SimulationError, OSError) as error:
            failures.append(f"reset: {error}")

    if "window" in results:
        # vtune_low rises as vtune falls through its trip level, vtune_high as vtune rises through its own.
        low_trip, low_release = results["window"]["vtune_low"]
        high_trip, high_release = results["window"]["vtune_high"]
        figures["window_low_v"] = (low_trip + low_release) / 2
        figures["window_low_hysteresis_mv"] = (low_release - low_trip) * 1e3
        figures["window_high_v"] = (high_trip + high_release) / 2
        figures["window_high_from_vdd_v"] = vdd - figures["window_high_v"]
        figures["window_high_hysteresis_mv"] = (high_trip - high_release) * 1e3
        figures["window_current_ua"] = results["window"]["current"] * 1e6
        figures["window_digital_current_ua"] = results["window"]["digital_current"] * 1e6

    presets = {mode: results[key] for mode in deck.MODES if (key := ("preset", mode)) in results}
    for mode, (settle, final, reference) in presets.items():
        figures[f"preset_{mode}_v"] = final
        figures[f"preset_{mode}_time_us"] = settle * 1e6
        figures[f"preset_{mode}_offset_mv"] = (final - reference) * 1e3
    if len(presets) == len(deck.MODES):
        figures["preset_time_us"] = max(settle for settle, _, _ in presets.values()) * 1e6

    if "matching" in results:
        margins = results["matching"]
        worst = min(range(len(margins)), key=lambda index: margins[index][0])
        figures["matching_margin_deg"] = margins[worst][0]
        figures["matching_crossover_mhz"] = margins[worst][1] / 1e6
        figures["matching_crossover_max_mhz"] = max(crossover for _, crossover in margins) / 1e6

    if "current" in parts:
        mismatches = []
        for vtune in points:
            if ("current", vtune) not in results:
                continue
            sink, source = results["current", vtune]
            tag = "low" if vtune < vdd / 3 else "high" if vtune > 2 * vdd / 3 else "mid"
            figures[f"sink_{tag}_ua"] = sink * 1e6
            figures[f"source_{tag}_ua"] = source * 1e6
            mismatches.append(200 * (source - sink) / (source + sink))
            figures[f"pump_mismatch_{tag}_pct"] = mismatches[-1]
        if len(mismatches) == len(points):
            figures["pump_mismatch_pct"] = max(mismatches, key=abs)

    if "static" in parts:
        worst = {}
        for mode in deck.MODES:
            for vtune in points:
                result = results.get(("static", mode, vtune))
                if result is None:
                    continue
                tag = f"{mode}_{'low' if vtune < vdd / 3 else 'high' if vtune > 2 * vdd / 3 else 'mid'}"
                figures[f"static_{tag}_ps"] = result["zero"] * 1e12
                figures[f"pump_gain_{tag}_ua"] = -result["slope"] * 1e6
                figures[f"unsettled_{tag}_fc"] = result["unsettled"] * 1e15
                figures[f"long_schedule_{tag}"] = int(result["long"])
                if abs(result["unsettled"]) > SETTLED_CHARGE:
                    failures.append(f"{tag}: the charge a cycle still moved by {result['unsettled'] * 1e15:.2f} fC "
                                    f"at the end of a segment, so the start-up is not over")
                if not 200e-6 < -result["slope"] < 800e-6:
                    failures.append(f"{tag}: the filter sees {-result['slope'] * 1e6:.0f} uA of pump gain")
                amplitude = tone_at(result["tones"], result["zero"])
                figures[f"ripple_ref_{tag}_uv"] = amplitude * 1e6
                if kvco is not None:
                    figures[f"ref_spur_{tag}_dbc"] = pump.fm_sideband_dbc(kvco, amplitude, REFERENCE)
                worst.setdefault(mode, []).append(result["zero"])
        for mode, values in worst.items():
            figures[f"static_phase_error_{mode}_ps"] = max(values, key=abs) * 1e12
        if len(worst) == len(modes) and all(len(v) == len(points) for v in worst.values()):
            figures["static_phase_error_ps"] = max((v for vs in worst.values() for v in vs), key=abs) * 1e12
        spurs = [value for key, value in figures.items() if key.startswith("ref_spur_")]
        if spurs and len(spurs) == len(points) * len(modes):
            figures["ref_spur_dbc"] = max(spurs)

    figures["pump_wall_s"] = time.time() - started
    ngspice.finish(figures, failures)


if __name__ == "__main__":
    main()
