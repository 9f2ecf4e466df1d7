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
               |  ckw
               +--> cal_count --> cnt[10:0], wd
               ^  band[3:0] hard filt s_sel cp_en preset cal_gate div_rst       v cnt[10:0] wd late
            pll_ctrl (100 MHz) <--- register bus;  locked, ref_lost pins --->

Hardening and the fallback mode
-------------------------------

The supply is shared with digital lanes, so the oscillator bias is filtered. A PMOS mirror copies a 0.5 mA reference
eight times into the oscillator's centre tap. Its reference node feeds the mirror gates through an 85 kohm rhigh
resistor, and a 5 pF cap_cmim holds the filtered gate node to vdda. With the 5 pF tail gate beside it the corner lies
near 0.2 MHz (about 0.8 us). The gate then follows the supply, and the filter removes strikes and reference noise above
that corner. In fallback mode a transmission gate shorts the filter resistor, so the mirror gate sees well under
1 kohm, as a plain mirror would. The filter capacitor stays in circuit, where it only holds the gate to vdda.

The varactors are sg13_lv_pmos devices in their own n-well, AC-coupled to the tank by cap_cmim. Each side holds two
halves. One half's gates are biased through rhigh to a quiet 0.35 V node (an rhigh divider of vdda held to vss by a
10 pF cap_cmim), and the other half's gates are returned to vss. Their C-V steps lie about 0.35 V apart, so together
they spread the gain over the whole tuning range (260 to 420 MHz/V in the bands that hold the targets, against 80 to
460 MHz/V with one gate bias). The gate's own bias RC must settle within 4 ns, because a slower gate follows a fast
vtune step and puts a pole-zero doublet into the loop gain. The shared 0.35 V node is slow (75 ns), but a vtune step
moves it very little behind its 10 pF. The gate resistors are never switched. The node is a sensitive node in both
modes, because ``hard`` does not touch it, so it is struck as a fifth node and its supply path enters the pushing
budget.

The varactors' sources and drains sit on their own node ``vvar``, fed from vtune through 0.82 kohm and held by a local
0.2 pF cap_cmim. The varactors pump charge at twice the oscillator frequency, and without this node vtune carried
39 mV peak to peak at 12.7 GHz, which the pump rectified into 25 to 45 ps of static error. The added pole lies near
200 MHz and costs about 1.3 degrees at 4 MHz.

In hardened mode the n-well is returned to six sevenths of vdda through its own rhigh and cap_cmim network (200 kohm
and 2 pF, 0.4 us, so supply ripple at 20 MHz reaches the well attenuated about fifty times). That lies
above the pump's matched range at every corner, so the varactors' junctions stay reverse-biased and charge collected
by the well junction comes from that network and never from the loop filter. In fallback mode sg13_lv switches short
the bias mirror's filter resistor and tie the n-well to ``vvar``. The two well paths switch break before make: each
turns on only after the other's NMOS gate has fallen, sensed through a slow inverter, so the well network and the
varactor node are never joined. The network's resistor would otherwise load vtune, and each microampere on vtune costs
12.5 ps of static phase error. The kit has no plain n-well to substrate junction model and its extraction carries none,
so the well's junction (about 49 fF at zero bias for the drawn well, from its area and edge at the kit's deep n-well
figures) is in no netlist yet; it is listed as ``well_junction`` for the strike bench.

Both modes tune with the same sign. More vtune gives more capacitance and a lower frequency, so K_vco is negative and
the pump sinks current from vtune while ``up`` (reference leading) is high. The well bias shifts the varactor threshold
by body effect, so a mode change moves the tuning curve, which the loop absorbs.

Every acquisition starts with the bias filter bypassed (``filt`` low), and ``filt`` rises in hardened mode once the
bias has settled. In hardened mode the well network's resistor is bypassed while ``filt`` is low too, so the well has
settled before the band search starts. The bypass sits on the network's side of the well switch, so in fallback mode
it touches nothing that vtune sees. ``filt`` is therefore a port of ``vco_tune`` as well as of ``vco_bias``.

Resistance of the drawn bank
----------------------------

The switched bank is drawn and extracted for capacitance only, so the resistance of its plates, feeds and wiring is
allowed for in the oscillator bench's tank, where the start-up ratio, the least swing and the band plan are measured.
Every cap_cmim in ``vco_tune`` carries two series terms:

