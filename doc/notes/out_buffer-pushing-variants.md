# out_buffer: variants tried against the supply pushing budget

Every figure here comes from a scratch deck of the buffer alone (under `build/`, not committed), schematic, at
6.4 GHz. Each input is a sine about 0.44 V through 130 ohm (the tank's parallel loss), each output carries 50 fF, and
vdda steps like the vco bench's pushing run (up 30 mV at 4 ns, down 60 mV at 8 ns, up 60 mV at 12 ns, 100 ps edges).
Pushing is the delay change from the tank crossing to the output crossing at vdda/2, per mV, read on the settled
plateaus. The corners are tt, ss (125 C, slow passives), ff (-40 C, fast passives) and the slow and cold crossing
(ss at -40 C and 1.14 V, slow passives). The same deck gave -0.121, -0.114, -0.096 and -0.173 ps/mV for the rising
edge of the buffer that was in place, within 0.01 ps/mV of the vco bench's step run, so its figures can be compared
with the bench.

The notes record five earlier attempts on the pushing: the two-stage chain, the CML front end, the current-starved
middle stage, the resizing between 3.6 and 4.8 mW, and the CML pre-amplifier ahead of three inverters. Ours are
numbered from 6.

On the buffer that was in place, the pre-amplifier's differential output moved by -0.008 ps/mV, and the three
inverters added -0.037, -0.028 and -0.048 ps/mV to the rising edge at tt. Nearly all of the pushing came from the CMOS
stages.

## 6. A tail current that does not follow vdda

The tail's reference is set by rppd from vdda, so the pre-amplifier's swing grows with the supply. We changed the
reference resistor by 10% each way at tt. The delay moved by 0.2 ps and the pushing by less than 0.003 ps/mV, because
the inverter's crossing depends little on the swing of its sine-like input. A tail from a bias that does not follow
vdda, or a pre-amplifier whose swing falls as vdda rises, can't cancel the inverters. The reference was kept.

## 7. One output inverter with the old gate split

The first and second inverters were removed, and the pre-amplifier (0.6 kohm loads, 26 um tail) drove an 8/16 um
output inverter whose gates kept the old split of 0.3 V about the output's mean.

| Corner | Rising / falling edge pushing | Delay | Power |
|---|---|---|---|
| tt | -0.042 / -0.018 ps/mV | 44 ps | 3.7 mW |
| ss | -0.044 / -0.003 ps/mV | 50 ps | 2.6 mW |
| ff | -0.033 / -0.018 ps/mV | 36 ps | 5.1 mW |
| ss, -40 C | -0.054 / -0.007 ps/mV | 52 ps | 2.4 mW |

With 0.27 V at each input (half the least tank swing at ss), the same design with 0.5 kohm loads and a 32 um tail
swung clk_out only from 0.22 to 0.91 V at ss. The output gates carried about 0.37 V of swing there, too little to
turn either device hard on. The pushing was kept as the aim,
and the swing was taken up in attempt 12.

## 8. A lower PMOS gate to even out the edges

The rising edge moved two to five times as much as the falling edge in attempt 7. We dropped the PMOS gate further
(xrdn 10 kohm, xrup 17 kohm). The rising edge then read -0.033, -0.033, -0.029 and -0.032 ps/mV at tt, ss, ff and
the slow and cold crossing, but the falling edge grew to -0.037 ps/mV there, so the mean of both edges did not
improve. The duty cycle rose to 57% at tt, 61% at ss and 63% at the slow and cold crossing at 1.08 V, outside 40 to
60%. It was dropped.

## 9. Two inverters with the duty loop on the first

A small split-gate inverter (2/4 to 4/8 um) ahead of an 8/16 to 12/24 um output inverter, with 0.5 to 0.7 kohm
loads and the duty loop sensing the first inverter's output (sensing clk_out would close a positive loop through two
inversions). At tt the duty cycle was 53 to 58% and the rising edge read -0.02 to +0.08 ps/mV against -0.09 to -0.16
on the falling edge. At ss and at the slow and cold crossing the first inverter could not swing the output stage's
gate. Three of the four sizes missed 11 to 28 of the counted cycles at both, the fourth missed 10 at the slow and
cold crossing, and the duty cycles there were 59 to 88%. It was dropped.

## 10. No gate split, or a split the other way

With the NMOS and PMOS gates at the same level, clk_out at ss swung from 0.35 to 0.80 V and the rising edge read
-0.072 ps/mV at ss and -0.095 at the slow and cold crossing. With the split reversed (NMOS gate below the mean),
the swing shrank to 0.50 to 0.67 V at ss, the slow and cold crossing read -0.32 ps/mV and missed 2 cycles. Both were
dropped. The output inverter needs both devices conducting at its trip point.

## 11. A wider input pair

A 12 um pair widened the swing at ss with 0.27 V inputs only from about 0.19 to 0.93 V to 0.15 to 0.97 V, and it
added about 4 fF to each tank node (15 fF against 11 fF). It was dropped, to keep the bands where they are.

## 12. Single output inverter (taken out)

The pre-amplifier drives a single output inverter (8/16 um) through its own coupling capacitors, with 0.5 kohm loads,
a 32 um tail and the gates split by about 0.5 V about the output's mean. Figures with 0.3 V at each input, from the
same deck:

| Corner | Rising / falling edge pushing | Delay | clk_out swing | 20 to 80% rise / fall | Duty | Supply current | Input capacitance |
|---|---|---|---|---|---|---|---|
| tt | -0.033 / -0.018 ps/mV | 39 ps | 0.08 to 1.10 V | 34 / 35 ps | 50.3% | 3.7 mA | 11.3 fF |
| ss | -0.037 / -0.009 ps/mV | 46 ps | 0.17 to 0.95 V | 51 / 54 ps | 50.4% | 2.8 mA | 10.7 fF |
| ff | -0.026 / -0.015 ps/mV | 32 ps | 0.07 to 1.19 V | 28 / 29 ps | 51.4% | 4.9 mA | 11.9 fF |
| ss, -40 C | -0.048 / -0.021 ps/mV | 47 ps | 0.08 to 1.03 V | 38 / 41 ps | 50.5% | 2.6 mA | 11.1 fF |

The buffer that was in place read 11.1, 10.4, 11.9 and 10.9 fF of input capacitance on the same deck, and 4.0, 3.0,
4.9 and 2.9 mA. Its output swung from rail to rail with 20 to 31 ps edges.

The output does not reach the rails at ss, and the edges there are about twice as slow as before. With the oscillator
stopped, the output inverters sit at their trip points and the buffer draws 3.8 mA at tt and 5.5 mA at ff, where the
old chain rang near 2 GHz.

## Taken out

The whole sign-off run of commit 783daa0 (`bash .ci/run` on a clean clone, schematic) met every row that this buffer
touches: ripple jitter 0.84, 1.44 and 1.82 ps at tt, ss and ff, no missed edge after the supply step, duty 50.6 to
51.6% in the loop. It failed the whole chain's count at ss, which read 36 against 32.5 with this buffer on the tank.
The same divider bench at ss with the two-inverter buffer back in place and nothing else changed
(`signoff sim signoff/pll.toml divider --corner ss`) read 33. The chain at ss runs with `ckw` high 61% of its period
and is marginal already (note cal_count-chain-duty), and the cause of the buffer's effect on it was not traced. With
the short output swing at ss as well, the two-inverter buffer went back in and its pushing stays over budget.
