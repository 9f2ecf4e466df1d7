# out_buffer stopped toggling at the slow, cold crossing

This came from the pushing run of the vco bench at ss with -40 °C (`signoff sim signoff/pll.toml vco --corner ss
--at temp=-40`, schematic, oscillator at 6.4 GHz in band 3, hardened mode, 1.6 V peak to peak differential at the
tank), which the bench then reported as not measured.

## Cause

`clk_out` swung rail to rail for the first nanosecond after the warm start and then stayed between 0.9 and 1.2 V, so
it gave no edges. After each step of vdda it toggled again for 2 to 3 ns and then stuck once more, at both the upper
and the lower supply. The oscillator itself ran normally. The likeliest cause is that slow devices at -40 °C
have their highest thresholds and the first stage's self-bias through 30 kohm settles where the attenuated input no
longer crosses the trip point. This was not checked by a separate run of the buffer alone.

## Fix

A buffer-alone deck at this crossing confirmed the cause. At ss and -40 C the NMOS and PMOS thresholds meet near
vdda/2, so a self-biased inverter draws about 11 uA at its trip point and has no gain at 6.4 GHz for the 0.5 V peak
to peak left after the coupling capacitor. A CML pre-amplifier alone did not cure it (see the note on the first
stage's bias). The buffer now has a resistively loaded NMOS pair from the tank, and its first inverter's gates are
biased 0.3 V apart about the output's mean, so the stage conducts at its trip point at every corner.

The crossing run (`python3 benches/crossings.py --benches vco --crossings slow_cold`, schematic) now completes.
The pushing run counts no missed edge (`buffer_missed_edges` 0) and reads -0.18 ps/mV of buffer pushing, with
inside_6g2 / inside_6g4 at 70.1 / 80.7 MHz and an overlap of 203%.
