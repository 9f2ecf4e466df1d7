#!/usr/bin/env python3
import argparse
import concurrent.futures
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import deck, ngspice, waveform  # noqa: E402
from dayguard.corner import Corner  # noqa: E402

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
STEP = 250e-12
HOLD = 8
AFTER = 40
SETTLE = 4                  # reference cycles from pump enable to the hold window
FALLBACK_CYCLES = 10
MAX_STEP = 3e-12            # about 50 steps a cycle at 6.4 GHz, in the search and the closed loop alike
BEHAVIOURAL_STEP = 10e-12
WARM_STOP = 400e-9          # five time constants of the varactor gate-bias node
WARM_STEP = 5e-12
WARM_WINDOW = 20e-9
RELEASE = 1e-9
SEARCH_STOP = 14e-9
SETTLED = 6e-9              # oscillator amplitude and divider settled
PRESET_TOLERANCE = 1e6
BAND_CODES = 16
NOMINAL = np.arange(1, int(SEARCH_STOP / PERIOD) + 1) * PERIOD      # reference edges of every open-loop run
SAVED = "v(ref) v(fb) v(outp) v(outn) v(vtune) v(clk_out) i(vsupa) i(vsupd)"


@dataclass
class Behaviour:
    """Oscillator and divider as equations, for the development deck."""
    kvco: float = -300e6
    vcentre: float = 0.6
    varactor: float = 0.3e-12


# DECKS

def behavioural_stage(modulus, behaviour):
    # Phase of fb in cycles beyond a 200 MHz clock, integrated on a 1 F node.
    frequency = modulus * REFERENCE
    return [
        "* BEHAVIOURAL OSCILLATOR AND DIVIDER",
        f"bphase 0 excess i = ({frequency:.6e} + {behaviour.kvco:.6e}*(v(vtune)-{behaviour.vcentre}))/{modulus}"
        f" - {REFERENCE:.6e}",
        "cphase excess 0 1",
        "rphase excess 0 1e15",
        f"bfb fb_ideal 0 v = {{vdd}}/2*(1+tanh(12*sin(2*3.14159265358979*({REFERENCE:.6e}*(time-{RELEASE:.3e})"
        f" + v(excess)))))",
        "rfb fb_ideal fb_in 50",
        "xfbbuf fb fb_in vbench 0 sg13g2_buf_2",
        f"cvaractor vtune 0 {behaviour.varactor:.3e}",
        "xpfd vddd 0 ref fb up upb dn dnb pfd",
        "xcp vdda 0 iref_cp up upb dn dnb cp_en preset vtune cp",
        "xlf vtune 0 loop_filter",
    ]


def pll_deck(name, corner, mode, modulus, band, vtune, ref_edges, enable_at, stop, behaviour=None, ics=()):
    hard, filt = deck.MODES[mode]
    vdd = corner.vdd
    levels = dict(deck.band_levels(band), hard=hard, filt=filt, vco_en=1, s_sel=int(modulus == 32), preset=0)
    lines = [f"closed loop {name}", *deck.includes(corner, () if behaviour else ("vco.inc", "divider.inc", "pll.inc")),
             "", *deck.supplies(vdd, ("iref_cp",) if behaviour else ("iref_vco", "iref_cp")),
             *deck.controls(levels, vdd, {"div_rst": (RELEASE, 1, 0), "cp_en": (enable_at, 0, 1)}),
             "* REFERENCE THROUGH 50 OHM AND A KIT BUFFER",
             f"vref ref_drive 0 {deck.pwl(deck.clock_points(ref_edges, PERIOD, vdd))}",
             "rref ref_drive ref_in 50",
             "xrefbuf ref ref_in vbench 0 sg13g2_buf_2",
             ""]
    if behaviour is None:
        lines += [*deck.tank_start_and_loads(), f"xpll {deck.PLL_PORTS} pll"]
        saved = SAVED
    else:
        lines += behavioural_stage(modulus, behaviour)
        saved = "v(ref) v(fb) v(vtune) v(excess) i(vsupa) i(vsupd)"
        lines.append(".ic v(excess)=0")
    step = MAX_STEP if behaviour is None else BEHAVIOURAL_STEP
    lines += [f".ic v(vtune)={vtune:.6f}", *(f".ic v(xpll.xvco.{node})={value:.6f}" for node, value in ics),
              *deck.transient(name, stop, step, saved)]
    return "\n".join(lines)