- 0.5 ohm of plate and feed, which with the 55 mohm of the kit's ``cap_cmim`` model makes the 0.55 ohm that the
  kit's RF MIM model (``cap_rfcmim`` in the kit's ngspice capacitor library, its ``rmim`` term) gives a capacitor of
  these sizes with a 2 um feed;
- 1 ohm of switch wiring at bit 0's area (5.8 um square), scaled down with the capacitor's area, because the bank's
  wiring is widened with each bit's weight. 1 ohm is about eleven squares of Metal5 at 88 mohm (SG13G2 Process
  Specification, section 2.13). Vias count against the same term (section 2.14): a Metal5 to Metal4 via is 9 ohm
  and a TopVia1 2.2 ohm, so a change of level on bit 0's path needs at least nine Metal5 to Metal4 vias in
  parallel for its whole 1 ohm, bit 3's 0.125 ohm at least 72, and each plate's 0.5 ohm feed at least five
  TopVia1, with more where wire squares share the term.

At ss in band 15 the tank's loss at 5.55 GHz rises 4.8%, from 7.24 to 7.58 mS, the start-up ratio falls from 1.32 to
1.26, and the least swing settles at 0.312 V peak differential (vco bench at ss, schematic with the allowance). The
bank must be drawn within this allowance: the plate, feed and wiring of each capacitor, up to its switch or to the
tank's wire, may add no more series resistance than its two terms. The allowance stays in the bench after the bank
is extracted, because the extraction carries no resistance, so the drawn bank's paths must be summed against it
(squares times sheet resistance plus each via level's resistance over its count) when the bank is drawn. The
allowance covers the capacitors and their switch wiring alone. The tank's wire to the coil, prescaler and buffer and
the varactors' own feeds are outside it, and at band 15 each ohm a side of tank wire costs about 0.35 mS. The divider
and the output buffer are sized against the least settled swing with the allowance: the divider's half-swing cases
and the buffer's drive margin (row ``buffer_drive_margin``, the least settled swing over the buffer's least input for
one clean edge a cycle, at least two) are rows of the sign-off.

Drawing of the bank
-------------------

``vco_tune`` is drawn by ``layout/vco_tune.py`` in one cell of 114 by 254 um (28990 um2, LVS area of the run of
``signoff run signoff/bank.toml`` on the commit that brought the layout in). From the bottom we place the gate-bias
capacitor (c6 as four 41 um MIMs, since one MIM may hold at most 5625 um2), the mode logic and well network under the
reservoir capacitor c5, the varactors, the fixed capacitor and the four bank bits, with bit 3 nearest the varactors.
The tank's axis is the cell's vertical centre line. Each bit's two capacitors, bias resistors and buses mirror about
it, and the bit's switch sits on the axis as one column of units (1, 1, 2 and 4 units of 32, 64, 64 and 64 um) whose
drains leave on the left to bp and sources on the right to bn on paired Metal2 and Metal3 strips. The capacitor feeds
are Metal5 straps whose width follows the plate's side. outp and outn run up both sides on TopMetal1, which is also the
capacitors' top plate.

The hardening shapes the placement of three nodes:

- The four varactors share one n-well (the net ``well``) on the axis, tied at its centre and both ends, and a p+ ring
  on vss closes around it and the gate resistors, so charge from a strike outside is collected before it reaches the
  well.
- The gate nets (gp, gn, lp, ln) touch no diffusion and stay inside that ring up to their Metal5 feed.
- The well network's resistors and transmission gates sit inside their own p+ ring under c5, whose bottom plate (vss)
  screens them from above. ``well`` takes only the shared middle drain of xm9 and the single drain of xm8, and rises
  about 2 um to the varactors' well tie.

