#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import deck, ngspice  # noqa: E402
from dayguard.corner import Corner  # noqa: E402

FREQUENCY = 6.3e9
TANK_COMMON = 0.45          # V, about the centre-tap level
CODES = range(16)


def copies(vdd):
    """One vco_tune for each mode and code, each driven differentially with 1 V at FREQUENCY from its own pair."""
    lines = []
    for mode, (hard, filt) in deck.MODES.items():
        for code in CODES:
            tag = f"{mode[0]}{code}"
            levels = deck.band_levels(code)
            lines += [
                f"xdut_{tag} vdda 0 p_{tag} n_{tag} vtune b0_{tag} b1_{tag} b2_{tag} b3_{tag} h_{tag} f_{tag} vco_tune",
                *(f"vb{bit}_{tag} b{bit}_{tag} 0 {levels[f'band{bit}'] * vdd}" for bit in range(4)),
                f"vh_{tag} h_{tag} 0 {hard * vdd}",
                f"vf_{tag} f_{tag} 0 {filt * vdd}",
                f"vp_{tag} p_{tag} 0 dc {TANK_COMMON} ac 0.5",
                f"vn_{tag} n_{tag} 0 dc {TANK_COMMON} ac 0.5 180",
            ]
    return lines


def bank_deck(corner):
    tags = [f"{mode[0]}{code}" for mode in deck.MODES for code in CODES]
    # The differential current (ip - in) / 2 over 1 V is the tank's admittance, so its imaginary part over omega is
    # the capacitance that the coil sees.
    lets = [f"let c_{tag} = -imag(i(vp_{tag}) - i(vn_{tag})) / 2 / (2 * pi * {FREQUENCY:.6e}) * 1e15" for tag in tags]
    echoes = [f"echo cap {tag} $&c_{tag}" for tag in tags]
    return "\n".join([
        "* vco_tune differential capacitance at 6.3 GHz for every code in both modes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vsupa vdda 0 {corner.vdd}",
        f"vvt vtune 0 {corner.vdd / 2}",
        *copies(corner.vdd),
        ".control",
        f"ac lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}",
        *lets,
        *echoes,
        "op",
        "set filetype=binary",
        "write bank.raw v(vtune)",
        ".endc",
        ".end",
        "",
    ])


def capacitances(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"cap (\w+) (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def step_ratio(values):
    steps = [abs(b - a) for a, b in zip(values, values[1:])]
    mean = (values[-1] - values[0]) / (len(values) - 1)
    return max(step / abs(mean) for step in steps), mean


def main():
    corner = Corner.from_environment()
    ngspice.run(corner.folder, "bank", bank_deck(corner))
    found = capacitances((corner.folder / "bank.log").read_text(errors="replace"))
    figures, failures = {}, []
    worst = 0.0
    for mode in deck.MODES:
        tags = [f"{mode[0]}{code}" for code in CODES]
        missing = [tag for tag in tags if tag not in found]
        if missing:
            failures.append(f"{mode}: no capacitance printed for {', '.join(missing)}")
            continue
        values = [found[tag] for tag in tags]
        ratio, mean = step_ratio(values)
        figures[f"cdiff_{mode}_code0_ff"] = values[0]
        figures[f"cdiff_{mode}_code15_ff"] = values[-1]
        figures[f"mean_step_{mode}_ff"] = mean
        figures[f"step_ratio_{mode}"] = ratio
        worst = max(worst, ratio)
    if not failures:
        figures["step_ratio_max"] = worst
    ngspice.finish(figures, failures)


if __name__ == "__main__":
    main()