# MEASUREMENTS

def vector(vectors, *names):
    for name in names:
        if name in vectors:
            return vectors[name]
    raise waveform.WaveformError(f"none of {', '.join(names)} in the waveform")


def oscillator_edges(vectors):
    t = vectors["time"]
    return waveform.crossings(t, vector(vectors, "v(outp)") - vector(vectors, "v(outn)"), 0.0)


def rising(vectors, node, vdd):
    return waveform.crossings(vectors["time"], vector(vectors, f"v({node})"), vdd / 2)


def open_frequency(vectors, modulus, behaviour):
    if behaviour is not None:
        return modulus / np.mean(np.diff(rising_after(vectors["fb_edges"], SETTLED)))
    edges = oscillator_edges(vectors)
    edges = edges[edges >= SETTLED]
    if edges.size < 3:
        raise waveform.WaveformError("the oscillator did not start")
    return (edges.size - 1) / (edges[-1] - edges[0])


def rising_after(edges, start):
    return edges[edges >= start]


def supply_power(vectors, vdd, start, stop):
    drawn = -(vector(vectors, "i(vsupa)", "vsupa#branch") + vector(vectors, "i(vsupd)", "vsupd#branch"))
    return waveform.mean_power(vectors["time"], drawn, vdd, start, stop)


# OPEN-LOOP PRESET

