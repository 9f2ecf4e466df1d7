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

import model as model_bench  # noqa: E402
import vco as vco_bench  # noqa: E402
from dayguard import deck, model, ngspice, waveform  # noqa: E402
from dayguard.corner import Corner  # noqa: E402

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
STEP = 250e-12
LAST = 8                    # cycles of the twin that give the static error and its drift
MAX_DRIFT = 0.2e-12         # ps a cycle; a twin that still moves more has not settled
MAX_STEP = 3e-12            # about 50 steps a cycle at 6.4 GHz, in the search and the closed loop alike

# Settling pair, PFD, pump and filter on transistors around the fitted oscillator and divider
SETTLING_BEFORE = 8         # reference cycles from pump enable to the step
AFTER = 40
SETTLING_CYCLES = 160       # the 2% settling takes about 120 cycles at 300 MHz/V
BEHAVIOURAL_STEP = 20e-12
DIGITAL_GRID = 1.0          # ohm; at the 20 ps step trap stalled on an ideal digital supply at a PFD edge (ss)

# Sixteen cycles on every transistor, closed at the settling twin's static error, stand in at ss and ff. At tt,
# where the first transistor lock is judged, forty transistor cycles follow the step from zero phase error; they
# take two whole-loop runs of about 40 CPU-minutes each, so at ss and ff they run outside CI (make loop-forty).
FORTY_CYCLE_CORNERS = ("tt",)
# The whole transistor loop's own static error differs from the settling twin's by a few ps, and the start-up dip on
# vtune is still relaxing at the enable, so the twin moved 0.5 ps a cycle over the two cycles before and eight after
# the step at ss. Eight cycles before the step let it settle first.
LOCKED_BEFORE = 8
LOCKED_AFTER = 8
FALLBACK_CORNERS = ("tt",)          # the fallback run serves the power row, stated at tt
WARM_STOP = 400e-9          # five time constants of the varactor gate-bias node
WARM_STEP = 5e-12
WARM_WINDOW = 20e-9
RELEASE = 1e-9
SEARCH_FROM = 6e-9          # oscillator amplitude and divider settled
PRESET_STOP = 30e-9
PRESET_FROM = 20e-9         # the start kick's dip on vtune relaxes through R into C2 in about 10 ns
CLOSE_AFTER = 25e-9         # the pump is enabled at the first feedback edge after this
PRESET_TOLERANCE = 0.1e6    # 0.08 ps a cycle of phase drift at 6.4 GHz, so that the transistor cycles start in lock
PRESET_RUNS = 4             # whole-loop open runs, the first and at most three corrections
NUDGE = 0.2e-3              # V, about 0.1 MHz, for an open run made again after a stall
GAIN_GUESS = -350e6         # first secant step of the vtune search
GAIN_PROBE = 0.03           # V, each side of the found vtune
BAND_CODES = 16

# Oscillator-only search runs, started from the warm run's state with a differential kick as in the vco bench. They
# take the whole loop's step, so that both read the same trapezoidal frequency error (about 8 MHz at 3 ps).
POINT_STOP = 2.0e-9
POINT_SETTLE = 1.3e-9
POINT_TOLERANCE = 0.3e6
POINT_RUNS = 6
NOMINAL = np.arange(1, int(PRESET_STOP / PERIOD) + 1) * PERIOD      # reference edges of every open-loop run
SAVED = "v(ref) v(fb) v(outp) v(outn) v(vtune) v(clk_out) i(vsupa) i(vsupd)"


@dataclass
class Behaviour:
    """Oscillator and divider as equations, fitted to the gain and vtune of the open-loop runs."""
    kvco: float = -300e6
    vcentre: float = 0.6
    band: int = 6


# DECKS

