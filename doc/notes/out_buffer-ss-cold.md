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

Not fixed yet. The buffer needs a bench of its own at this crossing with the oscillator's swing, and probably more
input swing at the first stage or a self-bias that tracks its trip point.
