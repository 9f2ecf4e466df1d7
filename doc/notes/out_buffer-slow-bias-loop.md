# out_buffer: slow self-bias lost edges after a supply step

This came from the pushing job of the buffer-alone harness in `build/scratch_buffer` (not committed), schematic, on
the first draft without the ring (`out_buffer_draft.sp`). The input is a 6.4 GHz sine of 0.6 V peak differential
through 65 ohm a side, and vdda steps up 30 mV at 4 ns, down 60 mV at 8 ns and up 60 mV at 12 ns with 100 ps edges,
like the vco bench's pushing run. The delay runs from the input's rising zero crossing to clk_out's crossing of
vdda/2, and each plateau is read after 1.5 ns. The run was
`python3 bench.py out_buffer_draft.sp draft push:tt:0.6 push:ss:0.6 push:slow_cold:0.6`.

| Corner | Pushing | Missed edges |
| --- | --- | --- |
| tt | -0.18 ps/mV | 0 |
| ss | -0.67 ps/mV | 19 |
| ss, -40 C | -0.71 ps/mV | 14 |

The buffer of commit 43c1c0a gave -0.108, -0.111 and -0.169 ps/mV on the same deck (run `base`).

## Cause

The draft biased the first stage from its own output through 36 kohm and 0.5 pF, with 65 and 70 kohm dividers to the
gates, so its bias settled in about 10 ns. The pre-amplifier's drains follow vdda one to one, and the 95 fF coupling
capacitors pass a step straight to both gates, while the inverter's trip point moves by only half the step. The gates
then sit tens of millivolts off the trip point for longer than a 4 ns plateau. A copy with a second split stage biased
the same way still read -0.29 ps/mV at ss (run `s2`).

## Fix

The gate dividers are about 20 kohm a side (10 kohm at each gate), the feedback resistor 20 kohm, and the sense node
carries 100 fF split equally to vdda and vss, so it moves half a supply step at once. The bias now follows a step
within about 1 ns. The coupling capacitors were cut to 40 and 60 fF in the first stage and 50 and 80 fF in the second,
so that their time constant with 10 kohm stays under 1 ns. Dividers of 6.5 and 7 kohm settled as fast but cost 17% of
each stage's gain at ss (note out_buffer-chain-gain). Results of the final buffer are in note
out_buffer-supply-pushing.
