# Relock after a mode change qualified in 0.14 us

This came from `python3 benches/logic.py --sequence PARAMS.json` with the default plant parameters, which printed
relock_time_us = 0.140. Lock needs 64 clean reference cycles (0.32 us), so a relock faster than that had not been
qualified.

## Cause

A change of `hard` cleared `locked` and restarted the lock timeout, but the lock detector's window kept running. A
window that had started before the change finished after it, found 64 feedback edges and set `locked` again. The
10 MHz step of a mode change moves the phase by only a few picoseconds a cycle, so no `late` restarted the window.

## Fix

A mode change now restarts the window and takes a new mark of the feedback count, so lock is qualified over 64
reference cycles that all follow the change. The sequence run then gave relock_time_us = 0.350. The mode_change case
checks that the relock takes at least 64 reference cycles.