def behavioural_stage(modulus, behaviour):
    # Phase of fb in cycles beyond a 200 MHz clock, integrated on a 1 F node. The tuning port is the oscillator's own
    # vco_tune with the tank held at its mean voltage, as the model bench measures it, beside the comparators, and the
    # frequency follows the varactors' node behind its feed resistor.
    frequency = modulus * REFERENCE
    return [
        "* BEHAVIOURAL OSCILLATOR AND DIVIDER",
        f"bphase 0 excess i = ({frequency:.6e} + {behaviour.kvco:.6e}*(v(xtune.vvar)-{behaviour.vcentre}))/{modulus}"
        f" - {REFERENCE:.6e}",
        "cphase excess 0 1",
        "rphase excess 0 1e15",
        f"bfb fb_ideal 0 v = {{vdd}}/2*(1+tanh(12*sin(2*3.14159265358979*({REFERENCE:.6e}*(time-{RELEASE:.3e})"
        f" + v(excess)))))",
        "rfb fb_ideal fb_in 50",
        "xfbbuf fb fb_in vbench 0 sg13g2_buf_2",
        "xpfd vddd 0 ref fb up upb dn dnb late pfd_reset_b pfd",
        "xcp vdda 0 iref_cp up upb dn dnb cp_en preset hard vtune cp",
        "xlf vtune 0 vdda preset loop_filter",
        f"vtank tank 0 {model_bench.TANK_MEAN}",
        "xtune vdda 0 tank tank vtune band0 band1 band2 band3 hard filt vco_tune",
        "xwindow vdda vddd 0 vtune vtune_low vtune_high vtune_window",
        "cwtune vtune 0 15f",
        "cwfb fb 0 4f",
        "cwlow vtune_low 0 4f",
        "cwhigh vtune_high 0 4f",
        "cwlate late 0 4f",
        "cwreset pfd_reset_b 0 4f",
    ]


def pll_deck(name, corner, mode, modulus, band, vtune, ref_edges, enable_at, stop, behaviour=None, ics=(),
             max_step=None):
    hard, filt = deck.MODES[mode]
    vdd = corner.vdd
    levels = dict(deck.band_levels(band), hard=hard, filt=filt, vco_en=1, s_sel=int(modulus == 32), preset=0)
    lines = [f"closed loop {name}", *deck.includes(corner, () if behaviour else ("vco.inc", "divider.inc", "pll.inc")),
             "", *(deck.supplies(vdd, ("iref_cp",), DIGITAL_GRID) if behaviour else deck.supplies(vdd)),
             *deck.controls(levels, vdd, {"div_rst": (RELEASE, 1, 0), "cp_en": (enable_at, 0, 1)}),
             "* REFERENCE THROUGH 50 OHM AND A KIT BUFFER",
             f"vref ref_drive 0 {deck.pwl(deck.clock_points(ref_edges, PERIOD, vdd))}",
             "rref ref_drive ref_in 50",
             "xrefbuf ref ref_in vbench 0 sg13g2_buf_2",
             ""]
    if behaviour is None:
        # cal_count stands still in lock (ckw high, its count cleared by div_rst), so the loop runs pll_core and
        # loads ckw with the count's input inverter alone.
        lines += [*deck.tank_start_and_loads(), f"xpll {deck.CORE_PORTS} ckw pll_core", "cckw_count ckw 0 3f"]
        saved = SAVED
    else:
        lines += behavioural_stage(modulus, behaviour)
        saved = "v(ref) v(fb) v(vtune) v(excess) i(vsupa) i(vsupd)"
        lines.append(".ic v(excess)=0")
    step = max_step or (MAX_STEP if behaviour is None else BEHAVIOURAL_STEP)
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


def rising_after(edges, start):
    return edges[edges >= start]


def open_frequency(vectors, modulus, start, behavioural=False):
    """Oscillator frequency from start to the end of an open-loop run."""
    if behavioural:
        fb = rising_after(vectors["fb_edges"], start)
        if fb.size < 3:
            raise waveform.WaveformError(f"{fb.size} feedback edges after {start * 1e9:.0f} ns")
        return modulus * (fb.size - 1) / (fb[-1] - fb[0])
    edges = rising_after(oscillator_edges(vectors), start)
    if edges.size < 3:
        raise waveform.WaveformError("the oscillator did not start")
    return (edges.size - 1) / (edges[-1] - edges[0])


def supply_power(vectors, vdd, start, stop):
    drawn = -(vector(vectors, "i(vsupa)", "vsupa#branch") + vector(vectors, "i(vsupd)", "vsupd#branch"))
    return waveform.mean_power(vectors["time"], drawn, vdd, start, stop)


# OPEN-LOOP PRESET

