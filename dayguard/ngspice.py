import os
import subprocess
import sys
from pathlib import Path

from dayguard.raw import read_raw

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURES = ("timestep too small", "simulation(s) aborted", "simulation interrupted", "could not find",
            "error on line", "no such vector", "singular matrix", "unknown subckt", "fatal")


class SimulationError(RuntimeError):
    """An ngspice run that stopped, reported an error or left no complete waveform."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return kit


def stdcell_netlist():
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def prepare(folder):
    """A run folder whose .spiceinit loads the kit's compiled device models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{osdi / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\nset num_threads=1\n")
    return folder


def run(folder, name, deck):
    """Run one deck in batch mode and return the vectors it wrote to NAME.raw."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env)
    text = (folder / f"{name}.log").read_text(errors="replace").lower()
    found = [failure for failure in FAILURES if failure in text]
    if result.returncode != 0 or found or not raw.exists():
        raise SimulationError(f"{folder / name}.sp: exit {result.returncode}, {', '.join(found) or 'no error text'}"
                              f"{'' if raw.exists() else ', no waveform'}")
    return read_raw(raw)


def finish(figures, failures):
    """Print a bench's figures as name = value, and exit non-zero after them if anything was not measured."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        print("\n".join(f"not measured, {failure}" for failure in failures), file=sys.stderr)
        sys.exit(1)
