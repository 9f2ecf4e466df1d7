Architecture
============

The PLL is an integer-N charge-pump loop on IHP SG13G2 with a 200 MHz reference. An NMOS cross-coupled LC
oscillator runs at 6.2 GHz (N = 31) or 6.4 GHz (N = 32). A CML 2/3 prescaler and a TSPC pulse-swallow counter
(P = 15, S = 1 or 2, N = 2P + S) close the loop through a tri-state PFD, an OTA-matched charge pump and a series-RC
filter with a ripple capacitor. The loop bandwidth is 4 MHz. A CML-to-CMOS buffer delivers the serializer clock. A
SystemVerilog controller at 100 MHz (the reference divided by two) runs start-up, band search, lock detection and the
mode bit.

::

    ref_in --> PFD --up/dn--> CP+OTA --> vtune --+--> vco_tune (bank, varactor, well network)
     200 MHz   ^                ^        |       |         |
               | fb             |        +-- loop_filter   coil --- vco_core <--- vco_bias (filtered mirror)
               |                |                          | outp/outn
            counter <--- prescaler <-----------------------+
            (P, S)        (/2, /3)                         +---> out_buffer ---> clk_out, clk_out_b
               ^  band[3:0] hard filt s_sel cp_en preset cal_gate div_rst       v cnt[10:0] late
            pll_ctrl (100 MHz) <--- register bus;  locked, ref_lost pins --->

Hardening and the fallback mode
-------------------------------

The supply is shared with digital lanes, so the oscillator bias is filtered. A PMOS mirror copies a 0.5 mA reference
eight times into the oscillator's centre tap. Its reference node feeds the mirror gates through an rhigh resistor, and
a cap_cmim holds the filtered gate node to vdda. The gate then follows the supply, and the filter removes strikes and
reference noise above its corner of about 0.2 MHz.

The varactors are sg13_lv_pmos devices in their own n-well. Their gates are AC-coupled to the tank by cap_cmim and
biased through rhigh to a quiet 0.3 V node, an rhigh divider of vdda held to vss by a 10 pF cap_cmim. Their sources
and drains sit on vtune. With the gates on vss the varactor inverted near vtune = 0.4 V, and K_vco fell from
-600 MHz/V at 0.3 V to -25 MHz/V at 0.9 V. The 0.3 V gate bias puts the steep part of the curve in the middle of the
tuning range. The gate's own bias RC must settle within 4 ns, because a slower gate follows a fast vtune step and puts
a pole-zero doublet into the loop gain. The shared 0.3 V node is slow (75 ns), but a vtune step moves it very little
behind its 10 pF. The gate resistors are never switched. The node is a sensitive node in both modes, because ``hard``
does not touch it, so it is struck as a fifth node and its supply path enters the pushing budget. Both would shrink
with a larger capacitor on the node. In hardened mode the n-well is
returned to a quiet bias near the middle of the tuning range through its own rhigh and cap_cmim network, so charge
collected by the well junction comes from that network and never from the loop filter. In fallback mode sg13_lv
switches short the bias mirror's filter resistor and tie the n-well to vtune. A series switch on the well side of the network opens
before the vtune switch closes, so the well never sees both at once. The network's resistor would otherwise load vtune,
and each microampere on vtune costs 12.5 ps of static phase error.

Both modes tune with the same sign. More vtune gives more capacitance and a lower frequency, so K_vco is negative and
the pump sinks current from vtune while ``up`` (reference leading) is high. The well bias shifts the varactor threshold
by body effect, so a mode change moves the tuning curve by up to about 0.05 V, which the loop absorbs.

The bias filter's time constant is about a microsecond. Every acquisition therefore starts with the filter bypassed
(``filt`` low), and ``filt`` rises in hardened mode once the bias has settled. In hardened mode the well network's
resistor is bypassed while ``filt`` is low too, so the well has settled before the band search starts. The bypass sits
on the network's side of the series switch, so in fallback mode it touches nothing that vtune sees. ``filt`` is therefore a port of
``vco_tune`` as well as of ``vco_bias``.

Blocks and ports
----------------