class Preset:
    def __init__(self, corner, mode, modulus, folder, behaviour=None):
        self.corner, self.mode, self.modulus, self.behaviour = corner, mode, modulus, behaviour
        self.folder = ngspice.prepare(folder)
        self.target = modulus * REFERENCE
        self.runs = 0
        self.ics = ()

    def measure(self, band, vtune):
        name = f"open_{self.mode}_{band}_{self.runs}"
        self.runs += 1
        vectors = ngspice.run(self.folder, name, pll_deck(name, self.corner, self.mode, self.modulus, band, vtune,
                                                          NOMINAL, None, SEARCH_STOP, self.behaviour,
                                                          self.ics))
        vectors["fb_edges"] = rising(vectors, "fb", self.corner.vdd)
        return open_frequency(vectors, self.modulus, self.behaviour), vectors

    def band(self):
        """Successive approximation over the code at mid-supply, then the nearer of the last two codes."""
        if self.behaviour is not None:
            return 0, {}
        middle = self.corner.vdd / 2
        seen = {}
        code = 0
        for bit in reversed(range(4)):
            trial = code | (1 << bit)
            seen[trial] = self.measure(trial, middle)[0]
            if seen[trial] > self.target:
                code = trial
        for candidate in (code, code + 1):
            if candidate < BAND_CODES and candidate not in seen:
                seen[candidate] = self.measure(candidate, middle)[0]
        choices = [c for c in (code, code + 1) if c in seen]
        return min(choices, key=lambda c: abs(seen[c] - self.target)), seen

    def warm(self, band):
        """Slow bias nodes of the running oscillator, for every later run to start from.

        The loop closes after the oscillator has run through start-up and the band search, so the varactor gate
        bias, the well network and the filtered tail bias have long settled to their values under oscillation. A
        run that starts from the operating point of a still tank would spend its first 0.3 us drifting by several
        MHz instead.
        """
        if self.behaviour is not None:
            return
        name = f"warm_{self.mode}_{band}"
        saved = " ".join(f"v(xvco.{node})" for node in deck.SLOW_NODES)
        vectors = ngspice.run(self.folder, name, deck.oscillator(name, self.corner, self.mode, band,
                                                                 [(0, self.corner.vdd / 2)], WARM_STOP, WARM_STEP,
                                                                 saved))
        t = vectors["time"]
        inside = t >= WARM_STOP - WARM_WINDOW
        self.ics = tuple((node, float(np.mean(vectors[f"v(xvco.{node})"][inside]))) for node in deck.SLOW_NODES)
        self.runs += 1

    def vtune(self, band):
        """Secant search of vtune for the target frequency within the band."""
        vdd = self.corner.vdd
        low, high = 0.15, vdd - 0.15
        points = []
        vtune = vdd / 2 if self.behaviour is None else self.behaviour.vcentre
        for _ in range(6):
            frequency, vectors = self.measure(band, vtune)
            points.append((vtune, frequency, vectors))
            if abs(frequency - self.target) < PRESET_TOLERANCE:
                break
            if len(points) == 1:
                vtune = vtune + 0.08 * np.sign(frequency - self.target)
                continue
            (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
            if f1 == f0:
                break
            vtune = float(np.clip(v1 + (self.target - f1) * (v1 - v0) / (f1 - f0), low, high))
        best = min(points, key=lambda point: abs(point[1] - self.target))
        (va, fa, _), (vb, fb, _) = points[0], points[1] if len(points) > 1 else points[0]
        gain = (fb - fa) / (vb - va) if vb != va else float("nan")
        return best, gain


# CLOSED LOOP

def alignment(vectors, vdd, nominal):
    """Reference edges that meet the feedback edges of the open-loop run, and the first of them."""
    fb = rising_after(vectors["fb_edges"], SETTLED)
    if fb.size == 0:
        raise waveform.WaveformError(f"no feedback edge after {SETTLED * 1e9:.0f} ns in the open-loop run")
    ref = rising(vectors, "ref", vdd)
    paired = waveform.phase_errors(nominal[(nominal > ref[0] - PERIOD / 2) & (nominal < ref[-1] + PERIOD / 2)],
                                   ref, PERIOD)
    delay = float(np.mean(paired))
    return fb[0] - delay, fb[0]


def closed_loop(corner, mode, modulus, band, vtune, open_vectors, folder, cycles_after, step, behaviour=None, ics=()):
    vdd = corner.vdd
    first, anchor = alignment(open_vectors, vdd, NOMINAL)
    before = int(np.floor((first - 0.5e-9) / PERIOD))
    count = before + 1 + SETTLE + HOLD + cycles_after + 1
    edges = first + (np.arange(count) - before) * PERIOD
    step_index = before + 1 + SETTLE + HOLD
    if step:
        edges[step_index:] += STEP
    enable_at = anchor + PERIOD / 2
    stop = edges[-1] + PERIOD / 2
    name = f"closed_{mode}"
    vectors = ngspice.run(folder, name, pll_deck(name, corner, mode, modulus, band, vtune, edges, enable_at, stop,
                                                 behaviour, ics))
    ref = rising(vectors, "ref", vdd)
    fb = rising(vectors, "fb", vdd)
    ref = ref[ref >= anchor - PERIOD / 2]
    fb = fb[fb >= anchor - PERIOD / 2]
    expected = count - before
    if ref.size < expected:
        raise waveform.WaveformError(f"{ref.size} reference edges after the anchor, {expected} expected")
    return vectors, ref, fb, step_index - before, anchor, stop


def run_mode(corner, mode, modulus, cycles_after, step, behaviour):
    folder = ngspice.prepare(corner.folder / mode)
    preset = Preset(corner, mode, modulus, folder, behaviour)
    band, table = preset.band()
    preset.warm(band)
    (vtune, frequency, open_vectors), gain = preset.vtune(band)
    vectors, ref, fb, step_index, anchor, stop = closed_loop(corner, mode, modulus, band, vtune, open_vectors,
                                                             folder, cycles_after, step, behaviour, preset.ics)
    return dict(band=band, table=table, vtune=vtune, offset=frequency - preset.target, gain=gain,
                runs=preset.runs + 1, vectors=vectors, ref=ref, fb=fb, step_index=step_index, anchor=anchor,
                stop=stop)


def report(corner, modulus, hardened, fallback, behaviour, started):
    """Figures of both runs, each group measured on its own so that one failure leaves the others readable."""
    vdd = corner.vdd
    figures, failures = {}, []
    errors = None

    def measure(what, action):
        try:
            action()
        except waveform.WaveformError as error:
            failures.append(f"{what}: {error}")

    for tag, result in (("", hardened), ("fallback_", fallback)):
        figures[f"{tag}band_code"] = result["band"]
        figures[f"{tag}preset_vtune_v"] = result["vtune"]
        figures[f"{tag}preset_offset_mhz"] = result["offset"] / 1e6
        if np.isfinite(result["gain"]):
            figures[f"{tag}kvco_mhz_per_v"] = result["gain"] / 1e6
        figures[f"{tag}open_loop_runs"] = result["runs"]

    vectors = hardened["vectors"]
    window = (hardened["anchor"] + PERIOD, hardened["stop"] - PERIOD / 4)

    def phase():
        nonlocal errors
        errors = waveform.phase_errors(hardened["ref"], hardened["fb"], PERIOD)
        index = hardened["step_index"]
        static, residual = waveform.step_residual(errors, index, -STEP, HOLD, AFTER)
        figures["static_error_ps"] = static * 1e12
        figures["residual_signed_pct"] = residual * 100
        figures["residual_pct"] = abs(residual) * 100
        figures["peak_error_ps"] = float(np.max(np.abs(errors[index:] - static))) * 1e12

    def power():
        figures["power_hardened_mw"] = supply_power(vectors, vdd, *window) * 1e3
        fallback_window = (fallback["anchor"] + PERIOD * (1 + SETTLE), fallback["stop"] - PERIOD / 4)
        figures["power_fallback_mw"] = supply_power(fallback["vectors"], vdd, *fallback_window) * 1e3

    def counts():
        fb = rising_after(rising(vectors, "fb", vdd), SETTLED)
        counted = waveform.cycle_counts(oscillator_edges(vectors), fb)
        figures["count_errors"] = waveform.count_errors(counted, modulus)
        figures["counted_periods"] = counted.size
        fallback_fb = rising_after(rising(fallback["vectors"], "fb", vdd), SETTLED)
        fallback_counts = waveform.cycle_counts(oscillator_edges(fallback["vectors"]), fallback_fb)
        figures["fallback_count_errors"] = waveform.count_errors(fallback_counts, modulus)

    def duty():
        t = vectors["time"]
        inside = (t >= window[0]) & (t <= window[1])
        cycles = waveform.duty_cycles(t[inside], vector(vectors, "v(clk_out)")[inside], vdd / 2)
        figures["out_duty_pct"] = waveform.worst_from_half(cycles) * 100

    measure("phase error", phase)
    measure("power", power)
    if behaviour is None:
        measure("divider counts", counts)
        measure("output duty cycle", duty)
    figures["loop_wall_s"] = time.time() - started
    return figures, errors, failures


def main():
    parser = argparse.ArgumentParser(description="Closed-loop phase step of the whole PLL")
    parser.add_argument("--modulus", type=int, choices=(31, 32), default=32)
    parser.add_argument("--behavioural", action="store_true",
                        help="oscillator and divider as equations, pump and filter as transistors")
    parser.add_argument("--kvco", type=float, default=-300e6, help="behavioural gain in Hz/V")
    arguments = parser.parse_args()

    started = time.time()
    corner = Corner.from_environment()
    behaviour = Behaviour(kvco=arguments.kvco) if arguments.behavioural else None
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        hardened = pool.submit(run_mode, corner, "hardened", arguments.modulus, AFTER, True, behaviour)
        fallback = pool.submit(run_mode, corner, "fallback", arguments.modulus, FALLBACK_CYCLES, False, behaviour)
        hardened, fallback = hardened.result(), fallback.result()
    figures, errors, failures = report(corner, arguments.modulus, hardened, fallback, behaviour, started)

    if errors is not None:
        np.savetxt(corner.folder / "phase_error_ps.txt", errors * 1e12, fmt="%.3f",
                   header="feedback minus reference edge at the PFD, ps, one line a reference cycle")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        print("\n".join(f"not measured, {failure}" for failure in failures), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
