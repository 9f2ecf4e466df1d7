# out_buffer: supply pushing above the 0.05 ps/mV budget

## Cause
Seen in the schematic run of the pushing bench at tt, with a 10 mV, 20 MHz tone on vdda, a 0.5 V input at 6.4 GHz and edges read at vdda/2 against a run without the tone. The rising edge of clk_out moves by -85 fs/mV and the falling edge by -80 fs/mV, which is 1.75 ps peak to peak for the 10 mV tone. The input reaches the outputs through three CMOS stages with 87 ps of delay, and every stage gets faster as vdda rises. A static run with vdda raised by 10 mV attributes -17 fs/mV to the first stage, -16 fs/mV to the second and about -50 fs/mV to the output stage, so the output inverter alone uses the whole budget.

## Fix
No fix was found inside the block. A CML front end and a current-starved middle stage were tried and both failed, as their own notes describe. Sizing changes between 3.6 and 4.8 mW at tt kept the delay near 85 ps and the pushing near -83 fs/mV. Meeting 0.05 ps/mV needs either a budget change at loop level or a quieter supply for this block.

The buffer with the CML pre-amplifier (note out_buffer-first-stage-bias) is still over budget. Its delay is 93 ps at
tt and 115 ps at ss in a buffer-alone deck, and the vco bench's step run reads -0.12 ps/mV at tt and ss, -0.10 ps/mV
at ff and -0.18 ps/mV at ss with -40 C (schematic). The model bench at ss reads -0.13 ps/mV, which gives 2.5 ps of ripple jitter against the 3 ps limit.

## Second fix, taken out

This buffer was taken out again after the whole sign-off run of commit 783daa0, where the whole chain's count at ss
read 36 against 32.5 with it in place (note out_buffer-pushing-variants).

The two inverters between the pre-amplifier and the output stage were removed. The pre-amplifier (0.5 kohm loads, 32
um tail) now drives the 8/16 um output inverter through its split gates, and its delay is 39 ps at tt and 46 ps at
ss in the buffer-alone deck (note out_buffer-pushing-variants, where the variants that failed are listed). Schematic
results of the vco bench's step run (`signoff sim signoff/pll.toml vco --corner CORNER`, with `--at temp=-40` for
ss at -40 C) and of the model bench (`signoff sim signoff/pll.toml model --corner CORNER`, and
`python3 benches/crossings.py --benches model --crossings slow_cold` for ss at -40 C):

| Corner | buffer_pushing_ps_per_mv (vco) | buffer_ps_per_mv (model) | dj_buffer_ps | dj_ripple_ps |
|---|---|---|---|---|
| tt | -0.033 | -0.048 | 0.96 | 0.97 |
| ss | -0.036 | -0.056 | 1.12 | 0.98 |
| ff | -0.026 | -0.038 | 0.76 | 1.68 |
| ss, -40 C | -0.053 | -0.068 | 1.36 | 1.41 |

The tt row's dj_buffer_ps is twice 10 mV times the model's buffer_ps_per_mv, because that run's other figures were
not kept. The model's fit reads 40 to 55% more pushing than the vco bench's plateaus. The vco bench is inside the
0.05 ps/mV budget at tt, ss and ff and just over it at ss with -40 C. The model is inside it at tt and ff. The
buffer's ripple share is under 1.5 ps at every corner run, and the ripple row (3 ps) is met there with at least 1.3 ps
to spare.

## Third fix

The buffer with two split-gate stages, each biased from its own output, and an AC-coupled output inverter (notes
out_buffer-ring-lock and out_buffer-chain-gain) has less pushing than the three-inverter buffer it replaced at every
corner. The bias follows a supply step within about 1 ns (note out_buffer-slow-bias-loop). Schematic figures of the
buffer-alone pushing job in `build/scratch_buffer` (`python3 bench.py DECK TAG push:CORNER:0.6`, 0.6 V peak
differential through 65 ohm a side, 6.4 GHz, vdda stepped like the vco bench), runs `base` and `today` for the old
buffer and `fin2` for the new one:

| Corner | Old buffer | New buffer | New delay | Missed edges |
| --- | --- | --- | --- | --- |
| tt | -0.108 ps/mV | -0.086 ps/mV | 88 ps | 0 |
| ss | -0.111 ps/mV | -0.043 ps/mV | 109 ps | 0 |
| ff | -0.082 ps/mV | -0.069 ps/mV | 69 ps | 0 |
| ss, -40 C | -0.169 ps/mV | -0.093 ps/mV | 106 ps | 0 |
| ff, 1.14 V, 125 C | -0.087 ps/mV | -0.064 ps/mV | 81 ps | 0 |
| ss, fast passives | -0.100 ps/mV | -0.043 ps/mV | 103 ps | 0 |
| ff, slow passives | -0.087 ps/mV | -0.074 ps/mV | 73 ps | 0 |

The old buffer's figures on this deck lie within 0.002 ps/mV of the vco bench's. The vco and model benches were not
run on the new buffer. The budget of 0.05 ps/mV is met at ss and at ss with fast passives only.
