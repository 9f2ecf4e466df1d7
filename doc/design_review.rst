Design review
=============

The plan was reviewed before any design work, and again after every change to the architecture. Reviewers got only
the specification and the plan, worked concrete cases through it, and reported only faults that they could show with
a failing case. The plan was then fixed. The tables below keep each finding with its severity, the fix or the reason
for none, and the test or run that covers it. A finding whose test belongs to a part that is not built yet names that
part, and its key stands in ``signoff/pending``.

First review
------------

===== ========================================================= ======== ======================================== ==================================================
ID    Failing case                                              Severity Fix                                      Covered by
===== ========================================================= ======== ======================================== ==================================================
R1    The search count over 64 reference cycles is exactly      serious  11-bit ripple count ``cnt[10:0]``,       pending ``review_R1`` (counter calibration count
      1024 at 6.4 GHz, so a 10-bit count wraps to 0 and the              cleared as ``cal_gate`` rises            and ``pll_ctrl``)
      search walks to the wrong end at N = 32.
R2    With C1 = 23 pF, a 250 ps step leaves 20 to 24% after 40   serious  C1 = 40 pF with R and C2 kept            loop bench ``residual_pct`` at every corner, in
      cycles at 200 MHz/V, and phase margin falls to 54.4                                                          the band the search picks; model case pending
      degrees at ff with the pump 10% low.                                                                          (``review_R2_model``)
R3    The residual grows by 1 to 1.8% of the step for each MHz   serious  preset within 1 MHz from an open-loop    loop bench prints ``preset_offset_mhz`` and
      of start-up offset, and by the static error if that is             search, residual taken from the static   ``static_error_ps`` beside ``residual_pct``
      not taken out.                                                     error of 8 cycles before the step
R4    K_vco is negative. A pump that sources on ``up`` grows a   serious  pump sinks on ``up``                     vco bench ``kvco_sign``; loop bench
      250 ps step to 2.1 ns by cycle 20.                                                                            ``kvco_mhz_per_v`` and ``residual_signed_pct``
R5    A varactor gate RC of 200 ns follows a fast vtune step     serious  R_b(C_c + C_var) at most 4 ns            vco bench ``step_gain_pct`` (10 mV step, 20 ns
      and drops phase margin to 51.5 degrees at ff.                                                                 later, at least 95%)
R6    Four equal 32-cycle counts pass an oscillator up to       serious  lock qualified on phase (64 cycles       pending ``review_R6`` (``pll_ctrl``)
      50 MHz off, so a search that can't succeed reports                 without ``late``) and equal counts
      ``cal_done``.
R7    Pushing, loop peaking and the output buffer's supply       serious  40 MHz/V and 0.05 ps/mV budgets          pending ``review_R7`` (pushing bench, model)
      sensitivity give 3.2 ps of ripple jitter at ss.
R8    A whole-oscillator strike run in hardened mode needs       serious  strikes on the bias and well networks    pending ``review_R8`` (strike bench)
      about 1 M time steps and exceeds the run time.                     alone, sensitivities into the model
R9    With the reference lost while locked, the pump runs for    minor    pump gated at the second ``fb`` edge     pending ``review_R9`` (``pll_ctrl``, model)
      eight ``fb`` cycles and vtune drifts 90 to 145 mV.                 without a reference edge
R10   During the search ``fb`` is stopped and the watchdog is    minor    watchdog on a ripple-count bit during    pending ``review_R10`` (``pll_ctrl``)
      blind to a lost reference.                                         the search, window discarded
R11   Trap at 50 steps a cycle reads an LC oscillator 0.13%      minor    band edges at 200 steps a cycle; the     vco bench ``trap_error_mhz``; the loop bench's
      (8 MHz) low.                                                       loop bench presets and closes the loop   search and closed loop share one time step
                                                                         at one and the same time step
R12   A well network still charging during the search moves    minor    well network's resistor bypassed while   vco bench ``startup_drift_mhz`` (discharged well,
      the tuning curve by about 28 MHz between decisions.                ``filt`` is low                          ``filt`` rising at 0.3 us)
R13   A band at 200 MHz/V spans only 1.6 steps at ss.           minor    average K_vco near 270 MHz/V at ss       pending ``review_R13`` (band sweep)
===== ========================================================= ======== ======================================== ==================================================

Second review
-------------

These cases were found by reading the plan and the specification. The fixes are in the plan, and each case stays on
the pending list until the part that carries it is built.

