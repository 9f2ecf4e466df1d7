#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import deck, ngspice, waveform  # noqa: E402
from dayguard.corner import Corner  # noqa: E402

STOP = 15e-9
SETTLED = 6e-9
MAX_STEP = 3e-12
COLD, ROOM, HOT = -40, 27, 125
HEADROOM = 0.25                         # matched range of the pump from each rail

# Process corners with their passives and supply, and the pump bench's band, which holds 6.4 GHz near 0.42 V of vtune
CORNERS = {"tt": ("typ", 1.2, 7), "ss": ("wcs", 1.14, 4), "ff": ("bcs", 1.26, 10)}

# Band search as pll_ctrl makes it: the prescaler's cycles in 64 reference cycles of 5 ns
GATE = 64 * 5e-9
COUNTS = {6.2e9: 992, 6.4e9: 1024}
BAND_CODES = 16

# Secant search for vtune
FREQUENCY_TOLERANCE = 0.5e6
SECANT_STEP = 0.05
SECANT_TRIES = 5
VTUNE_LIMITS = (0.05, 0.05)             # from each rail, beyond which the secant gives up


class SearchError(RuntimeError):
    """A secant or band search that found no answer."""


# SEARCHES

def prescaler_count(frequency):
    """Count of pll_ctrl's ripple counter for one search window."""
    if not math.isfinite(frequency) or frequency <= 0:
        raise SearchError(f"no oscillation to count ({frequency})")
    return math.floor(frequency / 2 * GATE)


def band_search(count_of, target):
    """Band code that pll_ctrl's search settles on, given the count of each band at the preset voltage.

    Four decisions set one bit each from the top, and the last decision's neighbour is counted so that the nearer
    count of the two wins.
    """
    code, trial = 0, 8
    for decision in range(4):
        count = count_of(trial)
        fast = count >= target
        if fast:
            code = trial
        if decision < 3:
            trial = code | (4 >> decision)
    kept = count
    if fast and trial == BAND_CODES - 1:
        return trial
    if fast:
        neighbour = trial + 1
        return neighbour if abs(count_of(neighbour) - target) < abs(kept - target) else code
    return code + 1 if abs(kept - target) < abs(count_of(code) - target) else code


def solve_vtune(frequency_at, target, start, vdd):
    """vtune at which frequency_at(vtune) meets target, by secant from start and start + SECANT_STEP."""
    low, high = VTUNE_LIMITS[0], vdd - VTUNE_LIMITS[1]
    points = [(v, frequency_at(v)) for v in (start, start + SECANT_STEP)]
    for _ in range(SECANT_TRIES):
        (v0, f0), (v1, f1) = points[-2:]
        if abs(f1 - target) < FREQUENCY_TOLERANCE:
            return v1, f1
        if f1 == f0:
            raise SearchError(f"the frequency does not move between {v0:.3f} and {v1:.3f} V")
        v = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        if not low <= v <= high:
            raise SearchError(f"{target / 1e9:.4f} GHz needs vtune {v:.3f} V, outside {low:.2f} to {high:.2f} V")
        points.append((v, frequency_at(v)))
    v, f = points[-1]
    if abs(f - target) >= FREQUENCY_TOLERANCE:
        raise SearchError(f"{(f - target) / 1e6:+.2f} MHz from {target / 1e9:.4f} GHz after {SECANT_TRIES} steps")
    return v, f


# DECKS

def corner_at(folder, process, vdd, temperature):
    folder = ngspice.prepare(folder)
    models = ngspice.kit_root() / "libs.tech" / "ngspice" / "models"
    passives = CORNERS[process][0]
    path = folder / "header.spice"
    path.write_text(f"* {process} at {vdd} V and {temperature} C\n"
                    f".lib {models}/cornerMOSlv.lib mos_{process}\n"
                    f".lib {models}/cornerRES.lib res_{passives}\n.lib {models}/cornerCAP.lib cap_{passives}\n"
                    f".temp {temperature}\n.param vdd={vdd}\n")
    return path


