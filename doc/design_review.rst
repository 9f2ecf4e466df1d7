Design review
=============

The plan was reviewed before any design work, and again after every change to the architecture. Each review worked
from the specification and the plan alone, took concrete cases through the plan, and reported only faults that it
could show with a failing case. The plan was then fixed. The tables below keep each finding with its severity, the fix or the reason
for none, and the test or run that covers it. A finding whose test belongs to a part that is not built yet names that
part, and its key stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search count over 64 reference cycles is exactly 1024 at 6.4 GHz, so a 10-bit count wraps to 0 and the search walks to the wrong end at N = 32.
     - serious
     - 11-bit ripple count ``cnt[10:0]``, cleared as ``cal_gate`` rises
     - divider bench, ``cal_count`` alone over 64 reference cycles (schematic): 1024 or 1025 for 6.4 GHz and 1120 or 1121 for 7.0 GHz at tt, ss, ff and ss at -40 C (row ``calibration_count``), and the whole chain from the oscillator's source within half a count at every corner (row ``calibration_chain``)
   * - R2
     - With C1 = 23 pF, a 250 ps step leaves 20 to 24% after 40 cycles at 200 MHz/V, and phase margin falls to 54.4 degrees at ff with the pump 10% low.
     - serious
     - C1 = 40 pF with R and C2 kept
     - loop bench ``residual_pct`` at every corner, in the band the search picks; model case pending (``review_R2_model``)
   * - R3
     - The residual grows by 1 to 1.8% of the step for each MHz of start-up offset, and by the static error if that is not taken out.
     - serious
     - preset within 1 MHz from an open-loop search, residual taken from the static error of 8 cycles before the step
     - loop bench prints ``preset_offset_mhz`` and ``static_error_ps`` beside ``residual_pct``
   * - R4
     - K_vco is negative. A pump that sources on ``up`` grows a 250 ps step to 2.1 ns by cycle 20.
     - serious
     - pump sinks on ``up``
     - vco bench ``kvco_sign``; loop bench ``kvco_mhz_per_v`` and ``residual_signed_pct``
   * - R5
     - A varactor gate RC of 200 ns follows a fast vtune step and drops phase margin to 51.5 degrees at ff.
     - serious
     - R_b(C_c + C_var) at most 4 ns
     - vco bench ``step_gain_pct`` (10 mV step, 20 ns later, at least 95%)
   * - R6
     - Four equal 32-cycle counts pass an oscillator up to 50 MHz off, so a search that can't succeed reports ``cal_done``.
     - serious
     - lock qualified on phase (64 cycles without ``late``) and equal counts
     - pending ``review_R6`` (``pll_ctrl``)
   * - R7
     - Pushing, loop peaking and the output buffer's supply sensitivity give 3.2 ps of ripple jitter at ss.
     - serious
     - 40 MHz/V and 0.05 ps/mV budgets
     - pending ``review_R7`` (pushing bench, model)
   * - R8
     - A whole-oscillator strike run in hardened mode needs about 1 M time steps and exceeds the run time.
     - serious
     - strikes on the bias and well networks alone, sensitivities into the model
     - pending ``review_R8`` (strike bench)
   * - R9
     - With the reference lost while locked, the pump runs for eight ``fb`` cycles and vtune drifts 90 to 145 mV.
     - minor
     - pump gated at the second ``fb`` edge without a reference edge
     - pending ``review_R9`` (``pll_ctrl``, model)
   * - R10
     - During the search ``fb`` is stopped and the watchdog is blind to a lost reference.
     - minor
     - watchdog on a ripple-count bit during the search, window discarded
     - pending ``review_R10`` (``pll_ctrl``)
   * - R11
     - Trap at 50 steps a cycle reads an LC oscillator 0.13% (8 MHz) low.
     - minor
     - band edges at 100 steps a cycle (about 2 MHz of trapezoidal error, first 200 and cut for CI time); the loop bench presets and closes the loop at one and the same time step
     - vco bench ``trap_error_mhz``; the loop bench's search and closed loop share one time step
   * - R12
     - A well network still charging during the search moves the tuning curve by about 28 MHz between decisions.
     - minor
     - well network's resistor bypassed while ``filt`` is low
     - vco bench ``startup_drift_mhz`` (discharged well, ``filt`` rising at 0.3 us)
   * - R13
     - A band at 200 MHz/V spans only 1.6 steps at ss.
     - minor
     - average K_vco near 270 MHz/V at ss
     - pending ``review_R13`` (band sweep)

The loop bench's figures for R2 to R4 and the vco bench's for R4, R5, R11 and R12 are printed at every corner and
recorded in the sign-off report (``spec/values.csv``). No locked row gates them, and the sign-off tool bounds only
row figures, so a miss shows in the report and in this table, not as a CI failure. At the typical corner the vco bench
gave K_vco = -377 MHz/V (sign -1), 98.8% of the static gain 20 ns after a 10 mV step, a trap error of -7.6 MHz at 50
against 200 steps a cycle, and 0.13 MHz of drift from 0.3 us on after a start from a discharged well (run
``signoff sim signoff/pll.toml vco --corner tt``, schematic).

Second review
-------------

These cases were found by reading the plan and the specification. The fixes are in the plan, and each case stays on
the pending list until the part that carries it is built.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - C1
     - The watchdog sampled the 100 MHz clock on ``fb`` edges. Near 6.3 GHz two reference edges fall between samples once per window, and in acquisition two ``fb`` edges in one reference period turn the pump off.
     - serious
     - a counter of ``fb`` edges cleared by every reference edge; pump gated at the second edge, trip at the third
     - pending ``case_1_watchdog`` (``pll_ctrl``)
   * - C2
     - A loop railed 10 MHz short of 6.4 GHz sees equal counts for about 109 cycles between PFD wraps, so ``locked`` rises and the search is accepted.
     - serious
     - vtune window comparators qualify ``locked``; logic case 10 MHz beyond the last band edge
     - pending ``case_2_railed_lock``
   * - C3
     - After a lost reference ``locked`` stays set, no pin leaves ``pll_ctrl``, and the restart is undefined.
     - serious
     - watchdog clears ``locked`` asynchronously, ``locked`` and ``ref_lost`` are pins, acquisition restarts by itself
     - pending ``case_3_ref_lost``
   * - C4
     - A band chosen at -40 C leaves vtune near 0.26 V at 125 C, below the pump's 0.3 V. Measured on the first-cut oscillator the drift is about half the estimate, but still enough at the low end of K_vco.
     - serious
     - preset voltage follows the tuning curve's temperature drift; a row keeps the code from one extreme and checks vtune at the other
     - ``make temperature-drift`` (schematic, tt, ss and ff, -40, 27 and 125 C, both modes): vtune at constant frequency moves -65 to -79 mV hardened and -84 to -103 mV fallback, and the preset follows within +7 to +28 mV; ``make temperature-crossing`` (schematic, tt at 1.14 and 1.26 V, ss at 1.14 V, ff at 1.26 V, both modes, 6.2 and 6.4 GHz): all 32 locks inside the matched range, least room 0.18 V (doc/temperature.md)
   * - C5
     - A single-cycle ``late`` (5 ns) falls between two edges of the 100 MHz clock half the time.
     - serious
     - ``late`` stretched to three reference cycles inside ``pfd``
     - pending ``case_5_late``

Review of the changed plan
--------------------------

