# pll_ctrl and its bench

`pll_ctrl` (rtl/pll_ctrl.sv) runs the PLL from reset to lock and keeps it there. It divides the 200 MHz reference by
two and runs every sequence step on that 100 MHz clock. The watchdogs and the feedback count run in the `fb` and `wd`
domains, because the controller's clock stops with the reference.

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 200 MHz reference; the controller runs at half of it |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divider output, counted by the lock detector and the watchdog |
| late | in | 1 | PFD pulse over 1 ns, stretched to three reference cycles |
| cnt | in | 11 | prescaler cycles counted while `cal_gate` is high |
| wd | in | 1 | bit 5 of the free-running prescaler divider, watched while `div_rst` is high |
| vtune_low, vtune_high | in | 1 each | vtune window comparators |
| pfd_reset_b | in | 1 | PFD reset pulse, active low, clears the feedback watchdog's count |
| reg_addr | in | 2 | register address |
| reg_wdata | in | 8 | write data |
| reg_we | in | 1 | write strobe, sampled on the 100 MHz clock |
| reg_rdata | out | 8 | read data, combinational from `reg_addr` |
| band | out | 4 | bank code, 0 is the highest band |
| hard | out | 1 | hardened mode |
| filt | out | 1 | bias and well filters in; low while the bias starts and in fallback mode |
| s_sel | out | 1 | swallow count 2 (N = 32) when high, 1 (N = 31) when low |
| cp_en | out | 1 | pump enable, also gated by the watchdog |
| preset | out | 1 | vtune preset, held through the band search |
| cal_gate | out | 1 | calibration window of 64 reference cycles |
| div_rst | out | 1 | program and swallow counters held in reset |
| vco_en | out | 1 | oscillator and bias enable |
| locked | out | 1 | lock, cleared at once by a watchdog trip |
| ref_lost | out | 1 | reference lost, set at once by a watchdog trip |

Parameters `BIAS_NS` (500), `PRESET_NS` (500), `SETTLE_NS` (64) and `LOCK_TIMEOUT_NS` (2000) set the sequence times. The first covers the slow corner's measured bias settling (0.49 us, model bench). The second was 0.31 us at ss with 40 pF of C1 (pump bench) and is scaled for the 60 pF filter.
The bench passes the plant's `bias_settle_s` and `preset_time_s` in their place.

## Register bus

The bus is synchronous to the 100 MHz clock, which is not a port. A master in the reference domain holds `reg_we`,
`reg_addr` and `reg_wdata` for exactly two reference cycles, so every write is taken once. Reads need no strobe.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable (reset 1), 1 hard (reset 1), 2 n32 (reset 1), 3 recal (reads 0), 4 band_manual |
| 1 | BAND | 3:0 manual code on write, present code on read |
| 2 | STATUS | 0 locked, 1 lost, 2 cal_done, 3 cal_fail, 4 ref_lost |

- A write of 1 clears `lost` and `ref_lost`. An event in the same cycle wins.
- `recal` and a change of `n32` start acquisition again with the bias kept.
- A change of `hard` while the loop is closed keeps the band and requalifies lock within the 2 us timeout. It is not
  reported as `lost`. During a search it restarts the search.
- `cal_done` is set when a search's closed loop first locks. `cal_fail` is set when it does not lock within the
  timeout, when a decision ends on drift or a count fault, and on the fourth restart without a lock. Both clear when
  acquisition starts again.
- `cal_fail` holds until `recal`, a change of `n32` or a low `enable`, and each of these clears the restart count.
- With `band_manual` set, the search is skipped and the loop closes on the BAND code.

## Sequence

Acquisition starts after reset because `enable` resets to 1. The oscillator and bias start with `filt` low while vtune
is preset. After `BIAS_NS`, `filt` follows `hard`. The search begins once both times have passed.

The band search is a successive approximation with `div_rst` and `preset` high and the pump off. Each trial waits
`SETTLE_NS` (7 cycles), opens `cal_gate` for 32 cycles and reads `cnt` two cycles after the gate closes. The next
window on the same code follows one cycle later, with no settling. A decision is taken only when two windows in a row
agree within one count, because a missing reference edge stretches a window and adds 13 to 18 counts. A window that
disagrees with the one before is followed by another. A decision stops after its fourth window, or at its next
disagreement once the search has added four windows, and its last disagreement is then judged:

