# Preset took up to 2 us to settle

This came from the preset run of the pump bench (`signoff sim -j 1 --samples 0 signoff/pll.toml pump --corner tt`,
schematic). From a discharged filter, vtune and C1 came within 10 mV of the preset voltage 1.78 us after `preset`
rose at tt. The start-up plan gives the preset 0.3 us before the first band decision, and an earlier block run at ss
had vtune at 0.415 V at 0.3 us and C1 still settling at 1.4 us, so the first decision saw vtune 80 to 140 mV low.

## Cause

Two limits add up. The matching OTA drives the preset through its own output stage, which gives about 40 uA, and
41.4 pF needs 0.62 us to slew by 0.6 V at that current. C1 then follows vtune through the 7.1 kohm zero resistor,
with a time constant of 0.28 us, and needs four of them to come within 10 mV.

## Fix

- A transmission gate across the zero resistor, inside `loop_filter`, conducts while `preset` is high (about 200 ohm
  at mid-supply), so C1 charges with vtune. The filter gains the ports `vdda` and `preset` for it.
- Four more copies of each OTA output device join the output while `preset` is high, so the preset slews at about
  200 uA. Their gates are parked at the rails and cut off from the mirror nodes otherwise, so the matching loop does
  not see their capacitance.
- The switch that connects the OTA output to vtune during the preset is four times wider, for the larger current.

The pump bench now gives 0.19 us at tt (`signoff sim -j 1 --samples 20 signoff/pll.toml pump --corner tt`), and
0.31 us at ss and 0.12 us at ff (`python3 benches/pump.py --workers 1` with each corner's model header). The figure is
`preset_time_us`, the time from `preset` rising until vtune and C1 both stay within 10 mV of the settled preset
voltage. At ss this is within the 0.364 us before the first band decision, with little margin.

With the tracking preset reference in `cp`, the pump bench runs the preset in both modes and gives 0.28 us at tt,
0.45 us at ss and 0.17 us at ff in either mode (`signoff sim -j 1 --samples 0 signoff/pll.toml pump --corner X`,
schematic). These match the figures that the bench gave with the fixed divider before (0.28, 0.46 and 0.18 us), so
the preset's time is set by the OTA and the filter, not by its reference. The controller's 500 ns `PRESET_NS` still
covers ss. The reference node dips by about 170 mV when `preset` connects it to the OTA's input and recovers within
about 50 ns, while the OTA still slews at its full current.