Each leaf block is one SPICE subcircuit in its own file under ``blocks/``. The upper levels (``vco``, ``divider``,
``pll``) are include files that only wire leaf blocks and add estimated wire loads. Logic levels are 0 and vdd.
``vdda`` feeds the oscillator, bias, pump, prescaler and output buffer, and ``vddd`` the PFD, counter and controller.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - vco_bias
     - vdda vss iref filt vbp
     - 0.5 mA reference from 50 uA into ``iref``, RC filter bypassed while ``filt`` is low
   * - vco_core
     - vdda vss vbp ct outp outn en
     - PMOS source (x8) into the centre tap, NMOS pair
   * - vco_tune
     - vdda vss outp outn vtune band0..band3 hard filt
     - 4-bit cap_cmim bank (a set bit adds capacitance), PMOS varactors, well network and mode switches
   * - coil
     - outp outn ct
     - pi model, 0.6 nH differential, Q = 11 at 6.3 GHz
   * - prescaler
     - vdda vss inp inn mc outp outn
     - CML 2/3, divides by 3 while ``mc`` is high
   * - counter
     - vddd vss inp inn s_sel rst mc fb
     - CML-to-CMOS, 4-bit program and 2-bit swallow TSPC counters; later also cal_gate, cnt[10:0] and the watchdog's free-running bit
   * - pfd
     - vddd vss ref fb up upb dn dnb
     - kit flip-flops with a 150 ps reset delay; later also ``late``
   * - cp
     - vdda vss iref up upb dn dnb en preset vtune
     - 400 uA pump sinking on ``up``, OTA-driven dummy branch, preset of vtune while ``preset`` is high
   * - loop_filter
     - vtune vss
     - series R with C1, ripple C2, kit passives
   * - out_buffer
     - vdda vss inp inn clk_out clk_out_b
     - CML-to-CMOS into 50 fF on each output
   * - pll_ctrl
     - clk_ref rst_n fb late cnt[10:0] wd vtune_low vtune_high reg_addr[1:0] reg_wdata[7:0] reg_we reg_rdata[7:0] band[3:0] hard filt s_sel cp_en preset cal_gate div_rst vco_en locked ref_lost
     - controller and registers, on the reference divided by two

The first loop is built without the counter's calibration count and the PFD's ``late`` output. Both come with the
band search, together with ``pll_ctrl`` and the two vtune comparators.

Loop
----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Basis
   * - K_vco
     - 250 to 350 MHz/V at the two targets, 200 MHz/V at band ends
     - band span of at least 2.2 band steps, and the temperature margin below. The first-cut oscillator gives 260 to 410 MHz/V where the targets lock and up to 480 MHz/V in the range. The model holds phase margin over the measured gains, and a varactor split into two halves with gate biases 0.15 V apart flattens the curve if it must
   * - I_cp
     - 400 uA
     - 
   * - R, C1, C2
     - 7.1 kohm (rppd), 40 pF, 1.4 pF
     - crossover 4 MHz at 300 MHz/V, 59 degrees or more with the sampling delay over 200 to 350 MHz/V
   * - C2
     - 1.4 pF in total
     - the filter's own capacitor plus the varactor and, in fallback, the well
   * - Step response
     - 15% of a phase step or less left
     - after 40 reference cycles

The model works in the z-domain. The pump and filter are sampled with a zero-order hold at 200 MHz, and the loop gain
is taken with ``control``. K_vco, pump current and pushing come from block benches at the same corner in both modes.
The same model runs the acquisition event by event (PFD states, pump saturation, cycle slips, band search) for lock
time and relock, and shapes each device noise source from ``.noise`` and the impulse sensitivity function into
integrated jitter.

Band search and lock
--------------------

The bank has 16 bands about 60 MHz apart, covering about 5.75 to 6.85 GHz at typical. The search is a successive
approximation over the band code with the pump off and vtune held at the preset voltage. ``div_rst`` holds the program
and swallow counters in reset, which keeps ``mc`` low and the prescaler at /2. For each decision the controller opens
``cal_gate`` for 64 reference cycles while the counter block's 11-bit ripple counter counts prescaler cycles (1024 at
6.4 GHz). Four decisions and a final choice between the last two codes leave the target within half a band step plus
6 MHz of the chosen band's mid-point.

