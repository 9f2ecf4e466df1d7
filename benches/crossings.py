#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dayguard import ngspice  # noqa: E402

# CROSSINGS OF THE SPECIFICATION'S RANGES
# (name, MOS corner, vdda, temperature, passives, vddd where it differs from vdda)
CROSSINGS = {
    "slow_cold": ("ss", 1.14, -40, "wcs", None),
    "fast_hot_low": ("ff", 1.14, 125, "bcs", None),
    "slow_fast_passives": ("ss", 1.14, 125, "bcs", None),
    "fast_slow_passives": ("ff", 1.26, -40, "wcs", None),
    "analog_low_digital_high": ("tt", 1.14, 27, "typ", 1.26),
    "analog_high_digital_low": ("tt", 1.26, 27, "typ", 1.14),
}
CORNERS = ("slow_cold", "fast_hot_low", "slow_fast_passives", "fast_slow_passives")
BENCHES = ("divider", "vco", "pump", "pfd_reset")


def header(process, vdd, temp, passives, vddd=None):
    models = ngspice.kit_root() / "libs.tech" / "ngspice" / "models"
    supply = f"{vdd} V" if vddd is None else f"vdda {vdd} V, vddd {vddd} V"
    return "\n".join([
        f"* {process} at {supply} and {temp} C, passives {passives}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 method=trap",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def commands():
    with open(ROOT / "signoff" / "pll.toml", "rb") as handle:
        config = tomllib.load(handle)
    return {bench["name"]: bench["command"] for bench in config["bench"] if "command" in bench}


def run(crossing, bench, command):
    process, vdd, temp, passives, vddd = CROSSINGS[crossing]
    folder = ROOT / "build" / "crossings" / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, vdd, temp, passives, vddd))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "blocks" / f"{cell}.sp").read_text()
                                 for cell in sorted(p.stem for p in (ROOT / "blocks").glob("*.sp"))))
    # No SIGNOFF_SEED here, because the pump bench takes it for a mismatch sample and then runs one point alone.
    env = {**os.environ, "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing, "SIGNOFF_PROCESS": process,
           "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)}
    env.pop("SIGNOFF_SEED", None)
    env.pop("DAYGUARD_VDDD", None)
    if vddd is not None:
        env["DAYGUARD_VDDD"] = str(vddd)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(command, shell=True, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    return crossing, bench, result.returncode, (folder / "run.log").read_text()


def main():
    parser = argparse.ArgumentParser(description="Block benches at the crossings of process, supply and temperature")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--crossings", nargs="+", default=list(CORNERS), choices=list(CROSSINGS))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    known = commands()
    missing = [bench for bench in arguments.benches if bench not in known]
    if missing:
        raise SystemExit(f"no command bench named {', '.join(missing)} in signoff/pll.toml")
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        jobs = [pool.submit(run, crossing, bench, known[bench])
                for crossing in arguments.crossings for bench in arguments.benches]
        for job in concurrent.futures.as_completed(jobs):
            crossing, bench, code, text = job.result()
            failed += code != 0
            print(f"## {bench} at {crossing}: exit {code}")
            print(text.strip())
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
