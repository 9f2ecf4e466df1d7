import fcntl
import os
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from dayguard.raw import read_raw

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURES = ("timestep too small", "simulation(s) aborted", "simulation interrupted", "could not find",
            "error on line", "no such vector", "singular matrix", "unknown subckt", "fatal")


# CORES SHARED BY EVERY BENCH
# The sign-off runs every bench and corner at once. Each ngspice run holds one of the machine's cores, taken as a lock
# on a file, so that the runs never outnumber the cores. Runs of the loop bench go first, because its whole-loop runs
# are the longest chain of the sign-off.
POOL = Path(os.environ.get("DAYGUARD_POOL", "/tmp/dayguard-cores"))
POLL = 0.2
PRIORITY = 0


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


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _waiting_above(priority):
    """True while a live run of higher priority waits for a core. Markers of ended processes are removed."""
    for marker in POOL.glob("waiting-*"):
        _, level, pid, _ = marker.name.split("-", 3)
        if not _alive(int(pid)):
            marker.unlink(missing_ok=True)
        elif int(level) > priority:
            return True
    return False


@contextmanager
def core(priority=None):
    """Hold one of the machine's cores for one run. The kernel drops the lock if the process ends."""
    priority = PRIORITY if priority is None else priority
    POOL.mkdir(parents=True, exist_ok=True)
    cores = len(os.sched_getaffinity(0))
    marker = POOL / f"waiting-{priority}-{os.getpid()}-{threading.get_ident()}"
    marker.touch()
    held = None
    try:
        while held is None:
            if not _waiting_above(priority):
                for index in range(cores):
                    handle = open(POOL / f"core-{index}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    held = handle
                    break
            if held is None:
                time.sleep(POLL)
        marker.unlink(missing_ok=True)
        yield
    finally:
        marker.unlink(missing_ok=True)
        if held is not None:
            held.close()


def run(folder, name, deck):
    """Run one deck in batch mode on one core of the pool and return the vectors it wrote to NAME.raw."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    with core(), open(folder / f"{name}.log", "w") as log:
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