Temperature margin. A band chosen at one end of the temperature range must still hold lock at the other. The PMOS
varactor's threshold alone moves by about 1 mV/K, which over 165 K is 0.165 V of vtune, or about 45 MHz. The preset
voltage is therefore not vdda/2 but a voltage that follows the drift of the tuning curve with temperature, generated
inside ``cp`` from a replica of the varactor biased like the real one (its own 0.25 vdda gate divider, matched in
ratio), with its slope selected by ``hard`` because the fixed well bias of hardened mode drifts about 0.03 V
differently from fallback. ``cp`` gains a ``hard`` input with it. The band search then picks the band in which the
target lies at the preset voltage of the present temperature, and the locked vtune later moves along the same line.

The preset still travels 0.165 V, or plus and minus 0.083 V about its centre. A code found at one end locks at the
preset plus an error of (half a step + 6 MHz)/K_vco plus the 0.05 V mode shift, and that must stay inside the pump's
matched range. We therefore widen the pump's matched range to 0.25 V to vdd - 0.25 V (0.64 V wide at 1.14 V) and hold
K_vco at 250 MHz/V or more at the two targets. At 250 MHz/V the error is 0.195 V against 0.237 V available. The slopes
are set from the VCO bench's measured shift of vtune at constant frequency between -40 and 125 C in each mode. A row
keeps the code found at one temperature extreme and checks vtune at the other, in both modes.

Lock detector. ``locked`` rises after 64 consecutive reference cycles without ``late`` and with equal feedback and
reference counts, and only while vtune lies inside its tuning range, as sensed by two comparators (``vtune_low`` below
0.2 V, ``vtune_high`` above vdd - 0.2 V, each with 20 mV of hysteresis and a 15 mV offset budget). The thresholds
lie between the pump's matched range and its rails, so a loop that locks anywhere in the matched range is never
refused, and supply ripple on the thresholds does not toggle them. A loop railed at the top of its reach sees equal counts between PFD wraps
for many cycles, and the comparators keep ``locked`` low there, so the search sets ``cal_fail`` instead. One ``late``
event or unequal window clears ``locked`` and sets the sticky ``lost`` bit.

``late`` events. The PFD sets ``late`` in a reference cycle in which ``up`` or ``dn`` stays high for more than 1 ns,
and stretches every such event to three reference cycles (15 ns), so that the 100 MHz controller samples it at least
once whatever its phase.

Reference watchdog. The controller's clock is derived from the reference, so the watchdog runs in the ``fb`` domain.
A two-bit counter counts ``fb`` edges and is cleared asynchronously by every reference edge. The second ``fb`` edge with
no reference edge between gates the pump off until the next reference edge. This bounds the drift of vtune after a
lost reference to one period of pump current (48 mV on 41.4 pF). The third such edge trips the watchdog, because the
feedback can never run at twice the reference while the reference is present. A trip keeps the pump off, clears
``locked`` asynchronously and sets ``ref_lost``. During acquisition ``fb`` may run 10% fast, so two ``fb`` edges
between reference edges happen about once in ten cycles. They gate the pump for less than a cycle and never trip.
During start-up and the band search ``fb`` is stopped, and the counter counts edges of bit 5 of a free-running divider
of the prescaler output instead (a period of about 20 ns at 6.4 GHz). That divider is not gated by ``cal_gate``, so an
outage in the settle gap between windows is seen too. A trip there discards the window and restarts the search once
reference edges return.

``locked`` and ``ref_lost`` are pins of ``pll_ctrl`` as well as register bits, because the register bus is clocked
from the lost reference. When reference edges return, the controller restarts acquisition by itself (bias kept, band
search and lock again), and ``ref_lost`` stays set until it is written with 1.

