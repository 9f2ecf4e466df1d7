# CI did not finish within its two hours

The project's CI stopped the sign-off of commit bfe5447 at its 7200 s limit, with the spec check still running. The
same `bash .ci/run` on a clean clone of commit ceec50c had passed here in 5712 s (8 cores, empty HOME, nothing else
running), so the CI machine was about a quarter slower than this one or busier, and 95 minutes left too little room.

## Cause

The whole run used about 700 CPU-minutes on 8 cores, and the loop bench's three corners were half of it. Each corner
ran a forty-cycle step and its twin on every transistor, two whole-loop runs of 265 ns (about 39 CPU-minutes each
while the machine was full), after a search and open-loop preset of about 12 minutes. Runs of single benches at tt
(`signoff sim signoff/pll.toml BENCH --corner tt`, 8 cores shared with the other benches) gave the rest: the pump
bench 73 CPU-minutes with its 20 mismatch samples (each a 100 ns static-error run of about 2.7 minutes), the divider
bench 13, the vco bench 9 and the model bench 7.

## Fix

The specification lets two runs stand in for a transistor loop that would take over 30 minutes a corner to settle:
a settling run with a behavioural oscillator and divider, and ten transistor cycles started in lock. We built them
and ran them at every corner (`signoff sim signoff/pll.toml loop --corner CORNER`, schematic, the three corners at
once):

- the settling pair, with the transistor PFD, pump, filter and comparators and the oscillator's own `vco_tune`
  around a behavioural oscillator and divider of the gain and vtune that the corner's open runs measured. With a
  bare 0.3 pF standing in for the tuning port, its twin settled at -3.2 ps at tt and the model's gap to it was
  13.5%. With `vco_tune` itself it settled at -7.2 ps and the gap was 8.6%.
- ten cycles on every transistor, closed at the settling twin's static error, with the step two cycles after the
  pump's enable. At ff the twin moved 0.10 ps a cycle over its last eight cycles and read 0.0 ps. At tt it moved
  0.36 ps a cycle, because the open run had left the oscillator 0.63 MHz low (0.49 ps a cycle), so the open runs now
  land within 0.1 MHz. At ss, with the oscillator 0.02 MHz off, it still moved 0.43 ps a cycle: vtune rose 3.3 mV in
  the two cycles after the pump's enable. The pump bench's static runs show the same kick (3.8 mV at tt and 0.6 V).

So forty transistor cycles stay at tt, where the specification places the first transistor lock, and at ss, and
the two stand-in runs replace them at ff. The settling pair also runs at tt. The settling pair at ss stalled twice on
a time step too small at the ideal digital supply, and 1 ohm of grid on that supply let it run at its 20 ps step. The
pump's enable kick is on the pending list.

## Second fix

The project's CI stopped a later landing at its 7200 s limit as well, in the fault runs after the spec check, so the
stand-in pair now runs at ss too and only tt keeps the forty transistor cycles, where the specification judges the
first transistor lock. The settling pair starts beside the whole loop's open runs, because it needs only the
oscillator search's gain and vtune, and the short transistor pair closes eight cycles before the step, which let its
twin settle at ss (-0.02 ps a cycle). The pump's 2 pF dummy (note on the pump's enable kick) removed the ss ringing
that had held the model's agreement there near its limit. Every bench keeps four runs going, so the tails of the
spec check and the fault runs fill the cores. `bash .ci/run` on a clean clone of commit a53f0e2 (8 cores, empty HOME)
passed in 2515 s: the loop bench took 34, 18 and 23 minutes at tt, ss and ff, the spec check 2252 s and the faults
240 s.
