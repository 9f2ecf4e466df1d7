# The transistor loop settled 38 ps off where its parts read near zero

This came from `signoff sim signoff/pll.toml loop --corner tt` (schematic, hardened mode, N = 32, band 6, vtune
0.52 V). The step-free twin started at zero phase error and settled at -38.2 ps, with a time constant of about eight
reference cycles, and its last eight cycles moved by 0.01 ps a cycle. The step run read the same offset, and the whole
sign-off run gave -51.6 ps at ss and -31.2 ps at ff. The same PFD, pump and filter around a behavioural oscillator
settled at -2.1 ps, so the offset was set on the oscillator and divider side.

## Cause

The edge of `fb` was slow. The counter's output NOR, with its two-high PMOS stack, drove the PFD's flip-flop, the
PFD's balance buffer and 9 fF of wire, and the twin's waveform showed a 94 ps rise (20 to 80%) on `fb` against 21 ps on
the reference's kit buffer. The PFD's flip-flop answers a slow clock edge late, so the loop settled with `fb`'s
mid-point early by the difference. A PFD run with both inputs crossing vdd/2 together gave 0.3 ps of up-minus-down
width a cycle with equal 21 ps edges and 32.1 ps with a 94 ps edge on `fb`.

The other candidates were measured too. The oscillator with its loads, vtune held at 0.528 V by a source, draws
0.13 uA from the tuning port under oscillation, which stands for about 1.6 ps at 400 uA and 5 ns.

## Fix

The NOR now drives only the divide-by-5's own stage and a two-inverter taper, whose last stage (6 um and 3 um) drives
`fb`. The divider bench reads a 25 ps rise on `fb` at tt with the PFD's flip-flop and wire as load and still counts
every case exactly. The loop bench then gave a twin static error of -6.4 ps at tt, -7.6 ps at ss and -6.9 ps at
ff, with drifts of 0.03 ps a cycle or less and 0 miscounts (`signoff sim signoff/pll.toml loop --corner CORNER`,
schematic).