The extraction carries capacitance only and no n-well junction, so the schematic holds neither wire estimates nor the
former fixed well capacitor. The closed-loop benches still run the schematic until the extracted bank is placed in
the loop's configuration.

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
     - PMOS source (x8) into the centre tap with vbp on its gate, NMOS pair; ``en`` low pulls vbp to vdda through a PMOS, so in fallback mode the bias bypass alone drives the source's gate
   * - vco_tune
     - vdda vss outp outn vtune band0..band3 hard filt
     - 4-bit cap_cmim bank (a set bit adds capacitance), split PMOS varactors on their own decoupled node, well network and break-before-make mode switches
   * - coil
     - outp outn ct
     - pi model, 0.6 nH differential, Q = 11 at 6.3 GHz and 27 C, series resistance with the top metal's 3800 ppm/K
   * - prescaler
     - vdda vss inp inn mc outp outn
     - CML 2/3, divides by 3 while ``mc`` is high; ``mc`` is read in the second flip-flop's master latch, so a late edge can only shift a swallow
   * - counter
     - vddd vss inp inn s_sel rst mc fb ckw
     - CML-to-CMOS, 4-bit program and 2-bit swallow TSPC counters, ``mc`` registered one prescaler cycle ahead, ``fb`` through a taper so that its edge at the PFD is as fast as the reference's; ``ckw``, a NAND of ``ck`` and ``rst`` with 2 um devices, clocks the calibration count while ``rst`` holds the counters and stands high in lock
   * - cal_count
     - vddd vss ckw rst cal_gate wd cnt0..cnt10
     - ``cal_gate`` synchronised by three static flops on ``ckw``, a clock gated by a NAND of the clock phase, the synchronised gate and ``rst``, an 11-bit ripple count whose first stage is a TSPC toggle and the others static toggle flops, cleared while ``rst`` is low and for one cycle as the gate rises, each toggle's master fed through a NOR with the clear so that every stage clears at once, and ``wd`` from six toggle stages on ``ckw``, the first a TSPC toggle
   * - pfd
     - vddd vss ref fb up upb dn dnb late reset_b
     - kit flip-flops with a 150 ps reset delay; ``late`` for an ``up`` or ``dn`` pulse over 1 ns, stretched to three reference cycles; ``reset_b``, a buffered copy of the flops' reset (low for about 420 ps, 500 ps after the later input edge), for the feedback watchdog
   * - cp
     - vdda vss iref up upb dn dnb en preset hard vtune
     - 400 uA pump sinking on ``up``, OTA-driven dummy branch (a matching loop of 57 degrees or more), preset of vtune at about 200 uA while ``preset`` is high to a replica-varactor reference that follows the tuning curve's temperature drift, its slope selected by ``hard``
   * - loop_filter
     - vtune vss vdda preset
     - series R with C1, ripple C2, kit passives; a transmission gate across R while ``preset`` is high, so C1 presets with vtune
   * - vtune_window
     - vdda vddd vss vtune vtune_low vtune_high
     - two comparators, ``vtune_low`` below 0.2 V and ``vtune_high`` above vdd - 0.2 V, 20 mV of hysteresis
   * - out_buffer
     - vdda vss inp inn en clk_out clk_out_b
     - AC-coupled CML pre-amplifier (NMOS pair, rppd loads, a tail mirrored from an rppd reference), then on each side three AC-coupled inverters, each biased from its own output: two split-gate stages whose NMOS and PMOS gates sit 0.5 to 0.6 V apart about a node that follows the stage's output mean within about 1 ns, and the output inverter, whose gate follows clk_out's mean through 20 kohm (about 6 ns), into 50 fF; no loop spans more than one inversion, and no cross-coupling between the outputs. While ``en`` (``vco_en``) is low the reference and tail are cut and every stage's gates are pulled to a rail, so ``clk_out`` rests low and ``clk_out_b`` high
   * - pll_ctrl
     - clk_ref rst_n fb late cnt[10:0] wd vtune_low vtune_high pfd_reset_b reg_addr[1:0] reg_wdata[7:0] reg_we reg_rdata[7:0] band[3:0] hard filt s_sel cp_en preset cal_gate div_rst vco_en locked ref_lost
     - controller and registers, on the reference divided by two

``cal_count`` is placed in ``pll``. The upper level ``pll_core`` holds every other block, and ``pll`` adds the count
and its wires. In lock ``ckw`` stands high and ``rst`` is low, so every clock in the count stands low and every latch
is cleared, and the closed-loop bench runs ``pll_core`` with the count's input inverter as the load on ``ckw``. The
divider bench measures the count alone from a buffered clock over the controller's 320 ns gate at 6.4 and 7.0 GHz at
every corner, and the model bench runs the same window at its own corner and gives the plant the share of ``ckw``
edges counted. The whole chain from the oscillator's source is measured over one 10 ns gate after ``div_rst`` has
cleared the count, and over two 40 ns gates 30 ns apart with ``div_rst`` high from the start, as the search opens
them on one code. The second window must read within one count of the ``ckw`` edges inside its gate.