def preset_deck(name, corner, mode):
    """Pump holding vtune at its preset voltage into the filter and tuning port, tank still."""
    hard, filt = deck.MODES[mode]
    levels = dict(deck.band_levels(0), hard=hard, filt=filt, preset=1, cp_en=0, up=0, upb=1, dn=0, dnb=1)
    return "\n".join([f"preset {name}", *deck.includes(corner, ()), "",
                      *deck.supplies(corner.vdd, ("iref_cp",)), *deck.controls(levels, corner.vdd),
                      "* STILL TANK",
                      "vtankp outp 0 0.45",
                      "vtankn outn 0 0.45",
                      "",
                      "* BLOCKS",
                      "xcp vdda 0 iref_cp up upb dn dnb cp_en preset hard vtune cp",
                      "xlf vtune 0 vdda preset loop_filter",
                      "xtune vdda 0 outp outn vtune band0 band1 band2 band3 hard filt vco_tune",
                      ".control",
                      "op",
                      f"write {name}.raw v(vtune)",
                      ".endc",
                      ".end",
                      ""])


class Oscillator:
    """Frequency of the oscillator with its loads at one process, supply and temperature.

    Jobs on other threads share one instance for each set of conditions, and each run is made once, because two runs
    of one name in one folder would overwrite each other's files.
    """

    shared = {}
    guard = threading.Lock()

    @classmethod
    def at(cls, folder, netlist, process, vdd, temperature):
        key = folder, process, round(vdd, 3), temperature
        with cls.guard:
            if key not in cls.shared:
                cls.shared[key] = cls(folder, netlist, process, vdd, temperature)
            return cls.shared[key]

    def __init__(self, folder, netlist, process, vdd, temperature):
        folder = ngspice.prepare(folder / f"{process}_{vdd:.2f}v_{temperature}c")
        self.corner = Corner(f"{process}{temperature}", vdd, corner_at(folder, process, vdd, temperature), netlist,
                             folder)
        self.results = {}
        self.locks = {}
        self.guard = threading.Lock()

    def once(self, key, measure):
        with self.guard:
            lock = self.locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self.results:
                self.results[key] = measure()
            return self.results[key]

    def preset(self, mode):
        name = f"preset_{mode}"
        return self.once(("preset", mode), lambda: float(
            ngspice.run(self.corner.folder, name, preset_deck(name, self.corner, mode))["v(vtune)"][0]))

    def frequency(self, mode, band, vtune):
        name = f"{mode}_b{band}_{vtune:.5f}".replace(".", "p")

        def measure():
            vectors = ngspice.run(self.corner.folder, name, deck.oscillator(name, self.corner, mode, band,
                                                                          [(0, vtune)], STOP, MAX_STEP))
            edges = waveform.crossings(vectors["time"], vectors["v(outp)"] - vectors["v(outn)"], 0.0)
            edges = edges[edges >= SETTLED]
            if edges.size < 20:
                raise SearchError(f"{name}: {edges.size} zero crossings after {SETTLED * 1e9:.0f} ns")
            return (edges.size - 1) / (edges[-1] - edges[0])

        return self.once((mode, band, round(vtune, 5)), measure)


# TRACKING

def tracking(folder, netlist, process, mode):
    """Preset and the vtune that keeps the preset's frequency at 27 C, at each temperature, in the corner's band."""
    _, vdd, band = CORNERS[process]
    room = Oscillator.at(folder, netlist, process, vdd, ROOM)
    preset = room.preset(mode)
    target = room.frequency(mode, band, preset)
    rows = [(ROOM, preset, preset, target)]
    for temperature in (COLD, HOT):
        oscillator = Oscillator.at(folder, netlist, process, vdd, temperature)
        moved = oscillator.preset(mode)
        vtune, _ = solve_vtune(lambda v: oscillator.frequency(mode, band, v), target, moved, vdd)
        rows.append((temperature, moved, vtune, target))
    return band, sorted(rows)


# SEARCH AT ONE END, LOCK AT THE OTHER

