# The band sweep takes more than 12 CPU-minutes a corner

This came from the vco bench at tt, ss and ff (`signoff sim signoff/pll.toml vco --corner CORNER`, schematic),
which prints its own CPU time as `vco_cpu_s`.

## Cause

The sweep runs 96 oscillator points (16 bands, three vtune points, two modes) at 200 steps a cycle, each with the
prescaler and the output buffer as loads. The two loads cost about as much as the oscillator itself, because the
buffer's CMOS edges need extra Newton iterations. Each point starts from the means of the AC-coupled nodes of a warm
run and a 15 mA, 40 ps differential kick that brings the swing close to its settled value. Even so, the frequency
needs about 1.3 ns to settle within 0.5 MHz, so every point runs 2 ns (about 2600 steps). The start-up run from a
discharged well (0.34 us at 10 ps steps) and the three 24 ns step runs add about a fifth.

A step costs 1.9 ms of CPU time on an idle machine and 3.5 to 5 ms while the machine runs about 25 simulations on
8 cores, as it did for every recorded run. The same bench therefore takes 15 to 21 CPU-minutes a corner as recorded,
and would take about 11 on an idle machine.

## Fix

The sweep and the short runs now take 100 steps a cycle, which halves the sweep and leaves about 2 MHz of
trapezoidal error (0.03%) in every band edge, against band margins of 79 MHz or more. Beyond that, not fixed. A sweep that starts each point from a full warm state (every node and both coil currents, with `uic`)
could cut each point to about 1 ns. Running the three vtune points of a band as plateaus of one run was rejected,
because the varactor gates take about 15 ns to settle after a 0.35 V step of vtune.