Loop
----

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Basis
   * - K_vco
     - 250 to 420 MHz/V over the pump's matched range in the bands that hold the targets
     - band span of at least 2.2 band steps, the temperature margin below, and phase margin at the highest gain. The split varactor gives 260 to 420 MHz/V there at tt and ss (vco bench, schematic); the model holds phase margin over the measured gains. The 250 to 420 MHz/V is the chord over half the range; the local slope reaches 477 MHz/V at tt and 509 MHz/V at ss and -40 C near 0.67 V, and the model takes its phase margin over that local slope
   * - I_cp
     - 400 uA
     - 
   * - R, C1
     - 5.5 kohm (rppd), 60 pF (twelve 5 pF cap_cmim)
     - crossover 3.2, 4.4 and 4.9 MHz at 300, 420 and 480 MHz/V, from the model with the pump and filter that the model bench measures at ss (6.2 kohm, 66 pF, 377 uA), so the 4 MHz of the specification holds near 400 MHz/V and the closed loop's bandwidth lies above its crossover. With 7.1 kohm and 40 pF the varactor node's branch left about 48 degrees at 470 MHz/V at ss, and cutting the filter's own C2 instead halved the pump's gain at the top of its range
   * - C2
     - 1.1 pF in the filter, about 0.1 pF of pump and wire, the varactor node's 0.8 to 1 pF behind 0.82 kohm, and 0.3 pF of switch parasitics behind about 11 kohm
     - the model bench fits the measured tuning port with both branches
   * - Step response
     - 15% of a phase step or less left
     - after 40 reference cycles

The model works in the z-domain. The pump and filter are sampled with a zero-order hold at 200 MHz, and the loop gain
is taken with ``control``. K_vco, pump current and pushing come from block benches at the same corner in both modes.
The model shapes each device noise source from ``.noise`` and the impulse sensitivity function into integrated
jitter. Lock and relock times come from ``pll_ctrl`` itself, run in Icarus around a cycle-level plant whose tuning
curves, pump, filter, preset and bias times are measured at the same corner.

Band search and lock
--------------------

The bank has 16 bands about 60 MHz apart, covering about 5.75 to 6.85 GHz at typical. The search is a successive
approximation over the band code with the pump off and vtune held at the preset voltage. ``div_rst`` holds the program
and swallow counters in reset, which keeps ``mc`` low and the prescaler at /2. For each decision the controller opens
``cal_gate`` for 64 reference cycles while the counter block's 11-bit ripple counter counts prescaler cycles (1024 at
6.4 GHz). Four decisions and a final choice between the last two codes leave the target within half a band step plus
6 MHz of the chosen band's mid-point.

A missing reference edge stretches a window by one period and adds 14 to 17 counts, which one window can't tell from
a frequency step. Each decision therefore measures its code in windows back to back until two in a row agree within
one count, and the later of the two decides. One count is the quantisation of a steady oscillator at any phase of the
gate.

``cal_count`` takes ``cal_gate`` through three ``ckw`` flops. The count is cleared for one ``ckw`` cycle from the
first ``ckw`` edge after the gate rises and counts while the third flop is high, so both ends of a window come three
``ckw`` cycles late (about 1 ns) and the count holds until the next window's gate is taken. Each toggle's master is fed
through a NOR with the clear, so every stage clears within that cycle, whatever count the last window left. The
controller's bench models the count so in its plant.
Between windows on one code the gate stays low for three controller cycles. The count is whole long before the read at
the end of the second cycle, and the gate rises one cycle after the read. That cycle is kept, because without it the
edge that samples ``cnt`` would also raise the gate, and the count's clear would follow that edge by one ``ckw`` flop
and a few gates (as little as 23 ps in the plant, which has no gate delays). That hold path runs through the ``ckw``
domain, where no timing constraint covers it. The cycle costs 10 ns a window.

A decision takes at most four windows, and a search adds at most four windows beyond two a decision. A decision
stops without agreement after its fourth window, and also at its next disagreement once the search has used its four
repeats, even with windows of its own left. It then judges its last disagreement. Each missing edge adds 13 to 18
counts between 5.2 and 7.2 GHz, and the two counts carry one count of quantisation, so the verdicts are:

- 12 to 19 counts (one edge) and 25 to 152 counts (two edges or more) are missing reference edges. The controller
  sets ``ref_lost`` and starts the search again.
- Less than 12 counts means that the oscillator drifts under a held code.
- 20 to 24 counts lies between one and two edges' worth at every band, so it can't come from missing edges and is
  taken as drift too.
- More than 152 counts is a count fault. A gap lengthens one 40 ns level of the toggle, and a level of four ``wd``
  periods or more always trips the search watchdog, so a gap that it lets pass is shorter than 4T - 40 ns. That is
  less than 256 - 20 f counts (f in GHz), and at most 149 with the quantisation (eleven edges at 5.39 GHz).

Drift and a count fault end the search in ``cal_fail`` with the pump off and without ``ref_lost``, after the same
160 ns hold as before the loop closes, so the late trip of a long gap at the end of the window still wins and restarts
the search. The missing-edge restart is reported in ``ref_lost`` and not in ``lost``, because the fault lies in the
reference, while ``lost`` means that a locked loop has lost its lock. Two windows stretched alike still agree, so a
reference that drops one edge in every 16 cycles is not seen, and a reference that drops several short gaps into one
window can read as a count fault. A faulty count whose windows differ by 12 to 19 or 25 to 152 counts reads as missing
edges, and it ends in ``cal_fail`` with ``ref_lost`` after the restart bound below. After the last decision the band is
held with the loop open for 160 ns, because a gap in the last window can trip the search watchdog after that window has
closed.

In hardened mode ``filt`` rises at the end of the bias time, so the search runs with the bias filter and the well
network in circuit. The first window opens one settling time (64 ns) after both the bias time and the preset have
ended.

Temperature margin. A band chosen at one end of the temperature range must still hold lock at the other. At constant
frequency vtune falls by 65 to 79 mV in hardened mode and by 84 to 103 mV in fallback from -40 to 125 C (schematic,
``make temperature-drift``, tt, ss and ff). The preset voltage therefore follows the drift of the tuning curve with
temperature. Inside ``cp`` a replica PMOS of eight varactor fingers carries about 1.7 uA with its gate on a divider of
eight copies of each of the oscillator's two gate-bias resistors, so its gate sits at the same 0.30 vdda and moves with
the same sheet resistance. Its source falls with the varactor's threshold. One rhigh tap a mode takes 60% (hardened) or
73% (fallback) of that fall and the rest of its level from vdda, and ``hard`` selects the tap, because the fixed well
bias of hardened mode drifts differently from fallback. The generator draws 5.5 uA and is not switched off. The band
search then picks the band in which the target lies at the preset voltage of the present temperature, and the locked
vtune later moves along the same line.