class Preset:
    """Band and vtune for the open loop's target frequency.

    The band and vtune are searched on the oscillator with its loads alone, from the warm state, because a whole-loop
    run costs about twenty times as much a nanosecond. The whole loop then runs open at the found point, and its
    frequency corrects vtune through the oscillator gain at most twice.
    """

    def __init__(self, corner, mode, modulus, folder, behaviour=None):
        self.corner, self.mode, self.modulus, self.behaviour = corner, mode, modulus, behaviour
        self.folder = ngspice.prepare(folder)
        self.target = modulus * REFERENCE
        self.runs = 0
        self.points = 0
        self.ics = ()
        self.point_ics = ()

    def measure(self, band, vtune, stop=PRESET_STOP, start=PRESET_FROM):
        """Whole-loop open run, pump off, and its oscillator frequency."""
        if self.behaviour is not None:
            start = SEARCH_FROM
        name = f"open_{self.mode}_{band}_{self.runs}"
        self.runs += 1
        vectors = ngspice.run(self.folder, name, pll_deck(name, self.corner, self.mode, self.modulus, band, vtune,
                                                          NOMINAL, None, stop, self.behaviour, self.ics))
        vectors["fb_edges"] = rising(vectors, "fb", self.corner.vdd)
        return open_frequency(vectors, self.modulus, start, self.behaviour is not None), vectors

    def landed(self, band, vtune):
        """Open run at vtune. A run that stalls on a time step too small (seen once at ff, at the first time point)
        is made again 0.2 mV above and then below, and the vtune that ran is returned with its frequency."""
        for nudge in (0.0, NUDGE, -NUDGE):
            try:
                frequency, vectors = self.measure(band, vtune + nudge)
                return vtune + nudge, frequency, vectors
            except ngspice.SimulationError as error:
                if "timestep too small" not in str(error) or nudge == -NUDGE:
                    raise

    def point(self, band, vtune):
        """Oscillator-only run from the warm state and its frequency after the kick has settled."""
        name = f"point_{self.mode}_{self.points}"
        self.points += 1
        vectors = ngspice.run(self.folder, name, deck.oscillator(name, self.corner, self.mode, band, [(0, vtune)],
                                                                 POINT_STOP, MAX_STEP, ics=self.point_ics,
                                                                 kick=vco_bench.KICK))
        return vco_bench.frequency_after(vectors, POINT_SETTLE)

    def start_state(self):
        """Short warm run at the vco bench's warm band, for the band decisions."""
        name = f"start_{self.mode}"
        vdd = self.corner.vdd
        saved = " ".join(f"v({node})" for node in (*vco_bench.WARM_NODES, *vco_bench.GATE_BIAS,
                                                   *set(vco_bench.GATE_BIAS.values()), "outp", "outn"))
        vectors = ngspice.run(self.folder, name, deck.oscillator(name, self.corner, self.mode, vco_bench.WARM_BAND,
                                                                 [(0, vdd / 2)], vco_bench.WARM_STOP,
                                                                 vco_bench.WARM_STEP, saved=saved))
        self.point_ics = vco_bench.warm_ics(vectors)

    def band(self):
        """Successive approximation over the code at mid-supply, then the nearer of the last two codes."""
        if self.behaviour is not None:
            return self.behaviour.band, {}
        self.start_state()
        middle = self.corner.vdd / 2
        seen = {}
        code = 0
        for bit in reversed(range(4)):
            trial = code | (1 << bit)
            seen[trial] = self.point(trial, middle)
            if seen[trial] > self.target:
                code = trial
        for candidate in (code, code + 1):
            if candidate < BAND_CODES and candidate not in seen:
                seen[candidate] = self.point(candidate, middle)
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
        # In fallback the well is tied to vtune through a closed switch, so it takes no value of its own.
        slow = [node for node in deck.SLOW_NODES if self.mode == "hardened" or not node.endswith(".well")]
        coupled = (*vco_bench.WARM_NODES, *vco_bench.GATE_BIAS)
        name = f"warm_{self.mode}_{band}"
        saved = " ".join([*(f"v(xvco.{node})" for node in slow), *(f"v({node})" for node in coupled),
                          "v(outp)", "v(outn)"])
        vectors = ngspice.run(self.folder, name, deck.oscillator(name, self.corner, self.mode, band,
                                                                 [(0, self.corner.vdd / 2)], WARM_STOP, WARM_STEP,
                                                                 saved))
        t = vectors["time"]
        inside = t >= WARM_STOP - WARM_WINDOW
        mean = {name: float(np.mean(vector[inside])) for name, vector in vectors.items() if name != "time"}
        self.ics = tuple((node, mean[f"v(xvco.{node})"]) for node in slow)
        tank = (mean["v(outp)"] + mean["v(outn)"]) / 2
        # The gate-bias node is preset here as well, so the varactor gates start from their own means.
        self.point_ics = (*((f"xvco.{node}", value) for node, value in self.ics),
                          *((node, mean[f"v({node})"]) for node in coupled), ("outp", tank), ("outn", tank))

    def vtune(self, band):
        """Secant search of vtune on the oscillator alone, the gain across the found point, and the whole loop set
        on the target by that gain."""
        if self.behaviour is not None:
            frequency, vectors = self.measure(band, self.behaviour.vcentre)
            return (self.behaviour.vcentre, frequency, vectors), self.behaviour.kvco
        vtune, gain = self.oscillator_vtune(band)
        return self.land(band, vtune, gain), gain

    def vtune_limits(self):
        return 0.15, self.corner.vdd - 0.15

    def oscillator_vtune(self, band):
        """vtune of the target on the oscillator with its loads alone, and the gain across it."""
        vdd = self.corner.vdd
        low, high = self.vtune_limits()
        points = []
        vtune = vdd / 2
        for _ in range(POINT_RUNS):
            frequency = self.point(band, vtune)
            points.append((vtune, frequency))
            if abs(frequency - self.target) < POINT_TOLERANCE:
                break
            if len(points) == 1:
                vtune = float(np.clip(vtune + (self.target - frequency) / GAIN_GUESS, low, high))
                continue
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if f1 == f0:
                break
            vtune = float(np.clip(v1 + (self.target - f1) * (v1 - v0) / (f1 - f0), low, high))
        vtune = min(points, key=lambda point: abs(point[1] - self.target))[0]
        gain = (self.point(band, vtune + GAIN_PROBE) - self.point(band, vtune - GAIN_PROBE)) / (2 * GAIN_PROBE)
        if not np.isfinite(gain) or gain == 0:
            raise waveform.WaveformError(f"no oscillator gain at {vtune:.3f} V in band {band}")
        return vtune, gain

    def land(self, band, vtune, gain):
        """Whole-loop open runs from the oscillator's vtune until one lands within PRESET_TOLERANCE of the target.

        The first correction uses the oscillator's own gain, later ones the secant of the last two whole-loop runs,
        whose gain differs from the oscillator's by a few percent. The run closest to the target is returned.
        """
        low, high = self.vtune_limits()
        runs = []
        for _ in range(PRESET_RUNS):
            vtune, frequency, vectors = self.landed(band, vtune)
            runs.append((vtune, frequency, vectors))
            if abs(frequency - self.target) < PRESET_TOLERANCE:
                break
            slope = gain
            if len(runs) > 1:
                (v0, f0, _), (v1, f1, _) = runs[-2], runs[-1]
                if v1 != v0 and (f1 - f0) / (v1 - v0) * gain > 0:
                    slope = (f1 - f0) / (v1 - v0)
            vtune = float(np.clip(vtune + (self.target - frequency) / slope, low, high))
        return min(runs, key=lambda run: abs(run[1] - self.target))


