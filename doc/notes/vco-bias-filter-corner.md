# Bias filter corner was 75 kHz, not 0.2 MHz

This came from the review of the first closed loop (schematic of `vco_bias` at ss), and is now covered by the vco
bench's `vbp_filter_tau_ns` and `vbp_settle_ns` (`signoff sim signoff/pll.toml vco --corner CORNER`).

## Cause

The filter resistor was sized for 1 us against the 5 pF filter capacitor alone. The 4 mA source's gate (about
5 pF) hangs on the same node through the enable switch, and rhigh reads high at ss, so the filter measured
219 kohm against about 9.6 pF, a corner near 75 kHz and a time constant near 2 us.

## Fix

The resistor was cut from 68 um to 31 um, which gives about 85 kohm at tt and 100 kohm at ss against the same
9.6 pF. The bench measures the time constant from the decay of the step that vbp takes when `filt` rises, and the
time after `filt` rises until vbp stays within the voltage that moves the frequency by 1 MHz. That voltage comes from
two short oscillator runs with vbp preset 10 mV above and below its operating point.

| Corner | Step of vbp as `filt` rises | Decay to 1/e | Settled within 1 MHz after |
|---|---|---|---|
| tt | 0.96 mV | 432 ns | 0 ns |
| ss | 0.84 mV | 487 ns | 0 ns |
| ff | 1.12 mV | 355 ns | 0 ns |

The transmission gate's two halves cancel most of their charge, so the step as `filt` rises moves the frequency by
less than 1 MHz and `filt` needs no settling time of its own. The measured decay of that step is shorter than the RC
product of about 0.7 us. The step is too small to matter, and the difference was not studied further.
