# How the model bench estimates jitter

The figures come from `signoff sim signoff/pll.toml model --corner CORNER` (schematic blocks, model). ngspice
devices are silent in a transient, so every random-jitter figure is an estimate from `.noise` and the oscillator's
impulse sensitivity function, shaped by the loop model. No figure is read from the jitter of a noiseless run.

## Sources

| Source | Spectrum | Gain into the loop |
|---|---|---|
| pump | `.noise` of the pump's output current with `up` asserted, vtune held | flows while each switch conducts (PFD run at lock), taken to the PFD input as I_n T / I_cp |
| PFD | kT/C of a 5 fF flip-flop node over the measured edge slope, two flip-flops | white timing noise at the PFD input |
| reference | flat floor of -150 dBc/Hz | PFD input |
| tail and mirror | `.noise` of the tail current into a held centre tap | tail-current gain from the sensitivity run |
| gate bias | `.noise` of the mean of the two varactor gates | gate gain from the sensitivity run |
| well | `.noise` of the varactor well | well gain from the hardened sensitivity run |
| filter resistor | 4kTR of the fitted R, through the C1/C2 divider to vtune | K_vco at the lock point |
| tank | 4kT(1 + gamma) over the coil's parallel loss on each tank node, gamma = 1 | impulse sensitivity, rms over the cycle |

Timing noise at the PFD input goes to the output through the closed loop's low pass, and the oscillator's frequency
noise through its high pass. Both use the continuous loop gain with half a reference period of delay for the hold,
which is close to the sampled loop below 100 MHz. Each source is integrated from 10 kHz to 100 MHz at the 6.4 GHz lock
point (N = 32) of its mode.

## Assumptions worth checking

- The reference floor is an assumption about the external reference, which the specification leaves open.
- The pump's source half is taken as noisy as its sink half. In a DC analysis with `dn` asserted the matching
  amplifier rails its output, so the source's bias can't be held there.
- The bias networks are analysed at the DC point with the tank held at its mean under oscillation (about 0.44 V),
  not at the cycle's own varying bias.
- Tail noise near twice the oscillator frequency is not converted, only its low-frequency part through the tail gain.
- The impulse sensitivity is measured once, in hardened mode in the 6.4 GHz band, and serves both modes. The tank is
  the same in both.

## Measurement notes

- Trapezoidal integration runs an LC tank slow by (2/h) atan(w h / 2). Every oscillator frequency is corrected by
  that relation with the run's mean time step.
- The tuning sweep drags the varactor gates and their shared 10 pF bias node with vtune. Each cycle is therefore
  placed at the vtune that gives the same gate-to-channel voltage at the gates' DC bias.
- The band table comes from four codes at mid-supply and the swept bands, fitted by 1/f^2 linear in the code. The
  bench prints the largest misfit (`band_fit_residual_mhz`).
- The sensitivity run fits cycle frequency to a 30 mV supply step (1 ns rise, and back), a 200 uA tail step and
  current triangles on the gate bias and well nodes in one least-squares fit, with a time term for the slow drift.
  The 3.5 ns after each step are left out, and so are cycles that the first fit misses by more than six median
  deviations. The output buffer's delay is fitted the same way. Its settled value is what a 20 MHz ripple sees,
  because the buffer recovers from a step within about 3 ns.
- The supply's path through the varactor gate-bias divider and the well network is taken from an AC analysis at
  20 MHz of the bias networks, times the gate and well gains of the sensitivity run.
