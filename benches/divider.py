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
SMALL = 0.35                # single-ended amplitude, the smallest the prescaler must divide
TOP = 6.6e9                 # top of the chosen band with margin, the highest the counters see
RELEASE = 1e-9
COUNT_FROM = 6e-9
STOP = 36e-9
MARGIN = 1e-9               # feedback edges this close to the end are not counted
STEPS_PER_CYCLE = 50
SAVED = "v(outp) v(outn) v(fb) i(vsupa) i(vsupd)"
FULL_SPEED = ("tt", "ff")   # processes at which 7.2 GHz must count; at ss only the frequencies the loop visits


def cases():
    """Name, input frequency, single-ended amplitude and modulus of each counted case."""
    found = []
    for modulus in (31, 32):
        found += [(f"top_{modulus}", TOP, SMALL, modulus), (f"6g2_{modulus}", 6.2e9, NOMINAL, modulus),
                  (f"6g4_{modulus}", 6.4e9, NOMINAL, modulus), (f"7g2_{modulus}", 7.2e9, NOMINAL, modulus)]
    return found


def period_errors(counts, modulus, expected):
    """Periods whose count is not the modulus, plus each period missing from a divider that stopped or slowed."""
    return waveform.count_errors(counts, modulus) + max(0, expected - len(counts))


def counted(name, process):
    """Whether a case enters count_errors: 7.2 GHz is required at tt and ff only."""
    return not name.startswith("7g2") or process in FULL_SPEED


def divider_deck(name, corner, frequency, amplitude, modulus, stop=STOP, saved=SAVED):
    vdd = corner.vdd
    lines = [f"divider {name}", *deck.includes(corner, ("divider.inc",)),
             f".include {ROOT / 'blocks' / 'out_buffer.sp'}", "",
             *deck.supplies(vdd, ()), f"vsupb vbuf 0 {vdd}",
             *deck.controls({"s_sel": int(modulus == 32)}, vdd, {"div_rst": (RELEASE, 1, 0)}),
             "* OSCILLATOR: SINE THROUGH THE TANK'S PARALLEL LOSS",
             f"vsrcp srcp 0 sin({COMMON_MODE} {amplitude} {frequency:.6e} 0 0 0)",
             f"vsrcn srcn 0 sin({COMMON_MODE} {amplitude} {frequency:.6e} 0 0 180)",
             f"rsrcp srcp outp {SOURCE_OHMS}",
             f"rsrcn srcn outn {SOURCE_OHMS}",
             "",
             "* LOADS AS IN THE PLL: WIRE, OUTPUT BUFFER INTO 50 FF, PFD FLOP ON FB",
             "cwoutp outp 0 8f",
             "cwoutn outn 0 8f",
             "xbuf vbuf 0 outp outn clk_out clk_out_b out_buffer",
             "cload clk_out 0 50f",
             "cload_b clk_out_b 0 50f",
             "cwfb fb 0 4f",
             "xfbload fbq fbqn fb vbench vbench vbench 0 sg13g2_dfrbp_1",
             "",
             "xdiv vdda vddd 0 outp outn s_sel div_rst fb divider",
             *deck.transient(name, stop, 1 / frequency / STEPS_PER_CYCLE, saved)]
    return "\n".join(lines)


def count(folder, corner, case, saved=SAVED):
    name, frequency, amplitude, modulus = case
    vectors = ngspice.run(folder, name, divider_deck(name, corner, frequency, amplitude, modulus, saved=saved))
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


def main():
    parser = argparse.ArgumentParser(description="Divider counts per feedback period")
    parser.add_argument("--case", action="append", help="run only these cases (development)")
    parser.add_argument("--save", default="", help="more vectors to write (development)")
    arguments = parser.parse_args()
    started = time.time()
    corner = Corner.from_environment()
    folder = ngspice.prepare(corner.folder)
    chosen = [case for case in cases() if not arguments.case or case[0] in arguments.case]
    saved = f"{SAVED} {arguments.save}"
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = pool.map(lambda case: count(folder, corner, case, saved), chosen)
        results = dict(zip((case[0] for case in chosen), runs))
    process = os.environ.get("SIGNOFF_PROCESS", corner.name)
    figures = {"count_errors": sum(result["errors"] for name, result in results.items() if counted(name, process))}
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
    figures["divider_wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
