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

## Open point

With the larger capacitors the loop's step at ss rings more than the model. The whole sign-off run gave a second
rise of about 20 ps between cycles 22 and 30 after the 250 ps step, and the model's agreement there reads 19.4%
against 12.0% with the earlier pump (tt 6.2%, ff 1.9%). The same rise shows with the transistor PFD, pump and filter
around a behavioural oscillator of -480 MHz/V at ss, so it comes from the pump side. The matching loop now crosses
over at about 16 MHz at ss, near the main loop's own band, which is the suspected link. A comparison run with the
earlier pump around the behavioural oscillator was started but not finished.
