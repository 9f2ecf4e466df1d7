# Reference loss after cal_fail

Seen with `COCOTB_TEST_FILTER="ref_lost_after_cal_fail|search_retry_reports_ref_lost" python3 benches/logic.py` (the
controller's bench around the plant, default parameters, no process corner) on a copy of the project that held the
previous `pll_ctrl.sv` and the new cases. The reference stops for 400 ns after `cal_fail`, once with the loop closed
on a band table 1 GHz low and once after a search that ended in `cal_fail` on a drifting oscillator.

| Where `cal_fail` came from | Previous controller |
|---|---|
| closed loop, lock timeout | the feedback watchdog tripped, and the returning reference restarted acquisition, which cleared `cal_fail` (STATUS 10000 2 us after the return) |
| search, drift | no trip and no `ref_lost`, STATUS 01000 |

## Cause

The search watchdog was held in reset in `cal_fail`, so after a search's `cal_fail` nothing watched the reference.
With the loop closed the feedback watchdog stayed armed, but every trip seen started acquisition again, in `cal_fail`
too, so `cal_fail` did not hold until `recal` and was lost from the status. The restart for missing edges also set
`lost`, which reports a locked loop losing lock, although no lock existed and the fault lay in the reference.

## Fix

- `cal_fail` holds until `recal`, a change of `n32` or of `enable`. A trip seen there sets `ref_lost` and is cleared
  as usual, but starts nothing.
- The search watchdog is armed in `cal_fail` whenever `div_rst` is high, so both watchdogs watch the reference there.
- Every trip seen sets the `ref_lost` bit, wherever it is seen. A restart for missing edges sets `ref_lost` and not
  `lost`, so the pin rises with it.

With the fixed controller the `ref_lost` pin rose 19.0 ns after the last reference edge with the loop closed and
82.7 ns after it following a search's `cal_fail`. Both ended with STATUS 11000, no new search and the pump off, and a
`recal` then locked. `search_retry_reports_ref_lost` raises the pin 370 ns after the fourth disagreeing window and
locks with STATUS 10101. `search_gap_alternate_windows` and `search_repeats_over_cap` now expect `ref_lost` and not
`lost` after their restart.
