# Calibration count and watchdog bit do not reach an operating point

Seen with `make netlist` (the whole PLL's operating point at tt, schematic) and with single runs of the divider
bench's calibration deck from `benches/divider.py` at ff (-40 C, 1.26 V, 7.2 GHz, schematic): gmin and source stepping both fail, and ngspice stops with
"timestep too small" before the first time point. The same deck with the counter as it stands converges by source
stepping. Not fixed yet, so the draft is kept off the working branch.

## The draft

- A third light CML-to-CMOS converter on the prescaler output (a copy of the modulus converter: 0.35 mA tail, 3 um
  pair) clocks the new stages, so `ck` and `ckm` carry no extra load. The prescaler output gains the gates of one
  more 3 um pair on each side, as the modulus converter's. Its capacitance was not measured.
- `cal_gate` passes three TSPC flip-flops on that clock. The clear lasts one cycle after the first two see the gate
  rise, and the gated clock starts one cycle after the clear ends.
- The gated clock is a NAND of the synchronised gate and the converter clock delayed by one inverter, so the enable
  only changes while the NAND is held.
- Eleven TSPC toggle stages form the ripple count, each clocked by the previous stage's output, with `cnt` taken
  through an inverter. The clear pulls the output of the first stage high and the dynamic node of every other stage
  low.
- Six more TSPC toggle stages on the ungated clock give `wd`, which toggles every 64 prescaler cycles (a 20 ns period
  at 6.4 GHz).

## What the runs showed

- tt, 6.4 GHz, 20 ns gate: the count read 65 against 64.0 expected, and held for the read. The first synchroniser
  samples a falling `cal_gate` later than a rising one (its pull-up is a two-high PMOS stack), so a gate edge close to
  a clock edge adds a count. The draft's bench therefore puts the input half a count above 6.4 GHz (6.403125 GHz),
  where a correct count reads 0.5 from the expected count at any gate phase, and a lost count reads 1.5.
- ss, 6.6 GHz, with the first gate (a NOR of the clock and the enable): the third synchroniser took 145 ps to rise
  against a 150 ps clock phase, the NOR's slow edges left the first stage at 0.97 V, and the clear ended after the
  first gated edge. The count read 3 for 27 clock pulses. The NAND gate, a larger third flip-flop and the clear taken
  one cycle earlier were put in but not run again.
- Cost: the seventeen stages and the converter add about 240 transistors to the 111 of the counter. With the first
  draft, a 5 ns run of the divider deck at tt took 27.8 s of transient time against 9.0 s, at the same 1616 time points and iterations, so every
  divider case and every whole-loop run would slow by the same device share.

## What remains

- An operating point that converges at every corner, in the divider deck and in the whole PLL. Node sets for the
  cleared state inside the subcircuit did not help in the whole-PLL check at tt.
- A cheaper structure. The closed loop holds `cal_gate` low and the controller ignores `wd` there, so the stages do
  nothing in the closed loop and only cost simulation time.

## Answer

The count and `wd` now form their own block, `cal_count`, clocked by `ckw` from one NAND gate in the counter whose
other input is `rst`. The third converter is gone, so the prescaler output carries no new load and `ck` carries one
gate pair. Every flop in `cal_count` is a static master-slave flop with keepers on both latches, so each node has a
driven level when `ckw` or the gated clock stands still. The count's clear is asserted while `rst` is low and for
one cycle of `ckw` when the synchronised `cal_gate` rises, so the count holds its value through the controller's read
after `cal_gate` falls. The watchdog divider is cleared while `rst` is low. The closed loop instantiates `pll_core`,
which leaves `cal_count` out, and the divider bench judges it on its own (note cal_count-first-stage-speed).

The operating point is answered only in part. `cal_count` alone and the divider's count deck with it converge, but
the whole chain and the whole `pll` still miss source stepping (note cal_count-operating-point).
