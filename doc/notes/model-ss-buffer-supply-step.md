# out_buffer drops edges after a fast supply step at ss

This came from the sensitivity run of the model bench at ss (`signoff sim signoff/pll.toml model --corner ss`,
hardened mode, band 4, vtune 0.68 V, schematic). The run steps vdda by 50 mV in 0.5 ns, and in a second try by 30 mV
in 1 ns, while the oscillator drives the output buffer.

## Cause

For about 2 ns after each supply edge, clk_out misses edges and the delay from the tank crossing to the next clk_out
edge reads up to 1 ns. It then settles within about 3 ns to a delay 3 ps shorter than before the step for +30 mV. The
same 50 mV step at tt and ff misses no edge. The buffer's first stage is AC-coupled and self-biased through 30 kohm, so its input's
DC level follows a supply step only after a few nanoseconds, while the trip point of the stage moves at once. At ss
the stage already has little gain for the tank's swing (see the buffer's notes on small inputs at ss), and the
offset from the supply step is enough to stop it for a few cycles.

The first fit of the bench took those cycles into the buffer's supply sensitivity and gave -0.91 ps/mV, which made
the ripple jitter read 18 ps at ss.

## Fix

The bench now leaves out the 3.5 ns after each step and refits without cycles that the first fit misses by far. The
settled delay is what a 20 MHz ripple sees. A 10 mV ripple at 20 MHz rises at about 1.3 mV/ns, far slower than these
steps.

The buffer itself was then changed (CML pre-amplifier, first inverter biased to conduct at its trip point, note
out_buffer-first-stage-bias), and the vco bench's pushing run counts no missed edge after 60 mV steps at tt, ss, ff
and ss with -40 C. The same model run at ss (`signoff sim signoff/pll.toml model --corner ss`, schematic) reads
`buffer_ps_per_mv` -0.132 and a ripple jitter `dj_ripple_ps` of 2.51 ps in hardened mode (2.55 ps in fallback),
against 3 ps. The buffer's share (`dj_buffer_ps`) is 2.65 ps.
