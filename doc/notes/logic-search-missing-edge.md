# Missing reference edges inside a search window

Seen with `python3 benches/logic.py` (the controller's bench around the plant, default parameters, no process
corner), run with `COCOTB_TEST_FILTER=gap` on a copy of the project that held four trial cases. Each left out
reference edges 100 ns into a search window. The target is 6.4 GHz and the nearest band is code 6. The trial cases
are not kept in the bench.

| Window | Edges left out | Counts (code, count) | Result |
|---|---|---|---|
| 1 | 1 | (8, 1018), (4, 1049), (6, 1025), (7, 1014), (6, 1026) | code 6, locked at vtune 0.630 V |
| 4 | 1 | (8, 1002), (4, 1049), (6, 1026), (7, 1029), (8, 1002) | code 7, locked at vtune 0.420 V |
| 5 | 6 | (8, 1002), (4, 1049), (6, 1026), (7, 1014), (6, 1122) | code 7, locked at vtune 0.420 V |
| 1 | 6 | (8, 1096), (12, 955), (10, 978), (9, 991), (8, 1002) | code 8, `cal_fail`, pump off, never locked |

No case tripped the watchdog.

## Cause

The calibration window is timed by the reference. Each missing edge stretches it by one reference period and adds
16 to the count at 6.4 GHz, which reads as about 100 MHz. The search-time watchdog trips only at the third `wd` edge
without a reference edge (40 to 60 ns), so a gap of up to about 35 ns passes unseen. One missing edge can then leave
the loop on the neighbouring band, about 0.2 V of vtune from the preset, which spends the temperature margin. Six
can send the search to a band that can't reach the target, and `cal_fail` then stops the pump until a `recal`.

## Fix

Not fixed yet. The oscillator is the only other time base, and it is what the window measures, so one window can't
tell a missing edge from a frequency step. A fix changes the plan, for example by measuring each decision twice and
taking it only when both counts agree, or by repeating the search once after `cal_fail`.