====== ========================================================== ======== ===================================== ===========================================
Case   Failing case                                               Severity Fix in the plan                       Covered by
====== ========================================================== ======== ===================================== ===========================================
C1     The watchdog sampled the 100 MHz clock on ``fb`` edges.    serious  a counter of ``fb`` edges cleared by  pending ``case_1_watchdog`` (``pll_ctrl``)
       Near 6.3 GHz two reference edges fall between samples              every reference edge; pump gated at
       once per window, and in acquisition two ``fb`` edges in            the second edge, trip at the third
       one reference period turn the pump off.
C2     A loop railed 10 MHz short of 6.4 GHz sees equal counts    serious  vtune window comparators qualify      pending ``case_2_railed_lock``
       for about 109 cycles between PFD wraps, so ``locked``              ``locked``; logic case 10 MHz beyond
       rises and the search is accepted.                                  the last band edge
C3     After a lost reference ``locked`` stays set, no pin       serious  watchdog clears ``locked``            pending ``case_3_ref_lost``
       leaves ``pll_ctrl``, and the restart is undefined.                 asynchronously, ``locked`` and
                                                                          ``ref_lost`` are pins, acquisition
                                                                          restarts by itself
C4     A band chosen at -40 C leaves vtune near 0.26 V at         serious  preset voltage follows the tuning     pending ``case_4_temperature``
       125 C, below the pump's 0.3 V.                                     curve's temperature drift; a row keeps
                                                                          the code from one extreme and checks
                                                                          vtune at the other
C5     A single-cycle ``late`` (5 ns) falls between two edges     serious  ``late`` stretched to three reference pending ``case_5_late``
       of the 100 MHz clock half the time.                                cycles inside ``pfd``
====== ========================================================== ======== ===================================== ===========================================

Review of the changed plan
--------------------------

The plan changed with the fixes above and with ``filt`` becoming a port of ``vco_tune``. It was reviewed again with
only the specification and the changed plan, by hand calculation and small numerical models of the sampled loop and
of the PFD's events. No circuit was simulated for this review.

===== ========================================================= ======== ======================================== ==================================================
ID    Failing case                                              Severity Fix                                      Covered by
===== ========================================================= ======== ======================================== ==================================================
D1    A tracking preset still travels 0.165 V. At 200 MHz/V a   serious  pump matched over 0.25 V to vdd - 0.25  pending ``case_4_temperature`` (both modes) and
      code found at -40 C locks at 0.884 V at 1.14 V, 44 mV              V, K_vco at least 250 MHz/V at the       ``review_D1`` (K_vco at the targets, from the
      outside the 0.3 to 0.84 V window. One slope does not fit           targets, preset slope selected by        band sweep)
      both modes.                                                        ``hard``. A 5-bit bank would also fit
                                                                         but the specification fixes four bits
D2    Comparators at 0.3 V and vdd - 0.3 V refuse a loop        serious  thresholds at 0.2 V and vdd - 0.2 V     pending ``review_D2`` (``vtune_comparators``)
      locked 5 mV inside the window once offset or ripple                with hysteresis and an offset budget
      moves them, and ``cal_fail`` stops the pump.
D3    The 250 ps step has not settled after 40 cycles (12.6%   serious  the locked rows judge 40 cycles as      loop bench prints the residual and the static
      at 200 MHz/V, about 120 cycles to 2%), and a settled run           written; a settling run with the         error; pending ``settling_run`` (behavioural
      would take about 57 min a corner.                                  behavioural oscillator and divider       run fitted at each corner) and the static error
                                                                         fitted at each corner comes with the     from the pump bench
                                                                         model; the static error row is the
                                                                         pump bench's
D4    During the settle gap between search windows neither     minor    watchdog counts a free-running divider   pending ``review_D4`` (``pll_ctrl`` and the
      ``fb`` nor the gated ripple bit moves, so an outage             bit that ``cal_gate`` does not gate      counter's free-running bit)
      there is never seen.
D5    Bypassing the well resistor on ``filt`` alone could tie  minor    bypass on the network's side of a series pending ``review_D5`` (fallback static error from
      vtune to the quiet bias in fallback, 12.5 ps a uA.                switch that opens first in fallback      the pump bench); loop bench fallback run
===== ========================================================= ======== ======================================== ==================================================

The review also recomputed, and found sound, the three-cycle ``late`` stretch against the 10 ns controller clock,
the 48 mV drift bound of the gated pump, acquisition from every start phase within the lock budget, the phase margin
(59 degrees or more with R +15%, C -10% and I_cp +10%), the power and random jitter budgets, and the 11-bit count.
