# The pump's matching loop had 33 degrees of margin at mid-supply

This came from an AC run of the pump's matching loop opened at the OTA's input, behind the dummy's switch, with both
output switches off as in lock and vtune held by a source (the schematic pump alone, at tt, ss and ff, vtune 0.25 V to
vdd - 0.25 V). It gave 38 degrees at tt, 46 at ss and 33 at ff with vtune at mid-supply, crossing over at 76, 42 and
125 MHz. At 0.3 V and near the top of the range the margin was 51 to 100 degrees. The earlier note on the loop's
oscillation states at least 53 degrees for the same pump, and its method is not known.

## Cause

The loop has two integrators, the source gate on its compensation capacitor and the dummy node on its own capacitor.
Above the 21 MHz zero of the compensation the gain falls as the OTA's transconductance times 1.5 kohm times the
source's transconductance over the dummy's 2 pF. The OTA's gain and the source's transconductance are largest at
mid-supply and at ff, and there the crossover reached 125 MHz, where the source gate's own capacitance behind the
1.5 kohm and the OTA's mirror nodes take about 45 degrees.

## Fix

The dummy capacitor was raised to 6 pF and the compensation capacitor to 10 pF, with the 1.5 kohm kept, so the zero
moved to 11 MHz and the crossover to 16 to 52 MHz. The same AC run then gives at least 57 degrees at tt, ss and ff
over the matched range. The pump bench measures the margin at five points of vtune at every corner
(`matching_margin_deg`). A lower resistor (1.2 or 1.0 kohm) with the same capacitors lowered the crossover but cost more
zero than it gained, and gave 52 to 55 degrees. The larger capacitor halves the OTA's slew on the source gate, to
4 mV/ns.

The dummy capacitor was later cut to 2 pF, with 30 pF and 0.5 kohm for the compensation (note on the pump's
enable kick).

## Ringing in the closed loop at ss

With the larger capacitors the loop's step at ss rings more than the model. The whole sign-off run gave a second
rise of about 20 ps between cycles 22 and 30 after the 250 ps step, and the model's agreement there reads 19.4%
against 12.0% with the earlier pump (tt 6.2%, ff 1.9%).

We ran the development deck at ss with both pumps (`make dev-loop CORNER=ss KVCO=-480.6e6 VCENTRE=0.545`, the
transistor PFD, pump and filter around an oscillator and divider fitted to the ss loop run's gain and vtune, 160
cycles, both pairs at the half step; the earlier pump is `blocks/cp.sp` before this change). Step minus twin, in ps:

| Cycles after the step | 4 | 8 | 12 | 16 | 20 | 24 | 30 | 40 |
|---|---|---|---|---|---|---|---|---|
| earlier pump (2 pF, 5 pF) | -129.9 | -26.2 | 6.7 | 14.2 | 14.5 | 13.7 | 12.5 | 11.0 |
| this pump (6 pF, 10 pF) | -128.0 | -0.8 | 11.9 | -7.1 | 3.9 | 18.1 | 11.6 | 12.1 |

The earlier pump's response is smooth. This one carries a ringing of about 25 ps with a period of about 16 cycles
(12.5 MHz), which has died out by cycle 40. Both give the same residual (-4.4% and -4.8%) and settle in 100 and 99
cycles. The period lies at the matching loop's crossover at ss.

The cause is the dummy branch. It takes the currents that the output switches steer away from vtune, so a pulse
pair of unequal widths leaves the opposite charge on the 6 pF dummy node. The OTA reads that as a mismatch and moves
vbp, and the source then carries the correction into vtune during the next pulses, at the matching loop's own pace.
The faster earlier loop returned it within a few cycles, where it merged with the step response. The slow one at ss
returns it over about 16 cycles, with the overshoot of its 57 degrees.

We first left it, judging that capacitor values alone can't both speed the loop at ss and keep 50 degrees at ff, because the
crossover spreads over 16 to 52 MHz across corners and vtune and the earlier 2 pF and 5 pF gave 33 degrees at ff. The
fix we then had in mind was an always-on replica branch (a copy of the source, sink and closed switches at a fraction of
the current) for the OTA to match against, so that the steered pulses no longer reach the matching loop's input.

With the 2 pF dummy and the 30 pF compensation of the note on the pump's enable kick, the ringing is gone from the
settling pair at ss (`signoff sim signoff/pll.toml loop --corner ss`, schematic, transistor PFD, pump and filter
around the oscillator fitted to the search's -481 MHz/V). Step minus twin, in ps:

| Cycles after the step | 4 | 8 | 12 | 16 | 20 | 24 | 30 | 40 |
|---|---|---|---|---|---|---|---|---|
| 6 pF dummy, 10 pF compensation | -146.8 | -12.0 | 32.5 | 11.6 | -0.2 | 8.4 | 17.3 | 9.0 |
| 2 pF dummy, 30 pF compensation | -156.1 | -37.9 | 32.2 | 35.4 | 24.2 | 13.8 | 10.5 | 10.3 |

The response now follows the model's shape, and the model's largest gap to the settling pair fell from 20.1% to
9.7% of the step (the eight transistor cycles after the step: 19.0% to 8.4%). The smaller dummy takes less of the
steered charge, so the matching loop has less to return. The replica branch was not built.