A search whose closed loop does not lock within 2 us sets ``cal_fail`` and stops with the pump off.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
   * - 0 CTRL
     - 0 enable (reset 1), 1 hard (reset 1), 2 n32 (reset 1), 3 recal, 4 band_manual
   * - 1 BAND
     - 3:0 manual code on write, current code on read
   * - 2 STATUS
     - 0 locked, 1 lost, 2 cal_done, 3 cal_fail, 4 ref_lost (1 and 4 clear on a write of 1)

The register bus is synchronous to the controller's 100 MHz clock. A master in the reference domain holds
``reg_we``, ``reg_addr`` and ``reg_wdata`` for two reference cycles, and reads are combinational. A change of
``hard`` while the loop is closed keeps the band and qualifies lock again over a fresh 64-cycle window.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget
   * - Bias and oscillator start, filter bypassed
     - 0.3 us
   * - Band search, 5 x (64 ns settle + 0.32 us window)
     - 2.2 us
   * - Loop closes from the preset and settles
     - 1.3 us
   * - Lock detector, 64 clean reference cycles
     - 0.32 us
   * - Total from reset (limit 8 us)
     - 4.1 us
   * - Relock after a mode change (limit 2 us)
     - 0.5 us

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Typical power
     - Budget at every corner
   * - vco_core and vco_bias
     - 6 mW
     - tail 4 mA, differential swing 1 V or more, start-up gm 2.5 x loss
   * - prescaler
     - 8 mW
     - divides correctly up to 7.2 GHz
   * - counter
     - 2.5 mW
     - modulus control settles within one /2 cycle at 3.6 GHz
   * - out_buffer
     - 5 mW
     - duty cycle 45 to 55% at 6.4 GHz
   * - cp and pfd
     - 1.5 mW
     - up/down mismatch under 2% over 0.3 V to vdd - 0.3 V
   * - Total (limit 36 mW)
     - 23 mW
     - 

Random jitter is budgeted at 0.8 ps (pump and PFD 0.6 ps, oscillator 0.3 ps, filter and bias 0.4 ps). Supply pushing
in hardened mode is budgeted at 40 MHz/V for the oscillator and 0.05 ps/mV for the output buffer, which with the
loop's peaking of about 1.2 at 20 MHz gives 2 ps peak to peak for 10 mV. The varactor gate divider passes 2.6% of a
20 MHz ripple behind its 10 pF, which adds 0.5 to 0.7 ps at 600 to 750 MHz/V. The first-cut blocks measure 27 to
53 MHz/V for the oscillator and 0.085 ps/mV for the buffer, so this budget is not yet met. The static phase error is budgeted at 10 ps
and the reference spur at slow at -55 dBc.

The strike is a double-exponential current of 0.5 pC with 20 ps rise and 200 ps fall time constants, on the bias
reference node, the filtered bias node, the tail node, the varactor well and the varactor gate-bias node in each mode. The strike bench strikes the
bias and well networks on transistors, takes the oscillator's sensitivity to tail current and well voltage from short
runs, and lets the closed-loop model give the output phase error.

Simulation plan
---------------

Benches are plain ngspice decks driven by Python command benches that read ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. Every run uses trap, one thread, fixed seeds and one run folder a worker.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time
   * - loop
     - open-loop preset within 1 MHz on the whole transistor deck, 4 cycles to settle, 8 in lock for the static error, a 250 ps reference step and 40 cycles in hardened mode; 10 cycles in fallback mode for its power. The step has not settled after 40 cycles (about 120 cycles to 2%), so settling itself is shown by a behavioural run fitted to the block benches at each corner, with the model
     - 25 min a corner
   * - vco
     - 16 bands x 5 vtune points x 2 modes, a 10 mV vtune step, one band at 50 and 200 steps
     - 6 min
   * - pump
     - PFD, pump and filter near lock, 20 mismatch samples at typical
     - 2 min
   * - model
     - block measurements, ``.noise``, impulse sensitivity, then the model
     - 8 min
   * - strike
     - 5 nodes x 2 modes on the bias, well and gate networks, oscillator sensitivities, model
     - 6 min
   * - logic
     - cocotb on Icarus, and the stock OpenROAD flow for ihp-sg13g2
     - 10 min