# CLOSED LOOP

def alignment(fb_edges, ref_edges, nominal, after):
    """Reference edges that meet the open-loop run's feedback edges, from its first feedback edge after `after`.

    Returns the time at which that feedback edge would meet a reference edge sent at the nominal time, and the
    edge itself, which anchors every later run. The buffer's delay is taken from the open-loop run's own edges.
    """
    fb = rising_after(fb_edges, after)
    if fb.size == 0:
        raise waveform.WaveformError(f"no feedback edge after {after * 1e9:.0f} ns in the open-loop run")
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size == 0:
        raise waveform.WaveformError("no reference edge in the open-loop run")
    paired = waveform.phase_errors(nominal[(nominal > ref[0] - PERIOD / 2) & (nominal < ref[-1] + PERIOD / 2)],
                                   ref, PERIOD)
    delay = float(np.mean(paired))
    return fb[0] - delay, fb[0]


def step_edges(first, cycles_before, cycles_after):
    """Reference edges of a closed run: the nominal train up to the anchor, then the cycles of the run."""
    before = int(np.floor((first - 0.5e-9) / PERIOD))
    count = before + 1 + cycles_before + cycles_after + 1
    edges = first + (np.arange(count) - before) * PERIOD
    return edges, before + 1 + cycles_before, before