| Disagreement (counts) | Taken as | Result |
|---|---|---|
| 2 to 11 | drift under a held code | `cal_fail` 160 ns after the read, pump off |
| 12 to 19 | one missing reference edge | `ref_lost`, search again |
| 20 to 24 | no whole number of edges | `cal_fail` 160 ns after the read, pump off |
| 25 to 152 | two or more missing edges | `ref_lost`, search again |
| over 152 | a count fault, more than a gap the search watchdog lets pass | `cal_fail` 160 ns after the read, pump off |

The 160 ns before `cal_fail` are the same hold as before the loop closes, and a trip in them restarts the search,
because a long gap at the end of a window can trip the search watchdog after the read. A count at or above 32·N (1024
or 992) keeps the bit. After four decisions the neighbour not yet measured gets a fifth decision, and the code whose
count lies nearer 32·N is chosen. The search takes ten windows and 3.8 us.

| Search figure | Value |
|---|---|
| Windows a decision | 2, or up to 4 when counts disagree |
| Windows a search adds beyond two a decision | 4 |
| Agreement | 1 count (6.25 MHz) |
| Cycles from one window's end to the next on the same code | 3 |
| Search time without repeats | 3.8 us |

The loop then closes. Lock is qualified over windows of 32 cycles (64 reference cycles), restarted by every cycle
with `late`, `vtune_low` or `vtune_high`. A window qualifies when the feedback count has grown by exactly 64. The
feedback count is a 7-bit Gray counter on `fb`, sampled on the falling reference edge, half a period away from the
feedback edges in lock. In lock, one `late` or an unequal window clears `locked` and sets `lost`.

## Watchdog

The feedback watchdog counts edges of `fb` since the PFD last reset its state flops. The PFD's `pfd_reset_b` pulse
clears the count asynchronously, so the count holds only the `fb` edges that no reference edge has answered. A
reference edge alone would not do: near lock `fb` may lag one reference edge and lead the next, which puts two `fb`
edges between reference edges with the reference present (design review F7). The second unanswered edge gates `cp_en`
until the next reset pulse, and the third sets a sticky trip.

While `div_rst` is high `fb` is stopped and the PFD never resets, so the search watchdog counts edges of `wd` since a
reference toggle last moved instead. The toggle is bit 3 of the controller's reference count, so it changes on every
eighth reference edge (40 ns). Two `wd` flops synchronise it, and a third holds the level last seen. A level of 40 ns
is longer than a `wd` period whenever the oscillator runs above 3.2 GHz, so every level is sampled and no ratio of
the two clocks can hide the reference (design review G4). Below 9.5 GHz at most two `wd` edges pass between seen
changes, so the third edge without one sets the trip. After a reset the synchroniser fills and the toggle's first
level may match the reset value, so the first trip needs eight edges (see the note on the search watchdog at start).
At 6.4 GHz the trip comes 65 to 120 ns after the last reference edge.

Icarus has no metastability, so the cases `search_watchdog_aligned` and `search_watchdog_start` pass with the earlier
watchdog too, which compared a Gray count of reference edges on `wd` edges with no synchroniser. They guard the
toggle's rate instead. On a copy of the project whose toggle changed on every reference edge, the search tripped
before it reached code 6 in every run of `search_watchdog_aligned` (`COCOTB_TEST_FILTER=search_watchdog_aligned
python3 benches/logic.py`, 17 failed checks).

The `pfd_reset` bench (`python3 benches/pump.py --only reset`) runs the PFD with its pump and filter on transistors
and takes `pfd_reset_b` through the clear's AND gate into the two kit count flops (sg13g2_dfrbp_1) and the trip flop,
clocked by `fb` through a kit buffer. The tracking run holds `fb` 1 ns ahead, 3 ps ahead, 3 ps behind and 1 ns behind
the reference, then drops one reference edge so that the count reaches 2. Two walks move `fb` in 150 ps steps, so
that the next `fb` edge (fast walk) or reference edge (slow walk) lands before, inside and after the reset. A first
search at tt walked `fb` once round the period in 70 ps steps each way and found no pulse narrower than in tracking
(433.6 to 451.0 ps), because the reset ends when the state flops clear and no input edge can hasten that. The bench
compares its figures with the kit's library for the matching corner (typical 1.2 V 25 C, slow 1.08 V 125 C, fast
1.32 V -40 C) at the measured slews. The kit has no library for the crossings, so they are held to the slow and fast
ones, and the pulse at ss and -40 C is 3% narrower than at ss and 125 C.

