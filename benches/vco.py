#!/usr/bin/env python3
import concurrent.futures
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import deck, ngspice, waveform  # noqa: E402
from dayguard.corner import Corner  # noqa: E402

TARGET = 6.4e9
BAND = 8
STEP_V = 0.01
STEP_AT = 15e-9
STEP_STOP = 40e-9
STEP_WINDOW = (33e-9, 37e-9)
GAIN_POINTS = (0.45, 0.75)
SETTLED = 6e-9
SHORT_STOP = 15e-9
STARTUP_FILTER = 0.3e-6
STARTUP_STOP = 0.6e-6
STARTUP_WINDOW = 20e-9
WELL_NODE = "xvco.xtune.well"


def oscillator_deck(name, corner, mode, vtune_points, stop, steps_per_cycle, well_ic=None, filt_at=None):
    ics = () if well_ic is None else ((WELL_NODE, well_ic),)
    return deck.oscillator(name, corner, mode, BAND, vtune_points, stop, 1 / TARGET / steps_per_cycle, ics=ics,
                           filt_at=filt_at)


def frequencies(vectors, windows):
    t = vectors["time"]
    edges = waveform.crossings(t, vectors["v(outp)"] - vectors["v(outn)"], 0.0)
    result = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 3:
            raise waveform.WaveformError(f"{inside.size} oscillator edges between {start:.3g} and {stop:.3g} s")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return result


def run(folder, name, text, windows):
    return frequencies(ngspice.run(folder, name, text), windows)


def main():
    started = time.time()
    corner = Corner.from_environment()
    folder = ngspice.prepare(corner.folder)
    vdd = corner.vdd
    middle = vdd / 2
    steady = [(SETTLED, SHORT_STOP)]
    jobs = {
        "gain_low": (oscillator_deck("gain_low", corner, "hardened", [(0, GAIN_POINTS[0])], SHORT_STOP, 50), steady),
        "gain_high": (oscillator_deck("gain_high", corner, "hardened", [(0, GAIN_POINTS[1])], SHORT_STOP, 50), steady),
        "trap_50": (oscillator_deck("trap_50", corner, "hardened", [(0, middle)], SHORT_STOP, 50), steady),
        "trap_200": (oscillator_deck("trap_200", corner, "hardened", [(0, middle)], SHORT_STOP, 200), steady),
        "step_none": (oscillator_deck("step_none", corner, "hardened", [(0, middle)], STEP_STOP, 50),
                      [STEP_WINDOW]),
        "step_static": (oscillator_deck("step_static", corner, "hardened", [(0, middle + STEP_V)], STEP_STOP, 50),
                        [STEP_WINDOW]),
        "step_fast": (oscillator_deck("step_fast", corner, "hardened",
                                      [(0, middle), (STEP_AT, middle), (STEP_AT + 10e-12, middle + STEP_V)],
                                      STEP_STOP, 50), [STEP_WINDOW]),
        "startup": (oscillator_deck("startup", corner, "hardened", [(0, middle)], STARTUP_STOP, 50, well_ic=0,
                                    filt_at=STARTUP_FILTER),
                    [(start, start + STARTUP_WINDOW) for start in
                     np.arange(STARTUP_FILTER, STARTUP_STOP - STARTUP_WINDOW / 2, 50e-9)]),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, folder, name, text, windows) for name, (text, windows) in jobs.items()}
        result = {name: future.result() for name, future in futures.items()}

    gain = (result["gain_high"][0] - result["gain_low"][0]) / (GAIN_POINTS[1] - GAIN_POINTS[0])
    static = result["step_static"][0] - result["step_none"][0]
    dynamic = result["step_fast"][0] - result["step_none"][0]
    startup = np.array(result["startup"])
    figures = {
        "band": BAND,
        "frequency_mid_mhz": result["trap_200"][0] / 1e6,
        "kvco_mhz_per_v": gain / 1e6,
        "kvco_sign": float(np.sign(gain)),
        "step_gain_pct": 100 * dynamic / static,
        "trap_error_mhz": (result["trap_50"][0] - result["trap_200"][0]) / 1e6,
        "startup_drift_mhz": float(startup.max() - startup.min()) / 1e6,
        "vco_wall_s": time.time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
