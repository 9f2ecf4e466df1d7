# Calibration count stuck at ss and -40 C

Seen with the divider bench's window deck (`window_deck` in `benches/divider.py`, `cal_count` alone on a 3.2 GHz
clock through 50 ohm and a kit buffer, 20 ns gate, ss, 1.14 V, -40 C, schematic), after the TSPC first stages went in:
`free1` toggled 34 times and `free2` never, so `wd` did not rise and the case failed. `cnt2` stood still as well.
With the whole 320 ns gate the count read 0, because `sync3` rose only after the gate had closed.

## Cause

The later count and watchdog stages write their latches through 0.3 um NMOS and 0.5 um PMOS transmission gates
against keepers of 0.15 by 0.3 um. Cold and slow, the slave node stopped at 0.47 to 0.63 V, below the threshold of
its inverter, for the whole half period. The synchroniser's flops (0.5 and 1 um gates) lost the same fight for two
to three `ckw` cycles each.

## Fix

Every keeper of the count and the watchdog divider is now 1 um long. With the synchroniser's keepers at 1 um as well,
ss at 125 C read 1023 against 1024.5. Its latches no longer regenerated a node left near 0.8 V by a slow write within
the 156 ps phase, so the gate's rising edge took one `ckw` cycle more than its falling edge. The synchroniser's flops
are therefore twice as wide, with 0.5 um keepers, and the clock phases are driven harder. The window cases then read
within half a count at tt, ss, ff and ss -40 C (note cal_count-ss-speed).