The generator is linear, while the tuning curve bends (it is about three times steeper above 27 C than below), so the
preset sits 7 to 28 mV above the vtune that holds the 27 C frequency at the temperature extremes, against a
tolerance of 30 mV. A code found at one end locks at the preset plus that error, plus (half a step + 6 MHz)/K_vco and
the 0.05 V mode shift, and that must stay inside the pump's matched range. We therefore widen the pump's matched range
to 0.25 V to vdd - 0.25 V (0.64 V wide at 1.14 V) and hold K_vco at 250 MHz/V or more at the two targets. At
250 MHz/V the error is 0.222 V with the 28 mV tracking error, against 0.268 V available when the preset sits at
mid-range (half the 0.64 V range less half the 103 mV travel). ``make temperature-crossing`` keeps the code found at one
temperature extreme and finds the lock vtune at the other, in both modes and at both targets, and on the schematic
bank its 32 cases left at least 0.18 V of room (doc/temperature.md). On the extracted bank a band found for 6.4 GHz
in fallback mode at ss locks below the matched range at -40 C.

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
A two-bit counter counts ``fb`` edges and is cleared asynchronously by every reset pulse of the PFD (``pfd_reset_b``),
so it holds only ``fb`` edges that no reference edge has answered. A reference edge alone can't clear it, because near
lock ``fb`` may lag one reference edge and lead the next. The second unanswered edge gates the pump off until the next
reset pulse. This bounds the drift of vtune after a lost reference to one period of pump current (about 32 mV on
61 pF). The third trips the watchdog, because the feedback can never run at twice the reference while the reference is
present. A trip keeps the pump off, clears ``locked`` asynchronously and sets ``ref_lost``. The returning reference's first
reset pulse clears the count and the gate but not the trip, which only the controller's own clear releases. During acquisition ``fb``
may run 10% fast. It gains 0.45 ns a cycle, less than the PFD's reset of about 0.9 ns, so its extra edge mostly falls
inside the reset and is ignored. Only where ``fb`` leads by 4.05 to 4.55 ns does the extra edge land between the
reference edge and the reset, and then it gates the pump until that reset. The trip is registered on an ``fb`` edge
and ``gate`` is the count's upper bit, so no decode glitch reaches either. Faster feedback (30%) gates the pump at
times and never trips.
During start-up and the band search ``fb`` is stopped and the PFD never resets, so a second watchdog counts edges of
``wd``, bit 5 of a free-running divider of the prescaler output. Its period T = 128/f_vco is 18.7 to 22.3 ns over the
bands, and 17.8 ns at the 7.2 GHz that the prescaler reaches. A toggle in the reference domain changes on every eighth
reference edge (40 ns) and is synchronised by two ``wd`` flops. A 40 ns level outlasts a ``wd`` period above 3.2 GHz,
so no ratio of the two clocks can hide the reference, and below 9.5 GHz at most two ``wd`` edges pass between seen
changes. The third edge without a seen change trips, 5T - 35 ns to 6T after the last reference edge (58 to 112 ns at
6.85 GHz, 76 to 134 ns at 5.75 GHz). The toggle counts edges, so a gap also delays its next change after the reference
returns. Gaps of 60 ns or more then always trip, often after the reference is back, and gaps of 20 ns or less did not
trip in the cases. That divider is not gated by ``cal_gate``, so an outage in the settle gap between windows is seen
too.

The search watchdog is held in reset while ``rst_n`` is low, while ``vco_en`` is low, while the loop is closed and while
the controller clears a trip. A long reset with a healthy reference therefore never trips it, although the oscillator
runs. The reset is asserted at once and released through two ``wd`` flops, and after the release the first trip needs
eight edges, because the synchroniser fills first. ``vco_en`` is high from reset, so with no reference at reset the
oscillator still starts, the watchdog trips about ten ``wd`` edges later, and the ``ref_lost`` pin rises although the
controller's clock has not run.

Either watchdog's trip sets the ``ref_lost`` pin at once, clears ``locked`` and turns the pump off. The controller
synchronises the trip into its own clock with two flops and sets the ``ref_lost`` register bit. Outside ``cal_fail``
it then starts acquisition again with the bias kept, and a trip in a search discards the open window. The controller
clears the trip asynchronously and holds the clear until the synchronised trip has fallen, so no ``wd`` or ``fb`` edge
is needed. Three restarts without a lock are allowed, counting trips and searches restarted for missing edges. The
fourth ends acquisition in ``cal_fail`` with the pump off and vtune preset.

A search whose closed loop does not lock within 2 us sets ``cal_fail`` and stops with the pump off. ``div_rst`` stays
low there, so ``fb`` keeps running.

``cal_fail`` holds until ``recal``, a change of ``n32`` or of ``enable``, and the controller never leaves it by itself.
A trip seen in ``cal_fail`` is synchronised, sets ``ref_lost`` and is cleared as anywhere else, and the state is kept.
One watchdog is armed in every ``cal_fail``. The search watchdog runs while ``div_rst`` is high (after a verdict of
drift or a count fault, and after the restart bound). The feedback watchdog has no enable and runs whenever ``fb``
does, that is whenever ``div_rst`` is low, whatever ``cp_en`` is (after the lock timeout). A later reference loss
therefore raises the ``ref_lost`` pin at once and sets the register bit when the clock returns, and ``cal_fail`` is
kept.

``recal``, a change of ``n32`` and a low ``enable`` clear the restart count. No trip is left set across them, because
a register write needs the clock, and with the clock running every trip is cleared within a few cycles of rising. A
trip seen after the ``recal`` comes from a gap after or just before it and counts as the new acquisition's first
restart.