The plan changed with the fixes above and with ``filt`` becoming a port of ``vco_tune``. It was reviewed again with
only the specification and the changed plan, by hand calculation and small numerical models of the sampled loop and
of the PFD's events. No circuit was simulated for this review.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A tracking preset still travels 0.165 V. At 200 MHz/V a code found at -40 C locks at 0.884 V at 1.14 V, 44 mV outside the 0.3 to 0.84 V window. One slope does not fit both modes.
     - serious
     - pump matched over 0.25 V to vdd - 0.25 V, K_vco at least 250 MHz/V at the targets, preset slope selected by ``hard``. A 5-bit bank would also fit but the specification fixes four bits
     - ``make temperature-crossing`` (both modes, every lock inside 0.25 V to vdd - 0.25 V, least room 0.18 V); pending ``review_D1`` (K_vco at the targets, from the band sweep)
   * - D2
     - Comparators at 0.3 V and vdd - 0.3 V refuse a loop locked 5 mV inside the window once offset or ripple moves them, and ``cal_fail`` stops the pump.
     - serious
     - thresholds at 0.2 V and vdd - 0.2 V with hysteresis and an offset budget
     - pending ``review_D2`` (``vtune_comparators``)
   * - D3
     - The 250 ps step has not settled after 40 cycles (12.6% at 200 MHz/V, about 120 cycles to 2%), and a settled run would take about 57 min a corner.
     - serious
     - the locked rows judge 40 cycles as loop bench prints the residual and the static written; a settling run with the behavioural oscillator and divider fitted at each corner comes with the model; the static error row is the pump bench's
     - error; pending ``settling_run`` (behavioural run fitted at each corner) and the static error from the pump bench
   * - D4
     - During the settle gap between search windows neither ``fb`` nor the gated ripple bit moves, so an outage there is never seen.
     - minor
     - watchdog counts a free-running divider bit that ``cal_gate`` does not gate
     - controller case ``ref_lost_settle_gap``; ``wd`` on transistors in ``cal_count`` has a 64-cycle period on a clean clock at every corner (divider bench, ``wd_period_ns``), and on the counter's own ``ckw`` its first half period is 32 cycles at tt, ff and ss at -40 C, but at ss it does not rise within the chain's run; three attempts are recorded (two trims of ``ckw``'s gate, and ``wd`` moved onto the count's phase, which toggled at ss but moved the count there), pending ``review_D4``
   * - D5
     - Bypassing the well resistor on ``filt`` alone could tie vtune to the quiet bias in fallback, 12.5 ps a uA.
     - minor
     - bypass on the network's side of a series switch that opens first in fallback
     - pending ``review_D5`` (fallback static error from the pump bench); loop bench fallback run

The review also recomputed, and found sound, the three-cycle ``late`` stretch against the 10 ns controller clock,
the 48 mV drift bound of the gated pump, acquisition from every start phase within the lock budget, the phase margin
(59 degrees or more with R +15%, C -10% and I_cp +10%), the power and random jitter budgets, and the 11-bit count.

Review of the varactor gate bias
--------------------------------

The first-cut oscillator returned the varactor gates to a shared 0.3 V node instead of vss, because with the gates on
vss K_vco collapsed above 0.6 V. The plan was changed to match and reviewed again with only the specification and the
changed plan, by hand calculation and small numerical models. The review fitted a curve to the old tuning figures and
shifted it by the gate bias. Our own loop bench later measured -399 MHz/V at the typical lock point in hardened mode
(run ``signoff sim signoff/pll.toml loop --corner tt``, schematic).

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The steep part of the curve moves to the preset. A fitted curve peaks at 630 to 750 MHz/V, where phase margin is 41 to 47 degrees.
     - serious
     - hold phase margin over the measured gains in the model; split varactor with gate biases 0.15 V apart if it falls under 55 degrees
     - loop bench ``kvco_mhz_per_v`` (-399 MHz/V at tt); pending ``review_E1`` (model phase margin over the measured gains, band sweep)
   * - E2
     - The gate divider passes 2.6% of a 20 MHz supply ripple, 0.5 to 0.7 ps at 600 to 750 MHz/V, and the total reaches 3.2 ps.
     - serious
     - gate path added to the pushing budget; a larger capacitor on the node
     - pending ``review_E2`` (pushing bench, model)
   * - E3
     - The shared gate node is a strike-sensitive node that ``hard`` does not switch, so the hardened mode's worst case can't fall below 50 to 70 ps.
     - serious
     - fifth strike node in both modes and in the comparison table
     - pending ``review_E3`` (strike bench)
   * - E4
     - A preset replica without the gate bias sits 0.29 to 0.32 V below the curve.
     - minor
     - replica with its own matched gate divider, ``hard`` into ``cp``
     - ``make temperature-drift``: the preset within +7 to +28 mV of the curve at tt, ss and ff
   * - E5
     - "Short the bias resistor" could be read as shorting the gate resistors, which would leave no tuning in fallback.
     - minor
     - the plan names the bias mirror's filter resistor and says the gate resistors are never switched
     - plan text; the fallback runs of the loop and vco benches tune in fallback (``fallback_kvco_mhz_per_v``)

The review also found sound the gate's own 4 ns settling, the doublet of the slow shared node (0.9 degrees at
300 MHz/V), its start-up and its behaviour through band and mode changes.

Review of the first loop
------------------------

The landed loop was reviewed from its netlists and its tt, ss and ff runs. The findings and their repairs follow.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss, 1.14 V and 125 C the modulus control reaches the prescaler about 38 ps after its first master latch opens at 6.4 GHz (111 ps at 7.2 GHz), so one swallow is lost and the counter counts 31 for N = 32.
     - serious
     - the prescaler reads ``mc`` in its second flip-flop's master latch, so a late edge can only shift a swallow and never cut a pulse, and the counter registers ``mc`` one prescaler cycle ahead from a divide-by-3 stage in complement form with its own light converter
     - divider bench ``count_errors`` (project row ``divider_count``) at every corner, both N, the band top at 0.35 V and 7.2 GHz; loop bench ``count_errors`` at every corner; the crossings run
   * - L2
     - The residual was read against the mean of a hold window in which the error still slid about 3 ps a cycle. A 3.8 uA leak on vtune made the bench's formula read 1.9% where the step-minus-twin difference reads 7.3%.
     - serious
     - a step-free twin with identical edges runs beside the step run; the residual is the difference at cycle 40 over the step, the static error is the twin's last eight cycles, and the bench fails when the twin still moves more than 0.2 ps a cycle
     - loop bench ``residual_pct``, ``static_error_ps`` and ``twin_drift_ps_per_cycle``; unit tests of ``twin_residual`` and ``settled_error``
   * - L3
     - The preset frequency was measured while the start kick's dip on vtune still relaxed through R into C2 (about 10 ns), and the loop closed at 13 ns.
     - minor
     - the vtune search measures from 20 to 30 ns and the pump is enabled at the first feedback edge after 25 ns; the band decisions keep their 14 ns runs, since they need a few MHz
     - loop bench ``preset_offset_mhz``; at tt vtune was within 1 mV of its final value from 25 ns on and the frequency within 0.5 MHz from 10 ns on (open-loop run, schematic)
   * - L4
     - vtune carries 39 mV peak to peak at 12.7 GHz from the varactors' sources and drains, and the transistor loop settles 25 to 45 ps off.
     - serious
     - the varactors sit on their own node ``vvar``, fed from vtune through 0.82 kohm and held by a local 0.2 pF, a pole near 200 MHz and 1.2 to 1.3 degrees at 4 MHz
     - vco bench ``vtune_ripple_mv`` (0.9 to 1.7 mV peak to peak) and ``tune_lag_deg``; the project row ``loop_static_error`` at every corner
   * - L5
     - The hardened well near 0.57 V lets the varactors' junctions conduct at high vtune, 117 nA at 0.9 V and 294 nA at 1.0 V at ss.
     - serious
     - the hardened well sits at six sevenths of vdda, above the pump's matched range at every corner
     - vco bench DC sweep over 0.25 V to vdd - 0.25 V, ``well_leak_na`` per mode (reverse leakage of 18 nA at most at ss)
   * - L6
     - The fallback bypass is one PMOS passing 0.49 V, so with ``filt`` low at ss vbp sees 11.7 kohm against 9.7 pF and the fallback mode is still filtered.
     - serious
     - the bypass is a transmission gate; the filter capacitor stays, because it only holds the gate to vdda
     - vco bench ``vbp_source_ohm`` (585 to 714 ohm with the mirror diode)
   * - L7
     - The hardened filter measures 219 kohm against about 9.6 pF (75 kHz, about 2 us), against the plan's 1 us and 0.2 MHz.
     - minor
     - the filter resistor is cut to about 85 kohm, 0.8 us with the tail gate; the controller waits the measured bias settling before the search
     - vco bench ``vbp_settle_ns`` and ``vbp_filter_tau_ns``; model bench ``bias_settle_s`` into the controller's sequence
   * - L8
     - The 40 uA preset charges 41.4 pF, so at ss the first band decision sees vtune 80 to 140 mV low (25 to 55 MHz).
     - serious
     - a transmission gate across the zero resistor presets C1 with vtune, and four more OTA output devices join while ``preset`` is high (about 200 uA)
     - pump bench ``preset_time_us``; the controller's ``PRESET_NS`` covers the slowest corner, and the model bench's lock time uses the measured preset
   * - L9
     - With R and C1 10% up and C2 = 1.6 pF at ss, a continuous-time estimate gives 57 degrees of margin at 410 MHz/V and 54 degrees at 480 MHz/V, which the oscillator reaches inside its range.
     - serious
     - split varactor with gates at 0.35 V and at vss, which holds the gain at 260 to 420 MHz/V in the bands that hold the targets
     - model bench ``phase_margin_deg`` over both modes, both N, the bands in use and the temperature drift of the lock point, at every corner; unit test of the finding's own case (57 and 54 degrees)
   * - L10
     - When ``hard`` falls the fallback well tie closes while the hardened return is still closed, so the well network and vtune are joined for an inverter delay.
     - minor
     - each well path turns on only after the other's NMOS gate has fallen, sensed through a slow inverter
     - vco bench mode-change run, ``mode_overlap_ps`` (zero at every corner)
   * - L11
     - The varactors' n-well to substrate junction is missing, so the fallback's well capacitance and the hardened well's charge store exist only on paper.
     - minor
     - the kit has no plain n-well junction model, so 40 fF is placed, from the well's area and edge at the kit's deep n-well figures
     - the netlist and its comment; the kit's ``ddnwpsub`` diode stopped the bias run and is not used