def closed_loop(corner, mode, modulus, band, vtune, open_vectors, folder, cycles, step, behaviour=None, ics=(),
                max_step=None, start_error=0.0):
    """Closed run of (cycles before the step, cycles after it), with the loop closed at start_error (feedback minus
    reference) and the reference moved by STEP from the step on when step is set."""
    vdd = corner.vdd
    first, anchor = alignment(open_vectors["fb_edges"], rising(open_vectors, "ref", vdd), NOMINAL, CLOSE_AFTER)
    edges, step_index, before = step_edges(first - start_error, *cycles)
    if step:
        edges[step_index:] += STEP
    enable_at = anchor + PERIOD / 2
    stop = edges[-1] + PERIOD / 2
    name = f"closed_{mode}_{sum(cycles)}_{'step' if step else 'twin'}{'_fine' if max_step else ''}"
    vectors = ngspice.run(folder, name, pll_deck(name, corner, mode, modulus, band, vtune, edges, enable_at, stop,
                                                 behaviour, ics, max_step))
    ref = rising(vectors, "ref", vdd)
    fb = rising(vectors, "fb", vdd)
    ref = ref[ref >= anchor - PERIOD / 2]
    fb = fb[fb >= anchor - PERIOD / 2]
    expected = edges.size - before
    if ref.size < expected:
        raise waveform.WaveformError(f"{ref.size} reference edges after the anchor, {expected} expected")
    return dict(vectors=vectors, ref=ref, fb=fb, step_index=step_index - before, anchor=anchor, stop=stop)


def oscillator_search(corner, mode, modulus, behaviour=None):
    """Band, warm state, and the oscillator's own vtune and gain at the target."""
    folder = ngspice.prepare(corner.folder / (mode if behaviour is None else f"{mode}_behavioural"))
    search = Preset(corner, mode, modulus, folder, behaviour)
    band, table = search.band()
    search.warm(band)
    if behaviour is not None:
        return search, dict(folder=folder, band=band, table=table, vtune=behaviour.vcentre, gain=behaviour.kvco)
    vtune, gain = search.oscillator_vtune(band)
    return search, dict(folder=folder, band=band, table=table, vtune=vtune, gain=gain)


def land(search, point):
    """The whole loop's open runs from the oscillator's point, and the preset that they give."""
    if search.behaviour is not None:
        (vtune, frequency, open_vectors), _ = search.vtune(point["band"])
    else:
        vtune, frequency, open_vectors = search.land(point["band"], point["vtune"], point["gain"])
    return dict(point, vtune=vtune, offset=frequency - search.target, runs=search.runs, points=search.points,
                open_vectors=open_vectors, ics=search.ics)


def preset(corner, mode, modulus, behaviour=None):
    return land(*oscillator_search(corner, mode, modulus, behaviour))


def closed(corner, mode, modulus, found, cycles, step, behaviour=None, max_step=None, start_error=0.0):
    return closed_loop(corner, mode, modulus, found["band"], found["vtune"], found["open_vectors"], found["folder"],
                       cycles, step, behaviour, found["ics"], max_step, start_error)


def settling_pair(corner, modulus, found, behaviour):
    """Step and twin around the behavioural oscillator. The kit flip-flops of the PFD can stall such a run on a
    too-small time step at a reference edge, and then both runs are made again at half the step, so that the pair
    still shares one time step."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for max_step in (None, BEHAVIOURAL_STEP / 2):
            jobs = [pool.submit(closed, corner, "hardened", modulus, found, (SETTLING_BEFORE, SETTLING_CYCLES), step,
                                behaviour, max_step) for step in (True, False)]
            try:
                step_run, twin_run = (job.result() for job in jobs)
                return dict(step=step_run, twin=twin_run, fine=max_step is not None)
            except ngspice.SimulationError as error:
                if max_step is not None or "timestep too small" not in str(error):
                    raise


# FIGURES

class Figures:
    """Figures of one bench run; each group is measured on its own so that one failure leaves the others."""

    def __init__(self):
        self.values, self.failures = {}, []

    def measure(self, what, action):
        try:
            action()
        except waveform.WaveformError as error:
            self.failures.append(f"{what}: {error}")


def pair_errors(pair):
    """Phase errors of a step run and its twin, cut to the same cycles, and the step's index among them."""
    errors = waveform.phase_errors(pair["step"]["ref"], pair["step"]["fb"], PERIOD)
    twin = waveform.phase_errors(pair["twin"]["ref"], pair["twin"]["fb"], PERIOD)
    size = min(errors.size, twin.size)
    return errors[:size], twin[:size], pair["step"]["step_index"]