``locked`` and ``ref_lost`` are pins of ``pll_ctrl`` as well as register bits, because the register bus is clocked
from the lost reference. When reference edges return, the controller restarts acquisition by itself (bias kept, band
search and lock again) within the restart bound above, except in ``cal_fail``, and ``ref_lost`` stays set until it is
written with 1.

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
   * - Bias and oscillator start, filter bypassed, vtune preset (0.59 us bias measured at ss in the last whole run)
     - 0.6 us
   * - Band search, 5 x (64 ns settle + 2 x (0.32 us window + 20 ns read) + 10 ns after the read)
     - 3.8 us
   * - Up to four repeated windows a search, 0.35 us each
     - 1.4 us
   * - Hold before closing, for a late search-time trip
     - 0.16 us
   * - Loop closes from the preset and settles
     - 1.3 us
   * - Lock detector, 64 clean reference cycles
     - 0.32 us
   * - Total from reset (limit 8 us)
     - 7.6 us (6.2 us with no repeated window)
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
     - tail 4 mA, differential swing 1 V or more, start-up gm 2.5 x loss in every band. The 4 mA source can't meet
       the last two: at ss in band 15 the current limit is (2/pi) x 4 mA over the 7.58 mS loss with the allowance,
       0.336 V, and the bench measures 0.312 V and a ratio of 1.26, a loss margin of about 2 mS before the oscillator
       fails to start. Both rows stand pending with three recorded attempts, and the divider and buffer are sized to
       the measured least swing
   * - prescaler
     - 8 mW
     - divides correctly up to 7.2 GHz at tt and ff, and up to 6.6 GHz (the highest frequency the loop visits) at ss
   * - counter
     - 2.5 mW
     - ``mc`` reaches the prescaler 0.5 to 2.5 input cycles after its falling output edge, up to 6.6 GHz at every corner
   * - out_buffer
     - 5 mW
     - duty cycle 45 to 55% at 6.4 GHz
   * - cp and pfd
     - 1.5 mW
     - up/down mismatch under 2% over 0.25 V to vdd - 0.25 V
   * - Total (limit 36 mW)
     - 23 mW
     - 

