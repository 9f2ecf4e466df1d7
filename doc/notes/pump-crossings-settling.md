# Static error point at mid-range still settling at ss and -40 C

This came from the pump bench at the slow, cold crossing (`python3 benches/crossings.py --benches pump pfd_reset
--crossings slow_cold fast_hot_low slow_fast_passives fast_slow_passives --workers 2`, mos_ss, res_wcs and cap_wcs,
1.14 V, -40 C, schematic). The mid-range static points (vtune 0.57 V) of both modes failed the bench's settling
check, because the charge a cycle still moved by 0.23 fC (hardened) and 0.24 fC (fallback) at the end of a
segment, against 0.2 fC. Their errors read -15.8 and -16.0 ps.

## Cause

In the first segment (12 cycles at one phase) the charge a cycle fell from -8.4 to -10.8 fC over nine cycles and
then turned back to -10.4 fC, so the segment ended while the pump was still ringing towards its level. vtune moved
about 1 mV a cycle over the same cycles and stood still when the charge turned, so the drift is not the pump's
current following vtune. The likeliest source is the matching loop's slow return of the charge that the switches
steer into the dummy (its crossover was 22.6 MHz here), but this was not measured.

## Fix

A static point whose charge has not settled is now run once more with segments of 24 and 16 cycles. At ss and
-40 C the mid-range point in hardened mode then moved 0.02 fC in its last cycle, and its error changed by 0.14 ps
(-15.63 ps). The bench reports which points needed the long schedule (`long_schedule_*`). Mismatch samples keep
the short schedule, because the long one was not tried on the samples that drift.
