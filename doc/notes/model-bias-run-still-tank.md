# The model bench's bias run oscillated with a 12 mA source at ff

This came from the whole sign-off run of commit 480d58b (`bash .ci/run`, model bench at ff, schematic), whose 12 mA
source gave a start-up ratio of 7.26 at ff. The bias run ramps vdda and iref_vco in 10 ns and fits the settling of
vbp, the varactor gate bias and the well with the tank still. We repeated it on a scratch copy with the coil,
`vco_core` and `vco_bias` of that commit (`bias_deck` called from `python3 -c` at ff, 1.26 V and -40 C, fast passives).

## Cause

The deck has no start kick, but nothing held the tank's balanced point either. The differential voltage grew from
about 2 uV at the end of the ramp to 5.6 mV at 1.1 us, and at 1.25 us the tank was oscillating at 2.7 V peak
differential. The oscillation dragged vbp and the well, so vbp was still 4.3 mV and the well 205 mV away from their
final values at 1.5 us, and the settling check stopped the bench. No model figure was given at ff.

An AC run of the same copy (the vco bench's admittance deck, hardened, bands 0, 8 and 15) gave the core a negative
differential conductance of 26.5 mS at ff, against 2.7 to 3.7 mS of tank loss.

## Fix

The bias run now places a 10 ohm bench resistor across outp and outn (`STILL_LOAD`). It carries no current while the
tank is balanced, so the bias nodes' operating point is unchanged, and its 100 mS brings the core's gain down to 0.26
times the loss with the 12 mA source. The run also saves outp and outn, and `tank_still` fails it when the
differential voltage after the ramp exceeds 1 mV, or when it exceeds 10 uV and is larger in the last third of the run
than in the middle third. A run without the tank's waveform fails too. A failed bias run is now listed and leaves out
only the bias settling and the lock times, so the other model figures still come out.

| Run (schematic) | Peak tank voltage after the ramp | Bias settling | Result |
|---|---|---|---|
| 12 mA copy at ff, without the resistor | 2.7 V | not settled | fails (`tank_still` and settling) |
| 12 mA copy at ff, with the resistor | 0.53 uV, 31 pV at the end | 0.440 us | passes |
| Today's blocks at tt, without the resistor | not saved | 0.553 us | passes |
| Today's blocks at tt, with the resistor | 0.19 uV | 0.552 us | passes |
| Today's blocks at ff, with the resistor | 0.12 uV | 0.445 us | passes |

The tt rows come from `signoff sim signoff/pll.toml model --corner tt` before and after the change. Every other figure
of that run was the same to the printed digits, among them the phase margin (63.06 deg), the lock and relock times
(5.205 and 0.35 us), `dj_ripple_ps` (2.392) and the random jitter (0.687 and 0.652 ps). The 0.8 ns move of the settling
time is below the run's 2 ns largest step.

At ff (`signoff sim signoff/pll.toml model --corner ff`, after the change) the run gave 65.28 deg, 5.095 us and 2.32
ps of ripple jitter, as in the last whole run (65.3 deg, 5.09 us, 2.32 ps). The whole model bench on the 12 mA copy at
ff (`python3 benches/model.py` in the copy, with the SIGNOFF_ variables set to its ff header) now gives every figure:
65.9 deg of phase margin, 5.085 us to lock, and 3.14 ps (hardened) and 3.12 ps (fallback) of ripple jitter, which
misses the 3 ps limit there as it did at tt.