Random jitter is budgeted at 0.8 ps (pump and PFD 0.6 ps, oscillator 0.3 ps, filter and bias 0.4 ps). Supply pushing
in hardened mode is budgeted at 40 MHz/V for the oscillator and 0.05 ps/mV for the output buffer, which with the
loop's peaking of about 1.2 at 20 MHz gives 2 ps peak to peak for 10 mV. The varactor gate divider passes 2.6% of a
20 MHz ripple behind its 10 pF, which adds 0.5 to 0.7 ps at 600 to 750 MHz/V. The oscillator measures 27 to
53 MHz/V, and the buffer with its stages biased from their own outputs 0.090, 0.035 and 0.074 ps/mV at tt, ss and
ff (vco bench pushing run on the oscillator's own swing in the band that holds 6.4 GHz, schematic), so this budget is
met at ss alone, and the ripple row judges the sum with the terms' phases. The static phase error is budgeted at 10 ps
and the reference spur at slow at -55 dBc.

The strike is a double-exponential current of 0.5 pC with 20 ps rise and 200 ps fall time constants, on the bias
reference node, the filtered bias node, the tail node, the varactor well and the varactor gate-bias node in each mode. The strike bench strikes the
bias and well networks on transistors, takes the oscillator's sensitivity to tail current and well voltage from short
runs, and lets the closed-loop model give the output phase error.

Simulation plan
---------------

Benches are plain ngspice decks driven by Python command benches that read ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. Every run uses trap, one thread, fixed seeds and one run folder a worker. The sign-off starts
every bench and corner at once, and each ngspice run holds one core of a pool that all benches share, so the runs
never outnumber the cores. The loop bench's runs are served first, because its closed runs are the longest chain.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time
   * - loop
     - band and vtune search on the oscillator with its loads (2 ns points from a warm state at the loop's 3 ps
       step), then the whole transistor deck open, its slow bias nodes preset from a 400 ns warm run, in at most
       four runs until it lands within 0.1 MHz, measured after the start kick's dip has relaxed (20 to 30 ns). The
       reference edges are placed from that run's feedback edges, so the loop closes at a chosen phase error, and
       the pump is enabled after 25 ns. At tt, where the first transistor lock is judged, every block runs on
       transistors for 8 cycles, a 250 ps reference step and 40 cycles in hardened mode, beside a step-free twin with
       the same edges, as soon as the open runs have landed. At ss and ff two runs stand in for a transistor loop
       run until it settles, as the specification allows. The settling pair puts the transistor PFD, pump, filter,
       comparators and the oscillator's own ``vco_tune`` (tank held at its mean voltage) around a behavioural
       oscillator and divider of the gain and vtune that the oscillator search measured, for 8 cycles, the step and
       160 cycles beside its own twin, and runs beside the whole loop's open runs. It does not follow the
       varactors' gate-bias doublet or their charge at twice the oscillator frequency. Then sixteen cycles run on every
       transistor (8 from the pump's enable to the step and 8 after it, where the specification asks for ten
       started in lock), closed at the settling twin's static error, beside their own twin. The eight cycles before
       the step let the twin settle,
       because the whole transistor loop's static error lies a few ps from the settling twin's and the start-up dip
       on vtune still relaxes at the enable (with two cycles before the step the twin moved 0.5 ps a cycle at ss).
       Every figure is read as the step run minus its twin, and a twin's static error is given only where it moves
       by less than 0.2 ps a cycle over its last eight cycles. The settling pair also runs at tt, for the settling
       time and the fallback's start, and the fallback mode runs the same cycles without a step at tt for its count
       and power. The model's step response uses this corner's pump and filter around the same gain, and is held to
       the forty transistor cycles at tt and to both the settling pair and the eight transistor cycles after the step
       elsewhere. The forty transistor cycles at ss and ff run outside CI (``make loop-forty``)
     - 28, 16 and 19 min at tt, ss and ff in the whole sign-off of commit 92e0d6a on a machine with nothing else running (``loop_wall_s``), whose spec check took 37 min; 46, 39 and 31 min in that of commit 53fa929, with other runs beside it
   * - vco
     - 16 bands x 3 vtune points x 2 modes at 200 steps a cycle from a warm start, and the three least swings of
       each mode again for 6 ns, read settled after 4 ns; AC runs of the start-up ratio in every band, both with the
       bank allowance; gain, pushing and the buffer's missed edges after 60 mV vdda steps of 100 ps; the buffer alone
       from a source of the tank's impedance at 5.5 and 6.4 GHz over 14 amplitudes from 0.06 to 1.2 V peak
       differential, and the oscillator with ``vco_en`` low for 30 ns; ripple on vtune, well leakage, mode change,
       bias settling and the source gate's fallback resistance
     - 13 to 15 CPU-minutes a corner in the whole run of commit 761faa5
   * - pump
     - PFD, pump and filter near lock with the tuning port as load, static error over the matched range in both
       modes, spur, current mismatch, preset, ``late``, the window comparators and the AC margin of the matching loop;
       20 mismatch samples at typical
     - 3 min a sample
   * - pfd_reset
     - the PFD's reset pulse into kit flip-flops wired as the watchdog's count, in tracking and in two walks of the
       feedback edge; run by ``make pfd-reset``, because the sign-off leaves out a bench that no row uses
     - 7 CPU-minutes a corner
   * - divider
     - both N at 6.6, 6.4 and 6.2 GHz from 0.15 V a side (0.30 V peak differential) and from 0.075 V a side
       (0.15 V peak differential, half the oscillator's least settled swing of 0.312 V with the bank allowance at
       ss, row ``divider_half_swing``), at 6.2 and 6.4 GHz from 0.5 V, and 7.2 GHz, each started by ``uic``
       from its modulus's operating point; ``cal_count`` alone from a buffered clock at the prescaler's rate for 6.4 and
       7.0 GHz over a 320 ns gate; the whole chain (prescaler, counter and ``cal_count``) from 0.15 V a side over a
       10 ns gate, and over two 40 ns gates 30 ns apart with ``div_rst`` high throughout, each started by ``uic``
       from the divider's own operating point
     - 3 min, and 5 to 7 CPU-minutes a long count
   * - model
     - block measurements, ``.noise``, impulse sensitivity, ``cal_count``'s share of edges counted, then the model and
       the controller's sequence around it
     - 7 min
   * - strike
     - 5 nodes x 2 modes on the bias, well and gate networks, oscillator sensitivities, model
     - 6 min
   * - logic
     - cocotb on Icarus around the cycle-level plant, and the reset test; the stock OpenROAD flow for ihp-sg13g2 is
       not built yet
     - 1 min
