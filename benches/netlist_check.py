#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import ngspice  # noqa: E402

LEAVES = ("vco_bias", "vco_core", "vco_tune", "coil", "prescaler", "counter", "pfd", "cp", "loop_filter",
          "out_buffer", "vtune_window")
LEVELS = ("vco", "divider", "pll")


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
    deck = [
        "operating point of the whole PLL",
        f".lib {kit}/cornerMOSlv.lib mos_tt",
        f".lib {kit}/cornerRES.lib res_typ",
        f".lib {kit}/cornerCAP.lib cap_typ",
        ".param vdd=1.2",
        f".include {netlist}",
        f".include {ngspice.stdcell_netlist()}",
        *(f".include {ROOT / 'blocks' / level}.inc" for level in LEVELS),
        "vsupa vdda 0 1.2",
        "vsupd vddd 0 1.2",
        "ivco vdda iref_vco 50u",
        "icp vdda iref_cp 50u",
        *(f"r{node} {node} {level} 1k" for node, level in
          (("band0", 0), ("band1", "vddd"), ("band2", "vddd"), ("band3", 0), ("hard", "vddd"), ("filt", "vddd"),
           ("vco_en", "vddd"), ("s_sel", "vddd"), ("div_rst", "vddd"), ("cp_en", 0), ("preset", "vddd"), ("ref", 0))),
        "cload clk_out 0 50f",
        "cload_b clk_out_b 0 50f",
        "xpll vdda vddd 0 ref iref_vco iref_cp band0 band1 band2 band3 hard filt vco_en s_sel div_rst cp_en preset "
        "clk_out clk_out_b outp outn vtune fb late vtune_low vtune_high pfd_reset_b pll",
        ".control",
        "set filetype=binary",
        "op",
        "write check.raw v(vtune) v(outp) v(fb) i(vsupa)",
        ".endc",
        ".end",
    ]
    vectors = ngspice.run(folder, "check", "\n".join(deck) + "\n")
    supply = -float(vectors["i(vsupa)"][0]) * 1.2e3
    print(f"whole PLL elaborates; operating point with the pump preset: vtune {vectors['v(vtune)'][0]:.3f} V, "
          f"analog supply {supply:.2f} mW")
    target.write_text(netlist.read_text())


if __name__ == "__main__":
    main()
