# Missing reference edges inside a search window

Seen with `python3 benches/logic.py` (the controller's bench around the plant, default parameters, no process
corner), run with `COCOTB_TEST_FILTER=gap` on a copy of the project that held four trial cases. Each left out
reference edges 100 ns into a search window. The target is 6.4 GHz and the nearest band is code 6. At that time
each decision took one window.

| Window | Edges left out | Counts (code, count) | Result |
|---|---|---|---|
| 1 | 1 | (8, 1018), (4, 1049), (6, 1025), (7, 1014), (6, 1026) | code 6, locked at vtune 0.630 V |
| 4 | 1 | (8, 1002), (4, 1049), (6, 1026), (7, 1029), (8, 1002) | code 7, locked at vtune 0.420 V |
| 5 | 6 | (8, 1002), (4, 1049), (6, 1026), (7, 1014), (6, 1122) | code 7, locked at vtune 0.420 V |
| 1 | 6 | (8, 1096), (12, 955), (10, 978), (9, 991), (8, 1002) | code 8, `cal_fail`, pump off, never locked |

No case tripped the watchdog.

## Cause

The calibration window is timed by the reference. Each missing edge stretches it by one reference period and adds
16 to the count at 6.4 GHz, which reads as about 100 MHz. The search-time watchdog trips only after several `wd`
edges without a reference edge, so a gap of up to about 35 ns passes unseen. One missing edge can then leave the loop
on the neighbouring band, about 0.2 V of vtune from the preset, which spends the temperature margin. Six can send the
search to a band that can't reach the target, and `cal_fail` then stops the pump until a `recal`.

## Fix

The oscillator is the only other time base, and it is what the window measures, so one window can't tell a missing
edge from a frequency step. During the search the band and vtune are held, though, so the same code measured twice
must give the same count. Each decision is now taken only from two windows in a row on its code whose counts agree
within 3.

- The windows on one code follow each other with no settling. `cal_gate` stays low for three cycles between them, and
  `cnt` is read one cycle before the next window clears it.
- A window that disagrees with the one before is followed by another on the same code. A decision whose fourth
  window still disagrees ends the search in `cal_fail` with the pump off.
- Two clean windows at one frequency differ by at most one count. One missing edge adds 15 (N = 31) or 16 (N = 32),
  and an extra edge takes as much away, so a tolerance of 3 leaves room for drift under the preset and still sees a
  single edge.

We preferred this to one repeat of the whole search after `cal_fail`, because a single missing edge mostly ends in a
lock on the neighbouring band, where `cal_fail` is never set. The second window costs 35 controller cycles
(0.35 us) a decision, 1.75 us a search, and every repeated window adds 0.35 us. The controller gains about 100 cells.

| Plant of the sequence run | lock_time_us before | lock_time_us now | Limit |
|---|---|---|---|
| Default parameters | 3.735 | 5.485 | 8 |
| Model bench's tt parameters | 3.295 | 5.045 | 8 |
| Model bench's ss parameters | 3.335 | 5.085 | 8 |
| Model bench's ff parameters | 3.185 | 4.935 | 8 |

These come from `python3 benches/logic.py --sequence PARAMS.json`, on a file written by `PlantParameters().to_json`
and on the parameter files that the model bench wrote at each corner in the last whole run (schematic blocks). The
model bench itself was not run again. The relock after a mode change stays at 0.350 us, because it has no search.

Two windows stretched by the same number of edges still agree, so a reference that drops edges in both windows of a
decision alike can still pick the wrong band. A gap long enough to trip the search watchdog (65 to 120 ns at
6.4 GHz) discards the open window and restarts the search, as before.

## Cases

The four trial cases are now bench cases, with two more for the repeat and its bound. Each leaves out edges 100 ns
into a window of the decision named (figures from `signoff sim signoff/pll.toml logic --corner tt`).

| Case | Edges left out | Counts (code, count) | Result |
|---|---|---|---|
| search_gap_1_edge_decision_1 | 1 in the first window | (8, 1018), (8, 1002), (8, 1002), (4, 1049), (4, 1050), (6, 1026), (6, 1026), (7, 1014), (7, 1013), (6, 1026), (6, 1026) | code 6, locked 5.820 us from reset |
| search_gap_1_edge_decision_4 | 1 in the first window | (8, 1002), (8, 1002), (4, 1049), (4, 1049), (6, 1025), (6, 1026), (7, 1030), (7, 1014), (7, 1013), (6, 1026), (6, 1026) | code 6, locked 5.820 us from reset |
| search_gap_6_edges_decision_5 | 6 in the first window | (8, 1002), (8, 1002), (4, 1049), (4, 1049), (6, 1025), (6, 1026), (7, 1014), (7, 1014), (6, 1122), (6, 1026), (6, 1026) | code 6, locked 5.845 us from reset |
| search_gap_6_edges_decision_1 | 6 in the first window | (8, 1096), (8, 1002), (8, 1002), (4, 1049), (4, 1049), (6, 1025), (6, 1026), (7, 1014), (7, 1014), (6, 1026), (6, 1026) | code 6, locked 5.845 us from reset |
| search_gap_second_window | 1 in the second window of decision 3 | ..., (6, 1025), (6, 1042), (6, 1026), (6, 1026), ... | four windows on code 6, code 6, locked 6.170 us from reset |
| search_gap_alternate_windows | 1 in the first and third windows of decision 3 | ..., (6, 1041), (6, 1026), (6, 1042), (6, 1026) | `cal_fail` after four windows, pump off, never locked |

None of them tripped the watchdog, and all four trial cases now lock on the nearest band at vtune 0.630 V.

The outage case `ref_lost_settle_gap` waited for the first window to close, which with two windows a decision put
its outage in the short gap between the first decision's windows. The controller then opened the next window in
the two cycles before it saw the trip, and the case counted 11 windows after the return where it expects 10. It now
waits for both windows of the first decision, so that its outage falls in the settle gap between decisions again.