Review of the built oscillator, divider, pump and controller
------------------------------------------------------------

The plan was changed to match the repairs above, the window comparators and the controller, and was reviewed again
with only the specification and the changed plan, by hand calculation and small numerical models of the loop. No
circuit was simulated for this review.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The filter was sized for 200 to 350 MHz/V, but K_vco reaches 420 MHz/V. At 420 MHz/V and N = 31 the margin is 58.9 degrees with nominal passives and 54.7 degrees with R 15% high.
     - serious
     - R falls from 7.1 to 5.5 kohm and C1 rises from 40 to 60 pF, with the filter's 1.1 pF kept; cutting that capacitor to 0.2 pF instead met the margin but halved the pump's gain at the top of its range (pump bench, tt, schematic)
     - model bench ``phase_margin_deg`` at every corner, over both modes, both N, the bands in use and the temperature drift, with R, C1 and C2 measured at the corner
   * - F2
     - A 200 MHz pole behind 0.82 kohm needs about 1 pF on ``vvar``, so C2 is nearer 2.1 pF than the stated 1.2 to 1.5 pF, and the margin at 420 MHz/V falls to 52.7 degrees.
     - serious
     - the model bench fits the tuning port with the varactor node as its own series branch (0.97 pF behind 1.04 kohm at ss), and the model's filter carries that branch
     - model bench's AC fit of the tuning port (``c2`` in both modes) into ``phase_margin_deg``
   * - F3
     - The loop bench takes about 35 minutes a corner with the other corners running, over the 30 minutes after which the specification lets a ten-cycle transistor run and the settling run stand in.
     - serious
     - changed after the CI of a later landing ran out of its two hours: forty transistor cycles run at tt, where the specification places the first transistor lock, and at ss, where the pump's enable kick outlasts ten cycles; at ff the settling pair (transistor PFD, pump, filter, comparators and ``vco_tune`` around the fitted oscillator and divider) and ten transistor cycles closed at the settling twin's static error stand in
     - loop bench ``loop_wall_s``, ``residual_pct``, ``correction_pct`` and ``static_error_ps``; the README's CI time
   * - F4
     - The budget table still matched the pump over 0.3 V to vdd - 0.3 V, which leaves 0.187 V beside the preset at 1.14 V against the 0.195 V that the temperature margin needs.
     - minor
     - the table now gives 0.25 V to vdd - 0.25 V, as the pump is built and measured
     - pump bench ``pump_mismatch_pct`` over the matched range
   * - F5
     - The preset replica's gate divider of 0.25 vdda no longer matches the 0.35 V gate node, an offset of 47 to 53 mV, and ``cp`` has no ``hard`` input.
     - minor
     - the replica's gate divider repeats the oscillator's two gate-bias resistors eight times each (0.30 vdda, matched in ratio), and ``cp`` has ``hard``
     - ``make temperature-drift`` (schematic, tt, ss and ff, -40, 27 and 125 C, both modes): within +7 to +28 mV of the curve
   * - F6
     - A strike on the filtered bias node decays in 0.85 us in hardened mode and in 10 ns in fallback, so the hardened mode's peak phase error can be 3.5 to 6 times the fallback's.
     - minor
     - to be shown by the strike bench; a lower filter resistance with a larger capacitor reduces the step per strike
     - pending ``review_F6`` (strike bench)
   * - F7
     - With the loop locked near zero error, ``fb`` lagging in one cycle and leading in the next gives two ``fb`` edges between reference edges, so the watchdog gates the pump during that cycle's correction.
     - minor
     - the feedback watchdog's count is cleared by the PFD's reset pulse (``reset_b``, a new PFD output) instead of the reference edge
     - controller cases ``fb_lag_then_lead`` (failed on the old watchdog: pump gated three times) and ``ref_lost_fb_lagging`` (logic bench)
   * - F8
     - The gate divider passes 3.1% of a 20 MHz ripple, not 2.6%, and the hardened well divider was missing from the pushing budget.
     - minor
     - the well network's RC is 0.4 us (stated in the plan), and the pushing run steps the whole oscillator's supply, so every path is in the measured figure
     - model bench ``dj_ripple_ps`` from the measured pushing
   * - F9
     - At 250 MHz/V with R 20% low, 15.9% of the step is left after 40 cycles against the plan's 15%.
     - minor
     - none needed: the locked row allows 20%, and the measured gains at the lock points lie above 300 MHz/V
     - loop bench ``residual_pct`` at every corner

The review also recomputed, and found sound, the 12.5 ps a microampere of leakage, the 48 mV drift after a lost
reference, the bias filter corner (0.19 MHz), the temperature margin (0.194 V against 0.237 V), the window thresholds,
the six-sevenths well bias, the search count (6.25 MHz a count over 11 bits) and its 1.92 us, the 4.2 us start-up,
the relock after a mode change (about 0.33 us), the sampling of the stretched ``late``, and the random jitter and
power budgets.

Review of the watchdog on the PFD reset and the loop bench's search
-------------------------------------------------------------------