| Figure at the count flops' RESET_B | tt | ss | ff | ss, -40 C | ff, 125 C, 1.14 V |
|---|---|---|---|---|---|
| Narrowest reset pulse (ps) | 434.7 | 611.5 | 315.6 | 593.1 | 400.1 |
| Kit's minimum width (ps) | 144.2 | 221.3 | 96.3 | 212.3 | 114.4 |
| Resets that left a count bit set | 0 | 0 | 0 | 0 | 0 |
| Least recovery in tracking (ns) | 3.11 | 2.76 | 3.36 | 2.78 | 3.19 |
| Kit's recovery (ns) | 0.117 | 0.195 | 0.077 | 0.195 | 0.077 |
| Least removal in tracking (ns) | 0.86 | 1.20 | 0.62 | 1.18 | 0.78 |
| Kit's removal (ns) | -0.101 | -0.167 | -0.067 | -0.166 | -0.068 |

Note that the walks put `fb` edges within the kit's recovery time of a release (as close as 13 ps at ss and -40 C).
That is the acquisition case where `fb` leads by about 4.1 to 4.6 ns, and such an edge may or may not be counted,
which can only move a gate or a trip by one edge. No reset in any walk left a count bit set.

A trip clears `locked` and sets `ref_lost` at the pins and turns the pump off. When the clock returns, the controller
sees the trip through a synchroniser, records `ref_lost`, clears the trip and, outside `cal_fail`, starts acquisition
again with the bias kept. In `cal_fail` the state is kept. One watchdog is armed in every `cal_fail`: the search
watchdog while `div_rst` is high, and the feedback watchdog, which has no enable, whenever `fb` runs, that is while
`div_rst` is low after the lock timeout.

The returning reference's first reset pulse clears the feedback count and with it the gate, but not the trip flag.
Only the controller's own clear (`trip_ack`) releases the flag, one clock cycle after the controller has restarted
acquisition and turned its own pump enable off. The pump therefore stays off, and `locked` low, until the loop closes
again after the new search.

Note that `cp_en` is combinational from two clock domains. A glitch on it can only shorten a pump pulse.

## Synthesis

`yosys -p "read_slang rtl/pll_ctrl.sv; synth -top pll_ctrl; stat"` gives 1071 cells, 162 of them flip-flops, with no
latch and no error. The only warning is ABC's note that a network is combinational.

## Plant

`dayguard/plant.py` models everything around the controller event by event in whole picoseconds. The filter is
advanced exactly between events, because the pump current is constant there, and the oscillator phase is integrated
by Simpson's rule over the clipped tuning curve. `PlantParameters.from_json` reads the model bench's parameter file
and fails on a missing or unknown key. The defaults are the plan's typical values.

The plant makes these simplifications:

- The oscillator gives no output until `vco_en` has been high for `bias_settle_s`.
- The preset pulls vtune and the C1 node to `preset_v` with a time constant of `preset_time_s`/5.
- While `div_rst` is high the PFD's reference flop is held clear, so the loop closes phase-aligned. The PFD itself
  has no reset input, and its reference flop stays set through the search. A state that `fb` left as the dividers
  stopped is still answered by the next reference edge, with its reset pulse, as in the PFD. With the flop left set,
  the pump sinks on `up` from loop closure to the first `fb` edge. In a trial run of that plant, with one search
  window a decision, the four lock cases
  locked 3.435 to 3.455 us from reset (against 3.715 to 3.735 us), and `ref_lost_locked`,
  `ref_returns_during_search` and `mode_change` passed. The other cases were not run with it.
- `late` is decided at each reference edge from the widest PFD pulse of the cycle just ended.
- `pfd_reset_b` falls 500 ps after the later of the PFD's two input edges and stays low for 420 ps. The pump's net
  charge ends at that edge. The state flops are set or held in reset from the later edge until one buffer delay
  (75 ps) before `pfd_reset_b` rises, and ignore both inputs until then. An edge in that last 75 ps is seen by the
  PFD but not counted by the watchdog, which can only delay a gate or a trip by one edge.
- A reference edge can be left out on its own (`drop_reference_edge`), and the later edges keep their grid.
- The count can be made to miss ckw edges (`count_keep`, the share counted), fixed for each window as its gate is
  taken.
- `late` and the comparators change 100 ps after a reference edge.
- `cal_count` is modelled on `ckw` edges, one every second oscillator cycle. `cal_gate` is taken on the first edge
  after it changes and reaches the count two edges later. The count is cleared on the first edge after the gate
  rises, is whole three edges after the gate falls, and holds until the next rise is taken. `cnt` changes at those
  edges and, while the count runs, 100 ps after each reference edge. Delays through the flops and the ripple are
  left out.
