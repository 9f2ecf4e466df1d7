#!/usr/bin/env python3
import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import deck, ngspice, waveform  # noqa: E402
from dayguard.corner import Corner  # noqa: E402

TARGET = 6.4e9
STOP = 15e-9
SETTLED = 6e-9
MAX_STEP = 3e-12
TEMPERATURES = (-40, 125)


def header(folder, temperature, vdd):
    models = ngspice.kit_root() / "libs.tech" / "ngspice" / "models"
    path = folder / "header.spice"
    path.write_text(f"* tt at {temperature} C\n.lib {models}/cornerMOSlv.lib mos_tt\n"
                    f".lib {models}/cornerRES.lib res_typ\n.lib {models}/cornerCAP.lib cap_typ\n"
                    f".temp {temperature}\n.param vdd={vdd}\n")
    return path


def frequency(corner, mode, band, vtune, tag):
    name = f"{mode}_{tag}"
    vectors = ngspice.run(corner.folder, name, deck.oscillator(name, corner, mode, band, [(0, vtune)], STOP,
                                                               MAX_STEP))
    edges = waveform.crossings(vectors["time"], vectors["v(outp)"] - vectors["v(outn)"], 0.0)
    edges = edges[edges >= SETTLED]
    return (edges.size - 1) / (edges[-1] - edges[0])


def lock_voltage(corner, mode, band):
    """vtune at which the band meets the target, by secant from two points."""
    points = [(v, frequency(corner, mode, band, v, f"{v:.3f}")) for v in (0.5, 0.7)]
    for attempt in range(4):
        (v0, f0), (v1, f1) = points[-2:]
        v = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        points.append((v, frequency(corner, mode, band, v, f"step{attempt}")))
        if abs(points[-1][1] - TARGET) < 0.5e6:
            break
    return points[-1]


def main():
    parser = argparse.ArgumentParser(description="vtune at 6.4 GHz with one band code at both temperature extremes")
    parser.add_argument("netlist", type=Path, help="concatenated leaf blocks")
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "temperature_drift")
    arguments = parser.parse_args()

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for temperature in TEMPERATURES:
            folder = ngspice.prepare(arguments.folder / f"t{temperature}")
            corner = Corner(f"tt{temperature}", arguments.vdd, header(folder, temperature, arguments.vdd),
                            arguments.netlist.resolve(), folder)
            for mode in deck.MODES:
                jobs[mode, temperature] = pool.submit(lock_voltage, corner, mode, arguments.band)
        result = {key: job.result() for key, job in jobs.items()}
    for mode in deck.MODES:
        cold, hot = (result[mode, temperature] for temperature in TEMPERATURES)
        print(f"{mode}: band {arguments.band}, vdd {arguments.vdd} V, vtune at 6.4 GHz {cold[0]:.3f} V at -40 C "
              f"and {hot[0]:.3f} V at 125 C, a shift of {1e3 * (hot[0] - cold[0]):.0f} mV "
              f"(frequency error {1e-6 * (cold[1] - TARGET):.2f} and {1e-6 * (hot[1] - TARGET):.2f} MHz)")


if __name__ == "__main__":
    main()