def step_figures(figures, pair, after, prefix="", settled=True):
    """Residual against the twin, the twin's static error and drift, and the peak of the step response.

    With settled false, a twin that still moves gives no static error and no failure, and the reason goes to stderr.
    """
    errors, twin, index = pair_errors(pair)
    residual = waveform.twin_residual(errors, twin, index, -STEP, after)
    figures[f"{prefix}residual_signed_pct"] = residual * 100
    figures[f"{prefix}residual_pct"] = abs(residual) * 100
    figures[f"{prefix}peak_error_ps"] = float(np.max(np.abs(errors[index:] - twin[index:]))) * 1e12
    figures[f"{prefix}twin_drift_ps_per_cycle"] = waveform.tail_drift(twin, LAST) * 1e12
    try:
        static, _ = waveform.settled_error(twin, LAST, MAX_DRIFT)
    except waveform.WaveformError as error:
        if settled:
            raise
        print(f"static error not given, {prefix}twin: {error}", file=sys.stderr)
    else:
        figures[f"{prefix}static_error_ps"] = static * 1e12
    return errors, twin, index


def model_gap(loop, pair, after):
    """Largest gap between the model's step response and a run's step minus its twin, as a share of the step."""
    errors, twin, index = pair_errors(pair)
    response = model.step_response(loop, STEP, after)
    measured = (errors - twin)[index:index + after + 1]
    if measured.size != response.size:
        raise waveform.WaveformError(f"{measured.size} cycles after the step, {response.size} wanted")
    return float(np.max(np.abs(measured - response))) / STEP * 100, float(response[after] / -STEP) * 100