- `wd` is bit 5 of a count of half the oscillator cycles (20 ns at 6.4 GHz). While `div_rst` is low the count and
  `wd` are held clear, because `ckw` stands high, and the divider starts from zero when `div_rst` rises.
- The vtune node stops at the supply rails, and the oscillator follows it only within the tuning range.

## Bench

`python3 benches/logic.py` runs the reset test (tests/logic/reset_tb.sv, Icarus) and the cocotb cases
(tests/logic/cases.py) around the plant with its default parameters, and prints `failures`, `cases` and
`unknown_outputs`. Besides the pins, the bench records the watchdog's trip flag, the controller's clear of it and the restart
count (`trip`, `trip_ack` and `restarts` inside `pll_ctrl`), which the pins can't tell apart from the sticky
`ref_lost`. A failed check
is counted and listed, never dropped. The bench exits non-zero only when a simulation can't run. It takes under a
minute. `python3 benches/logic.py --sequence PARAMS.json` runs only the lock sequence (both modes and both N from
reset, then a mode change each way) and prints `lock_time_us` and `relock_time_us`. A sequence that never locks prints
the length of its run (16 us, or 4 us for a relock), so that a row on it fails.

For the temperature case we shift the whole band table by 45 MHz between -40 and 125 C, from the varactor threshold
drift of about 1 mV/K. The tracking preset moves with it by 45 MHz/|K_vco|. The target is placed 8 MHz inside half a
band step from the band centre, on the side that the drift adds to. Nearer the midpoint the count's resolution
(6.25 MHz) may choose the other band, which is the easier case.

