# Search watchdog tripping as the oscillator starts

Seen with `python3 benches/logic.py --sequence PARAMS.json` on the plant parameters that the model bench measured at
tt in the last whole run (schematic blocks, 0.553 us of bias settling, 0.253 us of preset). With the first version
of the toggle synchroniser every lock took 5.345 us, 0.3 us more than the two search windows a decision account
for. The search-time watchdog had tripped 50 ns after the oscillator started, so the controller set `ref_lost`,
discarded the search and started it again. The default plant and the ss and ff parameters did not show it.

## Cause

The watchdog leaves reset with its two synchroniser flops and its last seen level at 0, and the first version tripped
at the third `wd` edge without a seen change, as in steady state. At tt the toggle fell to 0 just before the first
`wd` edge. That level matched the reset value, so no change could be seen until the next one, 40 ns later, had
passed the synchroniser. That takes up to seven `wd` edges after a reset, against at most three between changes
once the synchroniser is full.

## Fix

The count of `wd` edges left before a trip is loaded with 2 on every seen change, as before, but starts at 7 after a
reset, so the first trip after a reset comes at the eighth edge without a change. The watchdog is reset whenever the
loop closes, so the allowance also covers a search that restarts. The new case `search_watchdog_start` starts the
oscillator at 16 phases of the toggle, 2.5 ns apart. The first version tripped at 10 of them, and the fixed one at
none. The tt sequence then gave lock_time_us = 5.045.
