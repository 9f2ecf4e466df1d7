# Search watchdog left armed with stale state

Seen with `COCOTB_TEST_FILTER=ref_absent_at_reset python3 benches/logic.py` on a copy of the project that held the
previous `pll_ctrl.sv`. With no reference edge from reset the controller's clock never ran, `vco_en` stayed low, and
neither `ref_lost` nor any other pin showed the missing reference.

## Cause

The search watchdog was reset only by the chip reset and while the loop was closed, and it was released without a
synchroniser. `vco_en` came out of reset low, so with no reference the oscillator never started and the watchdog had
no `wd` edge to count. When `enable` was written 0 during the search, the oscillator stopped with the watchdog's
count and synchroniser frozen, and they were used again as it restarted.

## Fix

- The watchdog is held in reset while `vco_en` is low, while the loop is closed, after `cal_fail`, and while the
  controller clears a trip. The reset comes from one flop of the controller, so it can't glitch, and it is released
  through two `wd` flops. The first trip after a release needs eight `wd` edges.
- `vco_en` now comes out of reset high, as `enable` does. With no reference the oscillator starts, the watchdog
  trips about ten `wd` edges later, and the `ref_lost` pin rises while the controller's clock is stopped.

`ref_absent_at_reset` now trips 0.17 us after the oscillator starts and locks once the reference comes, with
`ref_lost` set. `search_enable_cycled` writes `enable` 0 and 1 in the third window at eight times 5 ns apart on the
default plant and with a `wd` period of 18.7 ns. It passes on both controllers, because in the plant the frozen
watchdog always held a pending change of the toggle, so it shows the reset but not the stale-state trip itself.