def report(corner, modulus, hardened, fallback, runs, started):
    """Count, correction, static error, duty and power from the transistor pair, the residual from it or from the
    settling pair, and the model's gap to them."""
    vdd = corner.vdd
    result = Figures()
    figures = result.values

    presets = (("", hardened),) if fallback is None else (("", hardened), ("fallback_", fallback))
    for tag, found in presets:
        figures[f"{tag}band_code"] = found["band"]
        figures[f"{tag}preset_vtune_v"] = found["vtune"]
        figures[f"{tag}preset_offset_mhz"] = found["offset"] / 1e6
        if np.isfinite(found["gain"]):
            figures[f"{tag}kvco_mhz_per_v"] = found["gain"] / 1e6
        figures[f"{tag}open_loop_runs"] = found["runs"]
        figures[f"{tag}oscillator_runs"] = found["points"]

    settling, locked, fallback_run = runs.get("settling"), runs["locked"], runs.get("fallback")
    if "start_error" in runs:
        figures["start_error_ps"] = runs["start_error"] * 1e12
    for failure in runs.get("failures", ()):
        result.failures.append(failure)

    # The forty cycles on transistors give the residual where they run, the settling pair elsewhere.
    forty = locked["after"] >= AFTER

    def settling_phase():
        errors, twin, index = step_figures(figures, settling, AFTER, "settling_")
        if not forty:
            figures["residual_pct"] = figures["settling_residual_pct"]
        figures["settling_cycles"] = waveform.settling_cycles(errors, twin, index, -STEP)
        figures["settling_half_step"] = int(settling["fine"])

    def locked_phase():
        # The short run's twin can still move at its end. Its static error is then not given,
        # so that row fails, while the step minus the twin still gives the correction.
        step_figures(figures, locked, locked["after"], "locked_", settled=forty)
        if forty:
            figures["residual_pct"] = figures["locked_residual_pct"]
        if "locked_static_error_ps" in figures:
            figures["static_error_ps"] = figures["locked_static_error_ps"]
        figures["correction_pct"] = 100 - figures["locked_residual_signed_pct"]
        figures["locked_cycles_after_step"] = locked["after"]

    def agreement():
        # The model is built from this corner's pump and filter around the gain found by the open-loop runs. It is
        # held to the forty transistor cycles where they run, and elsewhere to both the settling pair and the short run.
        pairs = [("locked", locked, locked["after"])]
        if settling is not None:
            pairs.append(("settling", settling, AFTER))
        gaps = {tag: model_gap(runs["model"], pair, after) for tag, pair, after in pairs}
        for tag, (gap, _) in gaps.items():
            figures[f"model_error_{tag}_pct"] = gap
        figures["model_error_pct"] = gaps["locked"][0] if forty else max(gap for gap, _ in gaps.values())
        figures["model_residual_signed_pct"] = gaps["settling" if "settling" in gaps and not forty else "locked"][1]

    def power():
        # The twin has no step, so its window from the step's cycle on is lock alone.
        for key, run in (("power_hardened_mw", locked["twin"]), ("power_fallback_mw", fallback_run)):
            if run is not None:
                window = (run["anchor"] + PERIOD * (1 + run["before"]), run["stop"] - PERIOD / 4)
                figures[key] = supply_power(run["vectors"], vdd, *window) * 1e3

    def counts():
        total = periods = 0
        for tag, run in (("hardened", locked["step"]), ("hardened", locked["twin"]), ("fallback", fallback_run)):
            if run is None:
                continue
            fb = rising_after(rising(run["vectors"], "fb", vdd), SEARCH_FROM)
            counted = waveform.cycle_counts(oscillator_edges(run["vectors"]), fb)
            errors = waveform.count_errors(counted, modulus)
            figures[f"{tag}_count_errors"] = figures.get(f"{tag}_count_errors", 0) + errors
            total += errors
            periods += counted.size
        figures["count_errors"] = total
        figures["counted_periods"] = periods

    def duty():
        run = locked["step"]
        t = run["vectors"]["time"]
        inside = (t >= run["anchor"] + PERIOD) & (t <= run["stop"] - PERIOD / 4)
        cycles = waveform.duty_cycles(t[inside], vector(run["vectors"], "v(clk_out)")[inside], vdd / 2)
        figures["out_duty_pct"] = waveform.worst_from_half(cycles) * 100

    if settling is not None:
        result.measure("settling run", settling_phase)
    result.measure("transistor cycles", locked_phase)
    result.measure("model agreement", agreement)
    result.measure("power", power)
    result.measure("divider counts", counts)
    result.measure("output duty cycle", duty)
    figures["loop_wall_s"] = time.time() - started
    return result


def behavioural_only(corner, modulus, behaviour):
    """Development deck: the step and its twin with the oscillator and divider as equations."""
    found = preset(corner, "hardened", modulus, behaviour)
    pair = settling_pair(corner, modulus, found, behaviour)
    result = Figures()

    def phase():
        errors, twin, index = step_figures(result.values, pair, AFTER)
        result.values["settling_cycles"] = waveform.settling_cycles(errors, twin, index, -STEP)
        result.values["settling_half_step"] = int(pair["fine"])

    result.measure("phase error", phase)
    return result, {"settling": pair}


def locked_pair(corner, mode, modulus, found, start_error, cycles=(LOCKED_BEFORE, LOCKED_AFTER), twin_only=False):
    """Transistor runs from the found preset, closed at the given phase error: (cycles before, after the step)."""
    steps = (False,) if twin_only else (True, False)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {step: pool.submit(closed, corner, mode, modulus, found, cycles, step, start_error=start_error)
                for step in steps}
        done = {step: dict(job.result(), before=cycles[0], after=cycles[1]) for step, job in jobs.items()}
    return done[False] if twin_only else dict(step=done[True], twin=done[False], before=cycles[0], after=cycles[1])


def settling_run(corner, modulus, behaviour):
    return settling_pair(corner, modulus, preset(corner, "hardened", modulus, behaviour), behaviour)