| Case | Review | Purpose |
|---|---|---|
| lock_hardened_n32, lock_hardened_n31, lock_fallback_n32, lock_fallback_n31 |  | lock from reset in each mode and ratio within 8 us, ten windows, nearest band, vtune inside the window |
| search_impossible |  | bands 1 GHz low: `cal_fail`, never `locked`, pump off |
| railed_10mhz_short | C2 | reach 10 MHz short from reset: `cal_fail` with vtune railed, never `locked` |
| railed_after_lock | C2 | the band drifts under a locked loop until the reach ends 10 MHz short: `locked` never rises again |
| reach_10mhz_short, reach_20mhz_short, reach_40mhz_short | R6 | fallback reach short of the target: `cal_fail`, never `cal_done` |
| ref_lost_locked | R9, C3, G5 | 400 ns outage in lock: pump gated at the second fb edge, trip at the third, drift within 60 mV, trip held until the controller's clear, search and lock again |
| ref_lost_fb_lagging | F7 | outage with fb lagging the last reference edge: the same bounds from the PFD's last reset |
| ref_missing_one_edge_locked | G5 | one reference edge missing in lock: no trip, `late` sets `lost`, lock again on the same band |
| ref_lost_pins_restart | C3 | 2 us outage: pins right with the clock stopped, lock again with no write, `ref_lost` held until written |
| ref_lost_after_cal_fail | J5, K6 | 400 ns outage after a lock timeout and after a drift `cal_fail`: `ref_lost` pin at once, STATUS 11000, no search, `recal` locks |
| ref_returns_during_search | G5, H6 | 100 ns outage inside the fourth window: trip, window discarded, search from the top and lock |
| ref_lost_third_window | R10 | 300 ns outage in the third window: trip through `wd`, search from the top and lock |
| ref_lost_settle_gap | D4 | 300 ns outage in the settle gap between decisions: trip, search from the top and lock |
| search_watchdog_aligned | G4 | `wd` at exactly four reference periods and a few ppm off, rising on and beside a toggle change: no trip, and a 300 ns outage still trips |
| search_watchdog_start | G4, H5 | oscillator started at 16 phases of the toggle: no trip while the synchroniser fills |
| search_gap_1_edge_decision_1, search_gap_1_edge_decision_4 | G12 | one edge missing in a decision's first window: a third window agrees with the second, nearest band, no trip |
| search_gap_6_edges_decision_5, search_gap_6_edges_decision_1 | G12 | six edges missing in a decision's first window: the same |
| search_gap_second_window | G12 | the stretched window is the second, so four windows on the code |
| search_gap_alternate_windows | G12, H3, J5 | every other window of a decision stretched by one edge: `ref_lost` and a new search |
| fb_fast_acquisition | C1, G1 | fb 10.2% fast in acquisition: the extra edge falls inside the PFD's reset, no gate and no trip |
| fb_fast_30pct | C1, G1 | fb 30.2% fast: the pump is gated at times, never a trip |
| fb_lag_then_lead | F7 | fb behind one reference edge and ahead of the next: no gate, no trip, `locked` held |
| late_both_phases | C5 | `late` on and between clock edges clears `locked` and sets `lost` |
| mode_change |  | a change of `hard` in lock each way: relock within 2 us with no new search |
| bands_2pct_up | R1 | band table 2% up: counts up to 1070 taken whole, nearest band at N = 32 and 31 |
| temperature_hardened, temperature_fallback | C4 | band found at one temperature extreme still locks at the other with the code kept |
| search_repeats_at_cap | H1 | one edge missing in four decisions: fourteen windows and lock within 8 us |
| search_repeats_over_cap | H1, J5 | a fifth stretched decision finds the repeats used: one edge's worth, `ref_lost` and a new search |
| search_repeats_out_inside_decision | J5 | repeats used, then a 4-count step inside the fifth decision: judged at once as drift, `cal_fail` |
| search_retry_reports_ref_lost | J5, K7 | four windows one edge apart: the restart raises the `ref_lost` pin and bit, never `lost` |
| search_drift_ramp | H2, H3, K7 | 3 counts of drift a window under a held code: `cal_fail` without `lost` |
| search_quantisation | H2 | a steady oscillator at 16 gate phases reads within one count |
| search_count_read_whole | J7 | every window read whole, one cycle between the read and the next gate |
| search_later_window_decides | H2 | two agreeing windows on either side of 1024: the later one decides |
| search_enable_cycled | H5 | `enable` cycled in a window at eight phases of the toggle: no trip, search again and lock |
| ref_absent_at_reset | H5, J1 | no reference from reset: the search watchdog trips and the `ref_lost` pin rises with the clock stopped |
| long_reset_healthy_reference | J1 | 3 us reset with the reference running: no trip and no `ref_lost`, lock after the release |
| search_restarts_bounded | H6 | an outage in every search: three restarts, then `cal_fail` with the pump off and vtune preset |
| search_late_trip_last_window | H6 | a 65 ns gap at the end of the last window trips after it closed: the loop never closes before the trip is seen |
| search_watchdog_18p7ns_gap_60ns, search_watchdog_18p7ns_gap_130ns, search_watchdog_22p3ns_gap_60ns, search_watchdog_22p3ns_gap_130ns | H4 | gaps of 60 and 130 ns after each edge of a toggle period, at the shortest and longest `wd` periods: a trip only 5T - 35 ns to 6T after the last edge and always beyond that, then lock |
| cal_fail_outage_then_recal | K5 | drift `cal_fail` with one restart counted, 100 ns outage, then `recal` 1 us later or at the return: trip cleared in `cal_fail`, count cleared by `recal`, lock with the pump on |
| railed_fast_then_ref_lost | K6 | loop railed 10 MHz fast ends in `cal_fail` by the timeout with `div_rst` low, then a 400 ns outage: the feedback watchdog raises `ref_lost` |
| search_verdict_between_edges | K7 | repeats used, then a 137.5 MHz step (23 counts): between one and two edges, `cal_fail` without `ref_lost` |
| search_verdict_three_edges | K7 | repeats used, then three edges missing (49 counts): `ref_lost` and a new search |
| search_verdict_count_fault | K7 | the count misses one toggle in three in every second window: over 152 counts, `cal_fail` in one search without `ref_lost` |
| search_verdict_late_trip | K7 | a 12-edge gap at a window's end reads as a count fault, but its late trip in the 160 ns hold restarts the search |

The case list was last run with `python3 benches/logic.py`, which printed failures 0, cases 57 and
unknown_outputs 0.

The comparator and vtune figures come from the plant, not from circuits. The counter's `cnt` and `wd`, the PFD's
`late` and the comparators are not built yet, so the bench holds the controller against the behaviour that the architecture
gives those blocks.

## Reset test

Every output bit, with each of the four register addresses, is checked for x or z at reset, 20 ns into reset and
50 ns after it. The testbench drives `rst_n` from unknown to low at time 0. A reset that is low from the first instant
gives Icarus no falling edge, and the flip-flops on the derived clock would then never see their reset.
