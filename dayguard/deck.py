import dataclasses
import os
from pathlib import Path

from dayguard import ngspice

ROOT = Path(__file__).resolve().parents[1]
EDGE = 30e-12
MODES = {"hardened": (1, 1), "fallback": (0, 0)}
CORE_PORTS = ("vdda vddd 0 ref iref_vco iref_cp band0 band1 band2 band3 hard filt vco_en s_sel div_rst cp_en preset "
              "clk_out clk_out_b outp outn vtune fb late vtune_low vtune_high pfd_reset_b")
PLL_PORTS = f"{CORE_PORTS} cal_gate wd " + " ".join(f"cnt{bit}" for bit in range(11))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def step_points(at, start, end, vdd):
    return [(0.0, start * vdd), (at, start * vdd), (at + 50e-12, end * vdd)]


def clock_points(edges, period, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        for t, v in ((edge - EDGE / 2, 0), (edge + EDGE / 2, vdd), (edge + period / 2 - EDGE / 2, vdd),
                     (edge + period / 2 + EDGE / 2, 0)):
            if t > points[-1][0]:
                points.append((t, v))
    return points


def includes(corner, levels=("vco.inc", "divider.inc", "pll.inc")):
    return [f".include {corner.header}", f".include {corner.netlist}", f".include {ngspice.stdcell_netlist()}",
            *(f".include {ROOT / 'blocks' / level}" for level in levels)]


def digital_supply(vdd):
    """vddd, which DAYGUARD_VDDD sets apart from vdda for the split-supply crossings, and vdd otherwise."""
    value = os.environ.get("DAYGUARD_VDDD", "").strip()
    if not value:
        return vdd
    try:
        digital = float(value)
    except ValueError:
        raise ValueError(f"DAYGUARD_VDDD is {value!r}, not a voltage") from None
    if not 0.5 < digital < 2.0:
        raise ValueError(f"DAYGUARD_VDDD is {digital} V, outside 0.5 to 2 V")
    return digital


def supplies(vdd, references=("iref_vco", "iref_cp"), digital_grid=None):
    # ngspice crashes while reading a deck whose current source drives a node with nothing else on it, so a
    # reference current is only placed where its block is.
    # The bench's own clock buffers stand for logic on vddd, so they follow it.
    vddd = digital_supply(vdd)
    digital = [f"vsupd vddd 0 {vddd}"] if digital_grid is None else [f"vsupd vddd_grid 0 {vddd}",
                                                                    f"rgrid vddd_grid vddd {digital_grid}"]
    return ["* SUPPLIES AND REFERENCE CURRENTS", f"vsupa vdda 0 {vdd}", *digital, f"vbench vbench 0 {vddd}",
            *(f"i{node} vdda {node} 50u" for node in references), ""]


def controls(levels, vdd, steps=None):
    """Control inputs through 1 kohm: levels maps a node to 0 or 1, steps maps a node to (time, start, end)."""
    lines = ["* CONTROLS THROUGH 1 KOHM"]
    for signal, level in levels.items():
        lines += [f"v{signal} {signal}_drive 0 {level * vdd}", f"r{signal} {signal}_drive {signal} 1k"]
    for signal, (at, start, end) in (steps or {}).items():
        source = start * vdd if at is None else pwl(step_points(at, start, end, vdd))
        lines += [f"v{signal} {signal}_drive 0 {source}", f"r{signal} {signal}_drive {signal} 1k"]
    return lines + [""]


def band_levels(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


def tank_start_and_loads():
    return [
        "* START KICK",
        # A noiseless simulator never leaves the balanced point of the tank, so 2 fC starts it.
        "ikick 0 outp pulse(0 100u 0 10p 10p 10p 1)",
        "",
        "* OUTPUT LOADS",
        "cload clk_out 0 50f",
        "cload_b clk_out_b 0 50f",
        "",
    ]


def transient(name, stop, max_step, saved, options="method=trap", uic=False):
    return [
        f".options {options}",
        ".control",
        "set filetype=binary",
        f"tran 1p {stop:.6e} 0 {max_step:.3e}" + (" uic" if uic else ""),
        f"write {name}.raw {saved}",
        ".endc",
        ".end",
        "",
    ]


# OSCILLATOR WITH ITS LOADS

PRESCALER_LOAD = "10f"      # counter's CML-to-CMOS input
SLOW_NODES = ("xtune.gbias", "xtune.wfilt", "xtune.well", "vbp")


def oscillator(name, corner, mode, band, vtune_points, stop, max_step, saved="v(outp) v(outn)", ics=(),
               filt_at=None, kick=None, supply_points=None, hard_points=None, analysis=None, enable=1):
    """Oscillator with its loads (prescaler held at /2 and output buffer) and vtune from a 10 ohm source.

    kick is a differential start current (amperes for 40 ps) for runs that start from a warm state, supply_points and
    hard_points replace the constant vdda and mode level with PWL sources, analysis replaces the transient's control
    lines, and enable sets vco_en (0 or 1).
    """
    vdd = corner.vdd
    hard, filt = MODES[mode]
    levels = dict(band_levels(band), hard=hard, vco_en=enable, mc=0)
    steps = {}
    if filt_at is None:
        levels["filt"] = filt
    else:
        steps["filt"] = (filt_at, 0, 1)
    supply = supplies(vdd, ("iref_vco",))
    if supply_points is not None:
        supply = [f"vsupa vdda 0 {pwl(supply_points)}" if line.startswith("vsupa ") else line for line in supply]
    control = controls(levels, vdd, steps)
    if hard_points is not None:
        control = [f"vhard hard_drive 0 {pwl(hard_points)}" if line.startswith("vhard ") else line
                   for line in control]
    start = tank_start_and_loads()
    if kick is not None:
        start = ["* START KICK", f"ikick outn outp pulse(0 {kick:.4g} 0 10p 10p 40p 1)", *start[start.index(""):]]
    lines = [f"oscillator {name}", *includes(corner, ("vco.inc",)), "", *supply, *control,
             "* TUNING VOLTAGE",
             f"vtune tune_drive 0 {pwl(vtune_points)}",
             "rtune tune_drive vtune 10",
             "",
             *start,
             "xvco vdda 0 iref_vco filt vco_en vtune band0 band1 band2 band3 hard outp outn vco",
             "xpre vdda 0 outp outn mc pre_p pre_n prescaler",
             "xbuf vdda 0 outp outn vco_en clk_out clk_out_b out_buffer",
             f"cpre_p pre_p 0 {PRESCALER_LOAD}",
             f"cpre_n pre_n 0 {PRESCALER_LOAD}",
             *(f".ic v({node})={value:.6f}" for node, value in ics)]
    if analysis is None:
        return "\n".join(lines + transient(name, stop, max_step, saved))
    return "\n".join(lines + [".options method=trap", ".control", "set filetype=binary", *analysis, ".endc", ".end", ""])


# DRAWN BANK ALLOWANCE
# The extraction of the drawn bank carries capacitance only, so the resistance of its plates, feeds and wiring is
# allowed for in the oscillator's tank. Every cap_cmim in vco_tune gets PLATE_OHMS of plate and feed, which with the
# model's own 55 mohm makes the 0.55 ohm of the kit's RF MIM model for a 2 um feed, and WIRE_OHMS of switch wiring at
# bit 0's area, scaled down with the capacitor's area as the bank's wiring is widened with its weight.

PLATE_OHMS = 0.5
WIRE_OHMS = 1.0
UNIT_AREA = 5.8e-6 * 5.8e-6
ALLOWED_CELL = "vco_tune"


class NetlistError(ValueError):
    """A netlist that the allowance can't be placed in."""


def _length(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}
    value = text.lower()
    try:
        return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    except (ValueError, IndexError):
        raise NetlistError(f"{text!r} is not a length") from None


def allowance_ohms(width, length):
    return PLATE_OHMS + WIRE_OHMS * UNIT_AREA / (width * length)


def bank_allowance(text, cell=ALLOWED_CELL):
    """The netlist with a resistor of allowance_ohms() ahead of the first pin of every cap_cmim inside cell."""
    lines = text.split("\n")
    out, inside, found, seen = [], False, 0, False
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", cell]:
            inside, seen = True, True
        elif inside and lowered[:1] == [".ends"]:
            inside = False
        elif inside and line.lstrip().startswith("*"):
            pass
        elif inside and line.startswith("+"):
            raise NetlistError(f"{cell}: continuation lines are not read")
        elif inside and "cap_cmim" in lowered:
            position = lowered.index("cap_cmim")
            if position != 3 or not lowered[0].startswith("x"):
                raise NetlistError(f"{cell}: {line.strip()!r} is not an instance with two pins")
            size = dict(word.split("=", 1) for word in lowered[4:] if "=" in word)
            if "w" not in size or "l" not in size:
                raise NetlistError(f"{cell}: {words[0]} has no w and l")
            name, plus = words[0], words[1]
            inner = f"{plus}_{name}"
            out.append(f"r{name}_allowance {plus} {inner} {allowance_ohms(_length(size['w']), _length(size['l'])):.4g}")
            out.append(" ".join([name, inner, *words[2:]]))
            found += 1
            continue
        out.append(line)
    if not seen or inside:
        raise NetlistError(f"no complete subcircuit {cell}")
    if not found:
        raise NetlistError(f"{cell} holds no cap_cmim")
    return "\n".join(out)


def with_allowance(corner, folder):
    """The corner with its netlist replaced by a copy that carries the bank allowance."""
    path = Path(folder) / "netlist_allowance.spice"
    path.write_text(bank_allowance(Path(corner.netlist).read_text()))
    return dataclasses.replace(corner, netlist=path)
