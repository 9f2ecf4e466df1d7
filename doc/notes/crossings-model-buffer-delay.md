# Model bench stopped at ss and -40 C on the buffer's delay

This came from the model bench at the slow, cold crossing (`python3 benches/crossings.py --benches model --crossings
slow_cold`, mos_ss, res_wcs and cap_wcs, 1.14 V, -40 C, schematic). The bench raised an exception in the hardened
sensitivity run, "37 of 179 cycles fit no sensitivity", and printed no figure at all, phase margin included.

## Cause

The sensitivity run fits the oscillator's frequency and the delay from the tank's crossing to the next rising edge
of `clk_out`. The oscillator's fit passed. At this crossing `clk_out` drops and moves edges (the known miss
`out_buffer_ss_cold`, see the note on the buffer at the slow, cold crossing), so a fifth of the cycles fall outside
the delay fit and the fit raised. Everything after it in the bench, the filter and noise runs and the loop's phase
margin, waited on that result.

## Fix

The buffer's delay is now left out when its fit fails, and the bench lists it as not measured together with the
ripple jitter that needs it, and then goes on. The bench still exits non-zero there. At ss and -40 C it gives a phase
margin of 59.8 degrees (hardened, N = 32, band 3, K_vco -508 MHz/V at vtune 0.678 V). Both modes missed the delay,
with 37 of 179 and 25 of 114 cycles off the fit. The buffer itself is not changed here.
