#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import ngspice  # noqa: E402
from dayguard.deck import PLL_PORTS  # noqa: E402

LEAVES = ("vco_bias", "vco_core", "vco_tune", "coil", "prescaler", "counter", "cal_count", "pfd", "cp",
          "loop_filter", "out_buffer", "vtune_window")
LEVELS = ("vco", "divider", "pll")
# name, device, resistor and capacitor corners, supply and temperature
CORNERS = (("tt", "mos_tt", "res_typ", "cap_typ", 1.2, 27),)


def operating_point(folder, netlist, kit, corner):
    name, mos, res, cap, vdd, temp = corner
    deck = [
        f"operating point of the whole PLL at {name}",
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
        f"xpll {PLL_PORTS} pll",
        ".control",
        "set filetype=binary",
        "op",
        f"write {name}.raw v(vtune) v(outp) v(fb) i(vsupa)",
        ".endc",
        ".end",
    ]
    vectors = ngspice.run(folder, name, "\n".join(deck) + "\n")
    supply = -float(vectors["i(vsupa)"][0]) * vdd * 1e3
    print(f"whole PLL at {name} elaborates; operating point with the pump preset: "
          f"vtune {vectors['v(vtune)'][0]:.3f} V, analog supply {supply:.2f} mW")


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