def crossing(folder, netlist, process, vdd, mode, target, found_at, locked_at):
    """Band chosen at the preset of one temperature and the lock vtune of that band at the other."""
    search = Oscillator.at(folder, netlist, process, vdd, found_at)
    preset = search.preset(mode)
    band = band_search(lambda code: prescaler_count(search.frequency(mode, code, preset)), COUNTS[target])
    lock = Oscillator.at(folder, netlist, process, vdd, locked_at)
    start = lock.preset(mode)
    try:
        vtune, _ = solve_vtune(lambda v: lock.frequency(mode, band, v), target, start, vdd)
    except SearchError as error:
        return band, preset, start, None, str(error)
    return band, preset, start, vtune, ""


def main():
    parser = argparse.ArgumentParser(description="Preset voltage against the tuning curve's drift with temperature")
    parser.add_argument("netlist", type=Path, help="concatenated leaf blocks")
    parser.add_argument("run", choices=("tracking", "crossing"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--modes", nargs="+", default=list(deck.MODES), choices=list(deck.MODES))
    parser.add_argument("--vdd", nargs="+", type=float, default=[1.14, 1.26])
    parser.add_argument("--targets", nargs="+", type=float, default=list(COUNTS), choices=list(COUNTS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "temperature_drift")
    arguments = parser.parse_args()
    netlist = arguments.netlist.resolve()
    folder = arguments.folder.resolve()

    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        if arguments.run == "tracking":
            jobs = {(process, mode): pool.submit(tracking, folder / "tracking", netlist, process, mode)
                    for process in arguments.corners for mode in arguments.modes}
            print("| Corner | Mode | Band | Temperature (C) | Preset (V) | vtune at the 27 C frequency (V) "
                  "| Error (mV) |")
            print("|---|---|---|---|---|---|---|")
            for (process, mode), job in jobs.items():
                try:
                    band, rows = job.result()
                except (ngspice.SimulationError, waveform.WaveformError, SearchError) as error:
                    failures.append(f"{process} {mode}: {error}")
                    continue
                for temperature, preset, vtune, _ in rows:
                    print(f"| {process} | {mode} | {band} | {temperature} | {preset:.3f} | {vtune:.3f} "
                          f"| {1e3 * (preset - vtune):+.0f} |")
        else:
            cases = [(process, vdd, mode, target, found, locked) for process in arguments.corners
                     for vdd in arguments.vdd for mode in arguments.modes for target in arguments.targets
                     for found, locked in ((COLD, HOT), (HOT, COLD))]
            jobs = {case: pool.submit(crossing, folder / "crossing", netlist, *case) for case in cases}
            print("| Corner | vdd (V) | Mode | Target (GHz) | Band found at (C) | Band | Preset there (V) "
                  "| Locked at (C) | Preset there (V) | Lock vtune (V) | Matched range (V) | Inside |")
            print("|---|---|---|---|---|---|---|---|---|---|---|---|")
            for (process, vdd, mode, target, found, locked), job in jobs.items():
                try:
                    band, preset, start, vtune, error = job.result()
                except (ngspice.SimulationError, waveform.WaveformError, SearchError) as error:
                    failures.append(f"{process} {vdd} V {mode} {target / 1e9} GHz found at {found} C: {error}")
                    continue
                low, high = HEADROOM, vdd - HEADROOM
                inside = vtune is not None and low <= vtune <= high
                if not inside:
                    failures.append(f"{process} {vdd} V {mode} {target / 1e9} GHz, band {band} found at {found} C "
                                    f"locks {'at ' + format(vtune, '.3f') + ' V' if vtune is not None else 'nowhere'} "
                                    f"at {locked} C {error}".rstrip())
                shown = f"{vtune:.3f}" if vtune is not None else "none"
                print(f"| {process} | {vdd:.2f} | {mode} | {target / 1e9:.1f} | {found} | {band} | {preset:.3f} "
                      f"| {locked} | {start:.3f} | {shown} | {low:.2f} to {high:.2f} | {'yes' if inside else 'no'} |")
    for failure in failures:
        print(f"failed, {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