def transistor_loop(corner, modulus, started, forty=False):
    """Preset, the settling pair around the oscillator fitted to the search's gain and vtune, and sixteen transistor
    cycles at the settling twin's static error. At tt, or with forty, forty transistor cycles after
    the step from zero phase error take their place."""
    forty = forty or corner.name in FORTY_CYCLE_CORNERS
    runs = {"failures": []}
    with concurrent.futures.ThreadPoolExecutor(max_workers=6) as pool:
        fallback = pool.submit(preset, corner, "fallback", modulus) if corner.name in FALLBACK_CORNERS else None
        search, point = oscillator_search(corner, "hardened", modulus)

        # The settling pair and the model need only the oscillator's gain and vtune, so they run beside the whole
        # loop's open runs.
        landing = pool.submit(land, search, point)
        model_job = pool.submit(model_bench.measure_loop, corner, point["folder"] / "model", "hardened", modulus,
                                point["gain"], point["vtune"])
        fitted = Behaviour(kvco=point["gain"], vcentre=point["vtune"], band=point["band"])
        settling_job = pool.submit(settling_run, corner, modulus, fitted)

        hardened = landing.result()
        if forty:
            forty_job = pool.submit(locked_pair, corner, "hardened", modulus, hardened, 0.0, (SETTLING_BEFORE, AFTER))
        runs["settling"] = settling_job.result()
        start_error = 0.0
        try:
            twin = pair_errors(runs["settling"])[1]
            start_error = waveform.settled_error(twin, LAST, MAX_DRIFT)[0]
        except waveform.WaveformError as error:
            runs["failures"].append(f"start of the transistor cycles: settling twin {error}")
        runs["start_error"] = start_error

        if fallback is not None:
            fallback = fallback.result()
            fallback_job = pool.submit(locked_pair, corner, "fallback", modulus, fallback, start_error, twin_only=True)
        if forty:
            runs["locked"] = forty_job.result()
        else:
            runs["locked"] = locked_pair(corner, "hardened", modulus, hardened, start_error)
        runs["model"] = model_job.result()
        if fallback is not None:
            runs["fallback"] = fallback_job.result()
    return report(corner, modulus, hardened, fallback, runs, started), runs


def save_errors(folder, runs):
    header = ("feedback minus reference edge at the PFD, ps, one line a reference cycle: step run, step-free twin "
              "({})")
    for key, name, what in (("settling", "phase_error_ps.txt", "PFD, pump and filter around the fitted oscillator"),
                            ("locked", "locked_phase_error_ps.txt", "every block on transistors")):
        if key in runs:
            try:
                errors, twin, _ = pair_errors(runs[key])
            except waveform.WaveformError:
                continue
            np.savetxt(folder / name, np.column_stack([errors, twin]) * 1e12, fmt="%.3f", header=header.format(what))


def main():
    parser = argparse.ArgumentParser(description="Closed-loop phase step of the whole PLL")
    parser.add_argument("--modulus", type=int, choices=(31, 32), default=32)
    parser.add_argument("--behavioural", action="store_true",
                        help="oscillator and divider as equations, pump and filter as transistors")
    parser.add_argument("--kvco", type=float, default=-300e6, help="behavioural gain in Hz/V")
    parser.add_argument("--vcentre", type=float, default=0.6, help="behavioural vtune at the target in V")
    parser.add_argument("--band", type=int, default=6, help="band code of the behavioural run's tuning port")
    parser.add_argument("--preset", action="store_true", help="the open-loop preset alone, in hardened mode")
    parser.add_argument("--forty", action="store_true",
                        help="forty transistor cycles after the step from zero phase error, in place of the sixteen")
    arguments = parser.parse_args()

    started = time.time()
    corner = Corner.from_environment()
    ngspice.PRIORITY = 1
    if arguments.preset:
        found = preset(corner, "hardened", arguments.modulus)
        result, runs = Figures(), {}
        result.values.update(band_code=found["band"], preset_vtune_v=found["vtune"],
                             preset_offset_mhz=found["offset"] / 1e6, kvco_mhz_per_v=found["gain"] / 1e6,
                             open_loop_runs=found["runs"], oscillator_runs=found["points"],
                             loop_wall_s=time.time() - started)
    elif arguments.behavioural:
        behaviour = Behaviour(kvco=arguments.kvco, vcentre=arguments.vcentre, band=arguments.band)
        result, runs = behavioural_only(corner, arguments.modulus, behaviour)
    else:
        result, runs = transistor_loop(corner, arguments.modulus, started, arguments.forty)

    save_errors(corner.folder, runs)
    ngspice.finish(result.values, result.failures)


if __name__ == "__main__":
    main()
