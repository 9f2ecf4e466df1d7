# out_buffer: inverters behind the CML pre-amplifier had no gain at ss and -40 C

This came from a scratch deck of the buffer alone (under `build/`, not committed), schematic, at 6.4 GHz with each
input driven by a 0.3 V sine about 0.44 V through 130 ohm (the tank's parallel loss) and 50 fF on each output. The
corner was ss at -40 C and 1.14 V with slow passives, the slow and cold crossing, also at 1.11 V to cover the
bench's supply steps.

## Cause

The first try put the resistively loaded NMOS pair ahead of the old chain, AC-coupled into a self-biased first
inverter. The pair gave 0.6 to 0.7 V per side at every corner, but at ss and -40 C clk_out still stopped. A DC sweep
of a 3/6 um inverter there showed why. Both thresholds meet near vdda/2, so at its trip point the inverter draws only
11 uA and has no gain at 6.4 GHz. Every stage then passed less swing than it received (0.6 V peak to peak at the
first gate, 0.5 V after the first stage, 0.4 V after the second), and the mean of each partial swing drifted off the
next trip point until the output stage sat at a rail. An ideal sine of 0.45 V amplitude was needed before the same
chain switched, and the pair can't deliver that between vdda and its tail.

Variants that failed at the same corner:

- A larger tail (up to 1.8 mA) and 1.2 kohm loads. The drains reached 0.2 to 0.95 V, and the gain per stage stayed
  below one.
- The pair's outputs DC-coupled to the first inverter. The pair's low level (0.3 V) lies below the trip point, but
  its mean lies 0.1 V above it, so the first stage's output stayed low.
- A mirror-loaded differential stage (as in the counter's input) between the pair and the chain. Its output swung
  0.1 to 0.8 V with a mean far below the next trip point.
- Each output's mean fed back to the self-biased first inverter's gate. This held the duty cycle at tt, but at ss and
  -40 C the chain skipped cycles, because the first stage still had no standing current.

## Fix

The first inverter's NMOS and PMOS gates are now AC-coupled from the pair's drain separately. An rhigh network
places them 0.3 V apart about a node that follows the output's mean through 10 kohm, so both devices conduct at the
trip point at every corner, and the loop sets the output duty cycle near 50%. The gate split is a fixed share of
vdda, which costs a larger standing current at ff. The second stage was cut from 8/16 um to 6/12 um and the output
stage from 14/28 um to 10/20 um, because the second stage could not slew the larger output gate within a half
period at 1.11 V.

A capacitor on the sensing node (150 fF) made the buffer skip cycles again at 1.11 V, so it is left out, and the
sensing node carries some of the output's swing. With the oscillator stopped the loop rings, and the outputs run near
2 GHz at tt. At ss, -40 C and 1.08 V, 60 mV under the range, the buffer misses edges, so the margin below the slow
and cold corner is small.

A variant that removed the first and second inverters, with the pre-amplifier driving the output inverter's split
gates directly (gates about 0.5 V apart), had one inversion from the gates to clk_out, so its loop could not ring
(note out_buffer-pushing-variants). It left clk_out short of the rails at ss and was taken out, so the ringing loop
stayed in the buffer until the repair below.

The single output inverter was later taken out again and the three inverters came back, with the duty loop sensing
clk_out through 10 kohm. That loop passes three inversions and locked to a third of a weak input (note
out_buffer-ring-lock). The first stage's sense node now follows the first stage's own output through 20 kohm, with
100 fF split between vdda and vss, and the split resistors are about 20 kohm, so the bias settles in about 1 ns and
has one inversion. The second stage has the same bias, and the output inverter is AC-coupled and biased from
clk_out, which sets the duty cycle (notes out_buffer-slow-bias-loop, out_buffer-chain-gain and
out_buffer-output-duty). With en high and the oscillator stopped every stage rests at its own trip point, and with
en low every stage's gates are pulled to a rail, so clk_out rests low and clk_out_b high.
