#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import ngspice  # noqa: E402
from dayguard.deck import CORE_PORTS, PLL_PORTS  # noqa: E402

LEAVES = ("vco_bias", "vco_core", "vco_tune", "coil", "prescaler", "counter", "cal_count", "pfd", "cp",
          "loop_filter", "out_buffer", "vtune_window")
LEVELS = ("vco", "divider", "pll")
# name, device, resistor and capacitor corners, supply and temperature
CORNERS = (("tt", "mos_tt", "res_typ", "cap_typ", 1.2, 27),)


def pll_deck(title, netlist, kit, corner, instance, analysis):
    name, mos, res, cap, vdd, temp = corner
    return "\n".join([
        f"{title} at {name}",
        f".lib {kit}/cornerMOSlv.lib {mos}",
        f".lib {kit}/cornerRES.lib {res}",
        f".lib {kit}/cornerCAP.lib {cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {netlist}",
        f".include {ngspice.stdcell_netlist()}",
        *(f".include {ROOT / 'blocks' / level}.inc" for level in LEVELS),
        f"vsupa vdda 0 {vdd}",
        f"vsupd vddd 0 {vdd}",
        "ivco vdda iref_vco 50u",
        "icp vdda iref_cp 50u",
        *(f"r{node} {node} {level} 1k" for node, level in
          (("band0", 0), ("band1", "vddd"), ("band2", "vddd"), ("band3", 0), ("hard", "vddd"), ("filt", "vddd"),
           ("vco_en", "vddd"), ("s_sel", "vddd"), ("div_rst", "vddd"), ("cp_en", 0), ("preset", "vddd"), ("ref", 0),
           ("cal_gate", 0))),
        "cload clk_out 0 50f",
        "cload_b clk_out_b 0 50f",
        instance,
        ".control",
        "set filetype=binary",
        *analysis,
        ".endc",
        ".end",
        "",
    ])


def operating_point(folder, netlist, kit, corner):
    """Operating point of pll_core with the pump preset, and the whole pll with cal_count expanded.

    With cal_count's latches beside the divider the whole PLL's operating point falls back to a transient one that
    ran for over 15 CPU-minutes unfinished, so the whole pll is only expanded and stepped once from zero.
    """
    name, vdd = corner[0], corner[4]
    core = f"core_{name}"
    vectors = ngspice.run(folder, core, pll_deck("operating point of pll_core", netlist, kit, corner,
                                                 f"xpll {CORE_PORTS} ckw pll_core", [
                                                     "op", f"write {core}.raw v(vtune) v(outp) v(fb) i(vsupa)"]))
    supply = -float(vectors["i(vsupa)"][0]) * vdd * 1e3
    print(f"pll_core at {name}: operating point with the pump preset, vtune {vectors['v(vtune)'][0]:.3f} V, "
          f"analog supply {supply:.2f} mW")
    whole = f"pll_{name}"
    vectors = ngspice.run(folder, whole, pll_deck("whole PLL expanded", netlist, kit, corner, f"xpll {PLL_PORTS} pll",
                                                  ["tran 1p 2p uic", f"write {whole}.raw v(cnt0) v(wd)"]))
    if vectors["time"].size < 2:
        raise ngspice.SimulationError(f"{whole}: the whole pll took no time step")
    print(f"pll at {name}: elaborates with cal_count")


def main():
    target = Path(sys.argv[1]).resolve()
    target.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* leaf blocks of the PLL, concatenated by {Path(__file__).name}"]
    for leaf in LEAVES:
        text.append((ROOT / "blocks" / f"{leaf}.sp").read_text())
    kit = ngspice.kit_root() / "libs.tech" / "ngspice" / "models"
    folder = ngspice.prepare(target.parent / "netlist_check")
    netlist = folder / "leaves.spice"
    netlist.write_text("\n".join(text))
    for corner in CORNERS:
        operating_point(folder, netlist, kit, corner)
    target.write_text(netlist.read_text())


if __name__ == "__main__":
    main()
