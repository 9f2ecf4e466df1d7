# Search watchdog trip after the last window

Seen with `COCOTB_TEST_FILTER="search_late_trip|search_restarts_bounded" python3 benches/logic.py` on a copy of the
project that held the previous `pll_ctrl.sv`. In `search_late_trip_last_window` the second window of the last
decision lost 12 reference edges in one 65 ns gap that ended a few edges before the gate closed, and the oscillator
ran 12/64 fast through the first window, so that both windows agreed. The case runs this with zero to three earlier
repeats. In all four the controller closed the loop before it saw a trip. Once the trip came 16 ns after the gate
closed, too late, and three times closing the loop reset the watchdog before it could trip at all. The loop locked on
code 7 where code 6 is nearest. In `search_restarts_bounded` a 300 ns outage in the first window of every search
restarted the search every time, five trips and 12 windows in the run, with no `cal_fail`.

## Cause

The watchdog's toggle counts reference edges, so a gap also delays the next change of the toggle after the reference
returns. A trip can then come up to 6T after the last reference edge (134 ns at 5.75 GHz), after the window that
the gap stretched has closed. Intermediate decisions are safe, because a trip restarts the search. The last one
closed the loop at once, and closing the loop held the watchdog in reset.

## Fix

- After the last decision the controller holds the band and the open loop for 16 cycles (160 ns), so any trip that a
  gap in the last window causes is seen before the loop closes. With the two read cycles this covers trips up to
  150 ns after the gate closes, or a `wd` period of 25 ns.
- A trip, or a search restarted for missing edges, counts as a restart. Three restarts without a lock are allowed,
  and the fourth ends acquisition in `cal_fail` with the pump off and vtune preset. The count clears on lock, on
  `recal` and when `enable` is low.

The wait adds 0.16 us to every lock. In `search_late_trip_last_window` the trips now come 11 to 44 ns after the gate
closes, every one is seen before the loop closes, and the loop locks on code 6, and `search_restarts_bounded` ends in `cal_fail` with `ref_lost` after four trips and four windows.