The plan changed with the feedback watchdog clearing on the PFD's reset (F7) and with the loop bench's search on the
oscillator alone, its fallback run and the core pool that all benches share. A fresh review read only the
specification and the changed plan. Its cases and their state follow.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With ``fb`` 10% fast and leading by 4.05 to 4.55 ns, the extra edge lands between the reference edge and the reset and is counted, where the plan said it is ignored; a binary count passing through 11 could fire a decoded trip.
     - serious
     - the plan now says that the extra edge gates the pump until the reset there. The trip is registered on an ``fb`` edge from the count and ``gate`` is the count's upper bit, so no decoded glitch reaches an asynchronous input and two edges can never trip
     - ``rtl/pll_ctrl.sv`` (``pll_ctrl_fb_watchdog``); controller cases ``fb_fast_acquisition`` and ``fb_fast_30pct``
   * - G2
     - After ``rst_n`` the count is unknown while ``fb`` is stopped, so the first edge at loop closure can trip.
     - serious
     - none needed: the count and the trip flag are cleared by ``rst_n`` as well as by the reset pulse and the controller's clear
     - Icarus reset test, 0 unknown outputs (logic bench)
   * - G3
     - The 420 ps ``reset_b`` pulse enters kit flip-flops clocked by ``fb``, and neither its width at ss and cold against the cells' minimum reset width nor recovery and removal against ``fb`` is checked; the cycle-level plant can't resolve it.
     - serious
     - none needed in the PFD: its reset ends only when its state flops clear, so no input edge can cut it short. At the count flops' RESET_B the pulse is 316 to 612 ps against the kit's 96 to 221 ps, every reset clears the count, and recovery in tracking is at least 2.76 ns against at most 0.195 ns
     - ``pfd_reset`` bench at tt, ss and ff (``make pfd-reset``, outside the sign-off run, which leaves out a bench that no row uses) and at the ss -40 C and ff 125 C crossings (schematic); the flow's timing of the crossing is pending ``review_G3`` with ``flow_bench``
   * - G4
     - The search-time watchdog clears on reference edges while counting ``wd`` edges, and sampling one clock by the other can alias below 1 MHz when the band is near 6.4 GHz.
     - serious
     - a toggle changing on every eighth reference edge, synchronised by two ``wd`` flops; the trip at the third ``wd`` edge without a seen change, and at the eighth after the watchdog's reset
     - controller cases ``search_watchdog_aligned`` (no trip at exactly 6.4 GHz or 4 ppm off with ``wd`` edges 1 ps or 10 ns from a toggle change, a 300 ns outage trips 90 ns after the last edge) and ``search_watchdog_start`` (no trip at 16 start phases); Icarus has no metastability, so the case also passes without the synchroniser and only catches a toggle that is too fast. The ``wd`` bit on transistors and the flow's constraint on the crossing are pending ``review_G4``
   * - G5
     - After a trip the returning reference's first reset clears the count, and the plan names nothing that clears the trip or how the pump and ``locked`` are released.
     - serious
     - the trip flag clears only from the controller's own clear, and the pump stays off until the controller restarts acquisition. The plant's PFD can now miss a single reference edge and releases its flip-flops edge by edge, for the cases below
     - controller cases ``ref_missing_one_edge_locked`` (one reference edge missing in lock: no trip, the pump gated only
       until the next reset pulse, lock again after 0.37 us), ``ref_returns_during_search`` (the trip held until the
       controller's own clear, the window discarded, the search from the top, lock 5.55 us from reset) and
       ``ref_lost_locked`` (the trip held through the returning reset pulses)
   * - G6
     - The landing is measured at 20 to 30 ns while the gate-bias node, the well and the bias gate settle over 75 ns to 0.85 us, so the 1 MHz landing drifts through the run.
     - serious
     - the slow bias nodes are preset from a 400 ns warm run of the oscillator, which the plan now states, and the twin's drift bounds what is left
     - loop bench ``twin_drift_ps_per_cycle`` (-0.014 ps a cycle at tt)
   * - G7
     - The oscillator-only deck lacks the whole loop's loads and its time step differs at the divider's edges, so the search can be several MHz off with no bound on the whole-loop runs.
     - minor
     - the search is a first guess; the whole loop lands in at most three open runs, and the offset is printed
     - loop bench ``preset_offset_mhz`` and ``open_loop_runs`` (-0.63 MHz in two runs at tt)
   * - G8
     - The open run sets only the frequency, so at pump enable the phase error could be up to 2.5 ns.
     - serious
     - none needed: the reference edges are placed from the open run's feedback edges, which the plan now states
     - loop bench phase error at enable (-0.03 ps at tt)
   * - G9
     - The fallback closed loop was run at tt alone, where the specification's closed loop holds every corner.
     - serious
     - not changed yet: a fallback run at ss and ff adds about 20 CPU-minutes a corner, and the CI's time is spent on the forty cycles at tt and ss; the fallback runs 10 cycles at tt (counts and power), its periods count in ``count_errors``, and its loop dynamics at every corner come from the model bench
     - pending ``review_G9``; loop bench ``fallback_count_errors`` at tt
   * - G10
     - The loop chain takes about 35 minutes a corner and the plan states no core count or core-minutes.
     - minor
     - the README states the cores and the measured time of the last whole run
     - README
   * - G11
     - A core pool with priorities is a job scheduler of the project's own.
     - minor
     - not changed: the pool only bounds the project's own ngspice runs inside its benches, while the sign-off command decides which benches run and judges them
     - ``dayguard/ngspice.py`` and its unit tests
   * - G12
     - One missing reference edge in a search window adds 15 or 16 counts and locks the loop on the neighbouring band, about 0.2 V from the preset, and six in the first window end in ``cal_fail`` (found in the controller's bench, note logic-search-missing-edge).
     - serious
     - each decision measures its code in windows back to back until two in a row agree, and the later decides; the tolerance of 3 counts became one count, and the windows a search may add are capped, after the review below (H1 to H3)
     - controller cases ``search_gap_1_edge_decision_1`` and ``_decision_4``, ``search_gap_6_edges_decision_1`` and ``_decision_5`` (code 6, the nearest band, in every case), ``search_gap_second_window`` and ``search_gap_alternate_windows`` (``cal_fail`` with the pump off)

Review of the two-window search and the search watchdog
-------------------------------------------------------

The plan changed with each band decision taken from two agreeing windows (G12) and with the search watchdog sampling a
reference-domain toggle through two ``wd`` flops (G4). A fresh review read only the specification and the changed
plan. It found the count range, the missing-edge step, the nominal budget, the synchroniser over the band range and
the settle-gap coverage sound. Its cases and their state follow. The controller's cases run in Icarus around the
cycle-level plant (logic bench, 46 cases, 0 failures).

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Four windows a decision pass, so the worst search takes 7.0 us and lock 9.1 us, over 8 us; the read and clear between back-to-back windows were budgeted once a decision.
     - serious
     - a search adds at most four windows beyond two a decision (six would give 8.18 us); read and clear are budgeted a window; the budget is 7.6 us at the cap
     - controller cases ``search_repeats_at_cap`` (6.61, 6.65 and 6.50 us on the tt, ss and ff plants of the last whole run) and ``search_repeats_over_cap``
   * - H2
     - A tolerance of 3 counts (18.75 MHz) passes drift of up to tens of MHz against 10.5 MHz of slack; the plan does not say when ``filt`` rises or which window decides.
     - serious
     - one count, the quantisation of a steady oscillator at any gate phase; the later window decides; the first window opens 64 ns after the bias time and the preset. ``filt`` still rises before the search in hardened mode
     - controller cases ``search_quantisation``, ``search_drift_ramp`` and ``search_later_window_decides``; the bias filter's drift during the search is pending ``review_H2``
   * - H3
     - Single missing edges in windows 1 and 3 end in ``cal_fail``; one edge missing in every 16 cycles stretches both windows alike.
     - minor
     - a last disagreement of 12 to 19 counts or 25 or more sets ``lost`` and restarts the search; a smaller one ends in ``cal_fail``
     - controller cases ``search_gap_alternate_windows`` and ``search_drift_ramp``; the periodic missing edge is pending ``review_H3``
   * - H4
     - The plan's trip time (65 ns) was wrong over the bands: 5T - 35 ns to 6T, up to 134 ns at 5.75 GHz.
     - minor
     - the plan states the trip time over the bands
     - controller cases ``search_watchdog_18p7ns_gap_60ns`` and ``_130ns``, ``search_watchdog_22p3ns_gap_60ns`` and ``_130ns`` (60.1 to 111.2 ns and 79.2 to 129.9 ns after the last edge)
   * - H5
     - With ``enable`` written 0 then 1 the watchdog restarts from a stale count and can trip falsely; a reference absent at reset is never reported.
     - serious
     - the search watchdog is held in reset while disarmed and released through two ``wd`` flops; ``vco_en`` is high from reset, so a missing reference at reset trips the watchdog and raises the ``ref_lost`` pin
     - controller cases ``ref_absent_at_reset``, ``search_watchdog_start`` and ``search_enable_cycled`` (the plant always held a pending toggle change, so this case shows the reset but not the false trip)
   * - H6
     - A one-cycle clear is missed by the ``wd`` flops in about half of cases, so every restart is discarded with no timeout; a decision may use a stretched window before the trip crosses over.
     - serious
     - the clear was already asynchronous and held until the synchronised trip fell, and now also resets the watchdog; the band is held open-loop for 160 ns after the last window; the ``ref_lost`` pin is the bit or the trip; three restarts, then ``cal_fail``
     - controller cases ``ref_returns_during_search``, ``search_late_trip_last_window`` and ``search_restarts_bounded``
   * - H7
     - No cases named for the above, and no flow constraints for ``wd`` as a clock or the asynchronous groups.
     - minor
     - cases at both ``wd`` periods, as above
     - the flow's constraints are pending ``review_H7`` with ``flow_bench``

Review of the capped search, the tracking preset and the calibration count
--------------------------------------------------------------------------

The plan changed again with the answers to H1 to H7, the pump's tracking preset and the calibration count built as
its own block. A fresh review read only the specification and the changed plan. It found the lock budget's
arithmetic, the missing-edge bands, the search watchdog's timing and restarts, the generator's power, the count's
range and read timing, and the new gate's effect on the divider's clock sound. Its cases and their state follow.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - With ``vco_en`` high from reset nothing is said to reset the search watchdog while ``rst_n`` is low, so a long reset with a healthy reference would trip it and leave ``ref_lost`` set at boot.
     - serious
     - none needed in the RTL: the watchdog's reset input is ``rst_n`` and the arming flop, so it is held in reset throughout ``rst_n``; the plan now says so. A case holds ``rst_n`` low for 3 us with the reference and the oscillator running (599 reference and 109 ``wd`` edges): no trip and no ``ref_lost`` during or after it, and lock 5.625 us after the release on the nearest band
     - Icarus reset test (0 unknown outputs) and controller cases ``ref_absent_at_reset`` and ``long_reset_healthy_reference``
   * - J2
     - At ss ``cal_count``'s first stages miss one toggle in three, so every decision reads slow, the search ends in the fastest band and the loop can't lock; the bench drives the block from a buffer, not from the counter's ``ckw``, and stops at 7.0 GHz.
     - serious
     - TSPC first stages for the count and ``wd``, the gate retimed on the opposite phase, the bench driven from the counter's ``ckw`` up to 7.2 GHz, then the block placed in ``pll``
     - pending ``counter_calibration`` and ``calibration_count``
   * - J3
     - The margin sentence kept the old 0.195 V against 0.237 V; with the 28 mV tracking error the error is 0.222 V against 0.268 V, and the preset's level over supply ends and mismatch is not stated.
     - minor
     - the plan states the new arithmetic and the measured room of 0.18 V at least
     - ``make temperature-crossing`` (doc/temperature.md); the preset level at both supply ends and under mismatch is pending ``review_J3``
   * - J4
     - The row that keeps the code from one temperature extreme and checks vtune at the other became a make target outside CI.
     - minor
     - not changed: the sweep runs the oscillator at both temperature extremes in both modes and at both targets, and the specification makes such longer sweeps make targets whose results are recorded
     - ``make temperature-crossing`` and doc/temperature.md
   * - J5
     - The plan does not say what happens when the search-wide repeat limit runs out while a decision still has windows left; a restart for missing edges sets ``lost`` rather than ``ref_lost``; the restart bound contradicts "restarts acquisition by itself", and after ``cal_fail`` a later loss goes unreported until ``recal``.
     - minor
     - once the search has used its four repeats, a decision stops at its next disagreement even with windows left, and that disagreement is judged as after a fourth window; a restart for missing edges sets ``ref_lost`` (pin and bit), not ``lost``, because the fault lies in the reference; ``cal_fail`` holds until ``recal``, a change of ``n32`` or ``enable``, with both watchdogs armed, so a later loss raises the ``ref_lost`` pin at once and sets the bit when the clock returns; the controller restarts by itself only within the restart bound, as the plan now says
     - controller cases ``search_repeats_out_inside_decision`` (two windows on the fifth code, 1025 and 1029, then ``cal_fail``), ``search_retry_reports_ref_lost``, ``ref_lost_after_cal_fail`` (pin 19.0 ns after the last edge with the loop closed, 82.7 ns after a search's ``cal_fail``), with ``search_repeats_over_cap`` and ``search_gap_alternate_windows``
   * - J6
     - The bias and preset times against the 0.6 us step were measured before the new preset generator.
     - minor
     - the pump bench measures the preset with the generator: 0.28, 0.45 and 0.17 us at tt, ss and ff in the worse mode
     - pump bench ``preset_time_us``; the cold 1.14 V crossing is pending ``review_J6``
   * - J7
     - The plan's diagram drew ``cnt[10:0]`` from the counter, the controller's clear cycle acts on nothing in ``cal_count``, and the plant's modelling of the gate's three-cycle delay and clear is not stated.
     - minor
     - the diagram shows ``cal_count``. The plant takes ``cal_gate`` through three ``ckw`` edges, clears the count on the first edge after the rise, and holds the count and ``wd`` clear while ``div_rst`` is low. The controller's cycle between the read and the next gate stays, because it keeps the count's clear, which follows the gate by one ``ckw`` flop, off the edge that samples ``cnt``
     - controller case ``search_count_read_whole`` (every window read whole, the count whole 0.67 to 0.90 ns after the gate's fall, cleared 23 to 271 ps after the next rise) and the plant's unit tests; the count itself on transistors is pending ``counter_calibration``

Review of the ten-cycle stand-in and the held cal_fail
------------------------------------------------------

The plan changed with the answers to J1, J5 and J7, which hold ``cal_fail`` until ``recal`` with the watchdogs armed
and report missing-edge restarts in ``ref_lost``, and with a loop bench that let the settling pair and ten transistor
cycles stand in for the forty at every corner. A fresh review read only the specification, the changed plan and its
difference. Its cases and their state follow. The bench was changed again after the review and before landing,
because the specification places a transistor run of about forty cycles at typical (K3) and the ten cycles at ss did
not start in lock.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The settling pair's oscillator and the model share one gain, so the forty-cycle gap can't see a gain error, and eight transistor cycles leave a model 26% low in gain about 11% of the step off, inside the 20% row.
     - serious
     - at tt and ss the model is held to forty transistor cycles, as before; at ff the eight-cycle gap stays the only transistor check of the gain
     - loop bench ``model_error_locked_pct``; a gain check at ff is pending ``review_K1``
   * - K2
     - Open runs that close in on one frequency end less than 1 mV apart, so their secant gain can be a third off, and 0.1 MHz is near the trapezoidal error's change between runs.
     - minor
     - the first correction uses the oscillator's own gain from points 30 mV either side, the secant only later; a run that does not land leaves the closest one, and the twin's drift check then fails the bench
     - loop bench ``preset_offset_mhz`` and ``twin_drift_ps_per_cycle``; tests of the secant on a known gain
   * - K3
     - The specification places the first lock on transistors at typical over about forty cycles, and the ten cycles start two cycles after the pump's enable, inside its settling.
     - serious
     - forty transistor cycles run at tt and ss; at ss the ten-cycle twin moved 0.43 ps a cycle after the pump's 3 mV enable kick (the pump bench shows the same kick, 3.8 mV at tt)
     - loop bench ``locked_cycles_after_step``; the kick is pending ``pump_enable_kick``
   * - K4
     - The behavioural oscillator follows vtune with the tank held at its mean voltage, so the varactors' gate-bias doublet and their charge at twice the oscillator frequency are not in the settling pair, and its static error is not the transistor loop's.
     - minor
     - the frequency follows the varactors' node ``vvar`` behind its feed resistor; the ten cycles start at the settling twin's static error and their own twin must settle within 0.2 ps a cycle, or the bench fails
     - loop bench ``start_error_ps`` and ``locked_twin_drift_ps_per_cycle`` at ff; the gate-bias doublet is pending ``review_K4``
   * - K5
     - The plan keeps ``cal_fail`` after a reference loss but still says that a trip starts acquisition again and that the controller restarts by itself when edges return, and does not say whether the trip and the restart count are cleared in ``cal_fail`` and by ``recal``. A search that ends in ``cal_fail`` on drift, loses the reference for 100 ns and is then given ``recal`` would, with a latched trip or count, start with the pump gated and end in ``cal_fail`` again.
     - serious
     - none needed in the RTL: in ``cal_fail`` a trip is synchronised, sets ``ref_lost`` and is cleared as anywhere else, and the state is kept, while ``recal``, ``n32`` and ``enable`` clear the restart count. The plan now defines that branch, excludes ``cal_fail`` from the automatic restart wherever it is described, and says that a trip seen after ``recal`` counts as the new acquisition's first restart
     - controller case ``cal_fail_outage_then_recal``: one restart counted before a drift ``cal_fail``, a 100 ns outage that trips 109 ns into it, STATUS 11000 with the trip cleared and no search, then ``recal`` 1 us after the return clears the count and locks 4.93 us later; with ``recal`` at the return the trip is seen 30 ns after the write, costs one restart, and the loop still locks
   * - K6
     - After the 2 us lock timeout ``div_rst`` stays low with the pump off, the search watchdog is disarmed and the plan arms the feedback watchdog only while the loop is closed, so a later reference loss might raise nothing.
     - minor
     - none needed in the RTL: the feedback watchdog has no enable and counts whenever ``fb`` runs, which is whenever ``div_rst`` is low, whatever ``cp_en`` is. The plan now says so and names the watchdog armed in each kind of ``cal_fail``
     - controller case ``railed_fast_then_ref_lost`` (band table moved so that the loop rails at the top of vtune 10 MHz fast, as at a fast corner; ``cal_fail`` by the timeout, then a 400 ns outage raises the ``ref_lost`` pin 11.8 ns after the last reference edge, STATUS 11000, and ``recal`` locks), with ``ref_lost_after_cal_fail``
   * - K7
     - The missing-edge verdict gives no meaning to 20 to 24 counts, has no upper end, and has no watchdog to confirm it, so a count that misses one toggle in three restarts three times and ends with ``ref_lost`` on a clean reference.
     - minor
     - 20 to 24 counts fit no whole number of edges and are judged as drift. A gap that the search watchdog lets pass adds at most 149 counts, so a disagreement over 152 counts is a count fault, and drift and count faults end in ``cal_fail`` without ``ref_lost``. Those verdicts wait the same 160 ns as the close, so the late trip of a long gap at a window's end still restarts the search
     - controller cases ``search_verdict_between_edges`` (23 counts, ``cal_fail``), ``search_verdict_three_edges`` (49 counts, ``ref_lost`` and a new search), ``search_verdict_count_fault`` (334 counts, ``cal_fail`` in one search, no ``ref_lost``), ``search_verdict_late_trip`` (188 counts, trip 42 ns after the gate fell, new search and lock), with ``search_drift_ramp`` and ``search_retry_reports_ref_lost`` for drift and one edge
   * - K8
     - Four open runs, the settling pair and the ten cycles in a row can't fit 25 minutes a corner.
     - minor
     - the plan states the measured wall and CPU time of each corner, and the README the time of the last whole run
     - loop bench ``loop_wall_s``

Review of the stand-in at ss and the smaller dummy
--------------------------------------------------

The CI of a later landing again ran past its two hours, so the loop bench was changed: the stand-in pair runs at ss
as well as ff, the settling pair starts beside the whole loop's open runs, and the forty transistor cycles at ss and
ff run from a make target. A fresh review read only the specification, the changed plan and its difference, before
the answers below. The pump's dummy capacitor was cut afterwards (note on the pump's enable kick), which that review
did not see.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The reviewed change ran ten transistor cycles at tt too, so the first lock on transistors at typical, which the specification places over about forty cycles and judges in its own row, had no transistor run in CI. A linear estimate puts the error eight cycles after the step at 38% to 53% of it, before its first zero crossing.
     - serious
     - the forty transistor cycles stay at tt in CI and start as soon as the open runs have landed; the short pair runs at ss and ff alone
     - loop bench at tt, ``locked_cycles_after_step`` 40 and ``lock_typical``
   * - M2
     - The ten cycles at ss and ff did not start in lock. Their twin moved 0.43 ps a cycle at ss and 0.22 at ff, which a start 4 to 6 ps off lock explains, and the step came inside that move.
     - serious
     - the pump's own part of the enable kick was cut from 0.7 mV to about 0.1 mV at mid-supply (2 pF dummy), but most of the move was the start-up dip on vtune and the whole loop's own static error, a few ps from the settling twin's. The short pair now closes eight cycles before the step, so sixteen cycles run where the specification asks for ten
     - loop bench ``locked_twin_drift_ps_per_cycle`` at ss and ff; the twin's static error is given only below 0.2 ps a cycle
   * - M3
     - The settling pair's oscillator and the model share one gain, and eight transistor cycles end before the first zero crossing, so a loop whose margin or gain is off can stay inside the 20% agreement at ss and ff. With C1 cut from 60 to 20 pF the estimate moves the error at cycle 8 by 7% but the undershoot from 12% to 27%.
     - serious
     - not changed in CI: a pair of 25 cycles after the step at ss would add about 20 CPU-minutes to a CI run that ran out of time. The settling pair carries the transistor PFD, pump and filter, so a margin lost in them shows there, and the phase margin row holds every corner in the model. A gain error of the oscillator in closed loop is seen only by the eight transistor cycles
     - loop bench ``model_error_locked_pct`` and ``model_error_settling_pct``; the forty cycles at ss and ff are ``make loop-forty``; pending ``review_K1``
   * - M4
     - The plan's wall times were those of the old run plan, and the CI time of the new one was not shown.
     - minor
     - the plan and the README give the loop bench's wall time and the last whole run's time, each naming its run
     - loop bench ``loop_wall_s``; README
   * - M5
     - ``make loop-forty`` kept its figures in the build folder only, and its header lacked the kit's HV MOS, HBT, diode and bond-pad models that the sign-off's header loads.
     - minor
     - its header now loads the same model sections. The loop bench adds the vco, divider and pll levels itself, so the leaves suffice. Its results go into the README when it is run; the last forty transistor cycles at ss are those of the whole run of commit 227f833
     - README, closed-loop table
   * - M6
     - The changed plan dropped the pump's enable kick and the settling pair's missing gate-bias doublet.
     - minor
     - both are back in the plan's loop row
     - pending ``pump_enable_kick`` and ``review_K4``
   * - M7
     - The plan claimed a crossover of 4 to 5 MHz at 300 to 470 MHz/V, where 400 uA, 5.5 kohm and 300 MHz/V over 32 give about 3.3 MHz.
     - minor
     - the plan gives the model's crossover at ss, 3.2, 4.4 and 4.9 MHz at 300, 420 and 480 MHz/V, and says that the 4 MHz holds near 400 MHz/V
     - model bench ``crossover_mhz``

Review of the landed loop at every corner
-----------------------------------------

A review of the landed loop with its logic, model and corners found the faults below, before the bank is drawn. The
repairs changed the output buffer and the upper levels, and a 12 mA source was tried, so the changed plan had a fresh
review of its own (the next table). The IDs of this table are its own, apart from those of the stand-in's review.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The mismatch row is judged on the mean plus and minus three sigma, 8.5 + 3 x 18.6 = 64 ps against 20 ps at tt, with two of twenty samples dropped as unsettled. The OTA's 5.3 mV offset (its 1 um by 0.5 um NMOS output mirror) across the triode source's 2.3 mS at vdd - 0.25 V acts for the 0.49 ns overlap (0.8 ns at ss).
     - serious
     - none yet, after three recorded attempts; the README states the row as its 3-sigma figure, and the repair waits until the whole specification stands
     - pump bench, 20 mismatch samples at tt; pending ``static_phase_error_mismatch``
   * - M2
     - ``cal_count`` read 683 for 1024 at ss and ``wd`` ran at 96 cycles for 64, because its static first toggle missed one toggle in three at 3.2 GHz, so a band search on transistors at ss would read every band a third slow.
     - serious
     - TSPC first stages for the count and ``wd``, ``cnt0`` buffered outside the loop, a 2 um ``ckw`` gate in the counter and an inverter taper into the count. Alone it reads 1024 or 1025 for 6.4 GHz and 1120 or 1121 for 7.0 GHz with a 64-cycle ``wd`` at tt, ss, ff and ss at -40 C. It is placed in ``pll``, and the model bench gives the plant the share that its own run of the count reads. Fed from the counter's own ``ckw`` the count's gated clock is now a two-input NAND of ``phase`` and ``sync3``, and the whole chain, started by ``uic`` from the divider's own operating point with every latch cleared by ``div_rst``, reads 32, 33, 32 and 32 for 32.5 at tt, ss, ff and ss at -40 C. At ss ``wd`` does not rise within the chain's 28.5 ns run
     - divider bench ``cal_count_error``, ``wd_cycles_window_6g4`` and ``chain_count_error`` (row ``calibration_chain``) at every corner, model bench ``count_share`` (from the count alone); pending ``review_D4``
   * - M3
     - At ss and -40 C ``clk_out`` stopped, and at ss a 30 to 60 mV fast vdda step cost about five output edges, because the self-biased first inverter had almost no gain near its trip point and the output cross-coupled pair held the state.
     - serious
     - an AC-coupled CML pre-amplifier (NMOS pair, 1.2 kohm rppd loads, 1.5 mA tail) gives 0.6 to 0.7 V a side, the first inverter's NMOS and PMOS gates sit about 0.6 V apart about its output's mean (0.3 V missed 16 edges at ss with fast passives, note out_buffer-fast-passives), and the cross-coupled pair is removed. No edge is missed after 60 mV steps of 100 ps at tt, ss, ff and the four crossings
     - vco bench ``buffer_missed_edges`` (row ``buffer_supply_step``), loop bench ``out_duty_pct``; the buffer's pushing stays over its budget (``review_R7_budgets``)
   * - M4
     - The coil's 1.08 ohm had no temperature coefficient, so Q stayed 11 at 125 C. With the top metal's coefficient the start-up ratio of the 4 mA source fell to 1.32 in band 15 at ss, against 2.5, and the divider's small case started at 0.7 V peak differential, above the oscillator's least swing of 0.60 V.
     - serious
     - the coil now carries the top metal's 3800 ppm/K (the kit's process specification, section on resistances and temperature coefficients), and the vco bench measures the start-up ratio in every band and the least swing. Three attempts on the ratio failed and are recorded: a 12 mA source (2.73 least, but 3.14 ps of ripple at tt and 2.37 V of swing at ff, note vco-twelve-milliamp-source), a complementary pair (1.50 at ss, its source in triode at 1.14 V, note vco-complementary-pair) and a source current that follows the coil's metal (flat over the corners in operating points, note vco-temperature-source). With the 4 mA source the least ratio is 1.32 and the least swing 0.36 V at ss in band 15. The model bench's still-tank bias run now carries a 10 ohm bench resistor across the tank, so a core with more gain can no longer start it
     - vco bench ``startup_ratio_min`` and ``swing_min_v`` (rows ``vco_startup_ratio``, ``vco_swing``, pending with three attempts), divider bench ``count_errors`` (pending ``divider_half_swing``), model bench ``bias_tank_uv``
   * - M5
     - The source's enable was one NMOS passing vbp to the 5 pF source gate, and at ss and -40 C its gate drive neared threshold, so the fallback mode's source gate was still filtered through tens of kohm.
     - serious
     - the source's gate is vbp itself and the enable is a 16 um PMOS pull-up on vbp, so the bypass alone drives the gate in fallback mode: 663, 714 and 585 ohm at tt, ss and ff and 590 to 815 ohm at the four crossings
     - vco bench ``tail_gate_source_ohm`` (row ``tail_gate_source_fallback``)
   * - M6
     - At ss a second 40 ns window on one code read 385 for 129 ``ckw`` edges, because each toggle's clear fought its transmission gates.
     - serious
     - each master fed through a NOR with the clear
     - row ``calibration_repeat``

Review of the 12 mA oscillator, the CML buffer and the placed count
-------------------------------------------------------------------

The repairs above changed the plan, so a fresh review read only the specification, the changed plan and its
difference, and worked its cases by hand. It read the plan with the 12 mA source, which was taken out after the whole
run that N1 predicted. Its findings and our answers:

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The measured pushing (+49 to +120 MHz/V for the oscillator, 0.10 to 0.18 ps/mV for the buffer), scaled as the plan scales its budgets and added to the varactor gate's 0.5 to 0.7 ps, gives 4.0 to 7.9 ps peak to peak for 10 mV at 20 MHz against 3 ps. A tank fed at its centre tap is voltage-limited near twice the centre tap, so more source current buys little swing.
     - serious
     - shown by the whole sign-off run: the model gave 3.14 ps at tt (1.85 ps oscillator, 2.53 ps buffer), so the 12 mA source was taken out. The CML buffer's 0.10 to 0.18 ps/mV stays over its budget. A buffer with one inverter after its pre-amplifier moved 0.026 to 0.036 ps/mV at tt, ss and ff, but it moved the whole chain's count at ss and left the output short of the rails there, so it was taken out (note out_buffer-pushing-variants)
     - model bench ``dj_ripple_ps`` at every corner (row ``ripple_jitter``); pending ``review_R7_budgets``
   * - N2
     - With 3800 ppm/K the coil's Q runs from 14.8 at -40 C to 8.0 at 125 C, which pulls the frequency by about 0.55% (35 MHz at 6.4 GHz) over the range. The preset's replica does not follow it, and the temperature margin (a band searched at one extreme, locked at the other) was measured before the coefficient existed.
     - serious
     - run again with the coefficient in place. The preset now sits up to 66 mV (tt), 55 mV (ss) and 104 mV (ff, fallback) above the tuning curve at -40 C, against the 30 mV aim, but every lock of a band searched at the other extreme still lies inside the matched range, with 0.22 V of room at tt and 0.15 V at ss
     - ``make temperature-drift`` and ``make temperature-crossing`` (doc/temperature.md); pending ``preset_tracking_cold_coil``
   * - N3
     - Fed from the counter's own ``ckw`` at ss (133 ps low of 308 ps) the count misses edges, but the divider and model benches clock it from a 50% buffered clock, so the plant's share is about 1.0 and the search and lock rows at ss pass on a count that the chain does not give. One count is 6.25 MHz and a band step about 9.6 counts, so a 1% miss can pick the wrong band.
     - serious
     - the whole chain from the oscillator's source now counts within half a count at every corner and ss at -40 C, in the sign-off; the model's share still comes from the count alone
     - divider bench ``chain_count_error`` (row ``calibration_chain``); the band search on transistors at ss is not run
   * - N4
     - ``wd``'s first stage is a TSPC toggle on the same ``ckw``, so misses at ss stretch its period, and above a 16% miss rate at 5.75 GHz the latest search-watchdog trip passes the 160 ns hold before a ``cal_fail`` verdict.
     - minor
     - the chain shows ``wd``'s first half period on the real ``ckw`` (32.1 to 32.3 cycles at tt, ff and ss at -40 C); at ss ``wd`` does not rise within the chain's run
     - divider bench ``chain_wd_half_cycles``; pending ``review_D4``
   * - N5
     - The filter capacitor (40 pF in the plan with the 12 mA source) stays in circuit in fallback mode, so the fallback bias node has a corner of a few MHz rather than a plain mirror's, and a strike on the filtered node moves the source current alike in both modes, held about 1 us in hardened mode and 14 to 69 ns in fallback.
     - minor
     - the strike bench must strike the filtered node in both modes and print it as its own figure, and the mode table must say that the capacitor stays. With the 4 mA source the filter is 85 kohm and 5 pF, which with the source's 5 pF gate gives about 0.8 us in hardened mode, and the bypass's 663 ohm at vbp (vco bench at tt, schematic) puts the fallback corner near 24 MHz
     - pending ``review_F6`` and ``strike_bench``
   * - N6
     - The divider's small case at 0.25 V a side is not under half of a 1 V swing floor.
     - minor
     - the plan now names the unit: every swing figure is peak differential. The small cases run at 0.15 V a side (0.30 V peak differential), and the half-swing cases at 0.075 V a side, half the least settled swing of 0.312 V that the 4 mA source gives with the hot coil and the bank allowance at ss (vco bench, schematic)
     - divider bench ``count_errors`` and ``half_swing_errors`` (row ``divider_half_swing``) at every corner and crossing

Review of the oscillator side
-----------------------------

The repairs of the corners (the coil's temperature coefficient, the pull-up enable, the CML buffer with its duty loop
and the TSPC first stages of ``cal_count`` placed in ``pll``) were reviewed from their blocks, the vco bench, the
chain part of the divider bench, the controller's watchdogs, the pending list, the crossings and the notes, with
single-thread decks at ss: the vco bench's admittance deck in bands 0, 8 and 15 with and without an estimate of the
drawn bank's resistance, oscillator transients, runs with ``vco_en`` low, and the buffer alone from a 130 ohm
differential sine source at 5.55 and 6.4 GHz. The bank resistance was an estimate from the kit's RF MIM model
terms, not an extraction.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ss, band 15, vtune 0.89 V the start-up ratio is 1.32. With about 0.55 ohm of plate and feed a MIM and 1 ohm of switch wiring scaled by bit weight, the loss rises about 5%, the ratio falls to about 1.25 and the settled least swing from 0.346 to 0.306 V peak differential, which a capacitance-only extraction will not show. The bench read the swing 2 ns after its kick, about 3% above the settled value.
     - serious
     - the plan states an allowance (0.5 ohm of plate and feed on every MIM of ``vco_tune``, and 1 ohm of wiring at bit 0's area scaled with the capacitor's area), with its basis in the kit's RF MIM model and process specification, and the bank is to be drawn within it. The vco bench places it in the tank of the band sweep and the start-up ratio, and reads the least swing at the sweep's three least points again for 6 ns, settled after 4 ns. At ss in band 15 the loss rises 4.8%, the ratio is 1.26 and the settled least swing 0.312 V (the sweep's 2 ns read gave 0.328 V). The ratio's own repair waits with its three attempts
     - vco bench ``startup_ratio_min`` and ``swing_min_v`` at every corner and crossing (rows ``vco_startup_ratio`` and ``vco_swing``, pending with three attempts); divider bench ``half_swing_errors`` (row ``divider_half_swing``)
   * - P2
     - The buffer's first-stage bias was fed back from ``clk_out`` through three inversions, a ring oscillator: with ``vco_en`` low at ss it ran at 1.77 GHz rail to rail, and driven weakly it locked to a third of its input (clean only from 0.40 V peak differential at 6.4 GHz at ss, against bands that swing 0.47 to 0.54 V there). The same loop took away the divider bench's operating point at ff with slow passives.
     - blocking
     - every stage after the pre-amplifier is AC-coupled and biased from its own output (one inversion a loop), and an enable from ``vco_en`` cuts the reference and tail and pulls every stage's gates to a rail, so ``clk_out`` rests low and ``clk_out_b`` high (notes out_buffer-ring-lock, out_buffer-chain-gain, out_buffer-output-duty). Driven alone the buffer gives one edge a cycle from the lowest amplitude run, 0.06 V peak differential, at tt, ss, ff and the four crossings
     - vco bench ``buffer_least_amplitude_5g5_v``, ``buffer_least_amplitude_6g4_v`` and ``buffer_drive_margin`` (row ``buffer_drive_margin``), ``buffer_rest_edges`` (row ``buffer_rest``) at every corner and crossing; divider bench operating point at ``fast_slow_passives`` (doc/crossings)
   * - P3
     - ``ckw``'s duty follows the corner (high 61% at ss, 68% at ss with fast passives, where the whole chain read 0), ``wd`` never rises at ss on the chain's own ``ckw``, and the chain's 10 ns gate resolves one count in 32.5 against a band step of about 0.94%.
     - blocking
     - not repaired yet; the repair follows the drawn bank and the flow
     - pending ``review_D4`` and ``calibration_chain_ss_margin``
   * - P4
     - The mismatch static error leaves out two unsettled samples, so 64 ps at 3 sigma understates it, and at ss no sample has run.
     - serious
     - unchanged from M1: the repair waits until the whole specification stands, and unsettled samples will count as failures then
     - pump bench, 20 samples at tt; pending ``static_phase_error_mismatch``
   * - P5
     - Stale figures: ``review_F6`` and N5 still gave the 12 mA design's 40 pF, N6 the least swing as 0.60 V, a note said the buffer's outputs rest at the trip point, and the README gave ``wd``'s period at ss from a clean clock without saying so, and the swing unsettled.
     - minor
     - corrected: ``review_F6`` and N5 give 85 kohm and 5 pF with the fallback corner near 24 MHz, N6 the half-swing cases against 0.312 V, the note out_buffer-first-stage-bias the buffer's rest with ``en`` high and low, and the README labels the clean-clock ``wd`` period and gives the settled swing
     - reading the documents

Review of the buffer's enable and the bank allowance
----------------------------------------------------

The repairs of P1 and P2 changed the plan: ``out_buffer`` gained the port ``en``, its stages are biased from their own
outputs, and the plan gained the bank's resistance allowance and the benches' new cases. A fresh review read only the
specification and the changed plan, and worked its cases by hand (about 35 calculations, no simulation). Its
findings and our answers:

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The oscillator's budget (1 V of swing, a start-up ratio of 2.5 in every band) can't be met by a 4 mA source: at ss in band 15 the current limit over the 7.58 mS loss with the allowance is 0.336 V, and a ratio of 2.5 needs a gm over current of 19 per volt at 2 mA a side.
     - serious
     - the plan's budget row now says so and gives the loss margin left (about 2 mS before the oscillator fails to start at ss). Both rows stand pending with three recorded attempts
     - vco bench ``startup_ratio_min``, ``swing_min_v``; pending ``vco_startup_ratio`` and ``vco_swing``
   * - Q2
     - The allowance's basis said "a few" Metal5 to Metal4 vias for bit 0's 1 ohm, where one is 9 ohm. A route of one Via4 and one TopVia1 on bit 3 (11.2 ohm against its 0.625 ohm) makes the ratio 1.10 and the swing 0.27 V at ss, and nothing checks the drawn paths.
     - serious
     - the plan gives the via counts (nine Via4 for bit 0, 72 for bit 3, five TopVia1 for each plate's feed) and asks for each drawn path to be summed against its terms when the bank is drawn
     - pending ``review_Q2``, with ``bank_layout``
   * - Q3
     - At the plan's worst figures the ripple terms (oscillator 1.58 ps, buffer 1.80 ps, gate divider 0.69 ps) add to 4.07 ps in phase against 3 ps.
     - serious
     - the ripple row adds the oscillator's and the buffer's terms with their phases in the model at every corner; the buffer's own figure is now 0.090, 0.035 and 0.074 ps/mV in the vco bench at tt, ss and ff (schematic), against 0.107, 0.112 and 0.082 before
     - model bench ``dj_ripple_ps`` (row ``ripple_jitter``) at every corner; pending ``review_R7_budgets``
   * - Q4
     - The plan's buffer pushing came from a 0.6 V drive that the oscillator can't give at ss, and is read from vdda steps, while the output inverter's bias loop (about 6 ns) tracks part of a 20 MHz ripple.
     - serious
     - the sign-off's figures come from the oscillator's own swing (vco bench pushing run and the model's sensitivity run), and the plan says which. A 20 MHz ripple run of the oscillator and buffer together misses the row at ss and -40 C at both targets. A 12 ns output bias was tried and raised the step pushing to 0.065 ps/mV at ss and 0.114 ps/mV at ss and -40 C (buffer alone, schematic), so the 6 ns bias was kept
     - pending ``review_Q4``
   * - Q5
     - The half-swing cases run at 6.2 to 6.6 GHz, but the least swing lies near 5.55 GHz and the search's first window near 6.07 GHz at ss, through ``cal_count`` in divide by two.
     - serious
     - none yet; it is listed
     - pending ``review_Q5``
   * - Q6
     - The added runs (28 buffer amplitudes, 6 settled swings, a rest run and 6 divider cases a corner) push CI further over its 30-minute aim.
     - serious
     - the buffer's amplitudes were cut to eight a frequency over 30 ns at 25 steps a cycle, one deck a frequency; the README states the measured time and CPU time of the whole run
     - README, the last whole run
   * - Q7
     - With ``vco_en`` high and the tank not yet running, every buffer stage rests at its trip point, so ``clk_out`` sits near mid-supply for about 0.1 us on every start, and for good if the oscillator fails.
     - minor
     - none; ``clk_out`` is not to be used before ``locked``
     - pending ``review_Q7``
   * - Q8
     - The amplitude sweep names no limit, and the duty is not judged at the real swing.
     - minor
     - the sweep feeds the row ``buffer_drive_margin`` (at least two), now named in the plan; the output duty is judged at the lock point of every corner by the loop bench
     - vco bench ``buffer_drive_margin``; loop bench ``out_duty_pct``
   * - Q9
     - The tank's wire and the varactors' feeds carry no resistance in the schematic or the allowance, and each ohm a side of tank wire costs about 0.35 mS at band 15.
     - minor
     - the plan says that they are outside the allowance; their resistance comes with the drawn bank
     - pending ``review_Q9``

The review found sound the allowance's arithmetic (0.5 + 0.055 ohm, 11.4 squares of Metal5 for 1 ohm, the loss ratio
of 1.047), that 0.312 V is 93% of the current limit, that every bias loop of the buffer holds one inversion and one
RC with no loop between stages or outputs, the rest polarities, that the enable touches neither the search nor
the lock, and the search time and power budgets.
