# Highest frequency the counters see

The divider bench counts at `TOP` = 6.6 GHz from its small input, at every corner. This note gives the basis.

## Basis

- The band search leaves the target within half a band step plus 6 MHz of the chosen band's mid-point (vtune at
  vdda/2). With steps of about 57 to 60 MHz, the mid-point of the band that holds 6.4 GHz is at most 6.436 GHz.
- The loop can't leave its band, so the highest frequency it can visit is the top of that band, where vtune sits at
  0 V. In schematic runs of the oscillator (hardened, band 8, `deck.oscillator`, 12 ns) the top lies 77 MHz above the
  mid-point at tt (6.354 to 6.431 GHz), 70 MHz at ss (6.171 to 6.241 GHz) and 93 MHz at ff (6.522 to 6.615 GHz).
  The tuning curve is steep only above vdda/2, so the upper half of a band is narrow. The top of the chosen band is
  therefore at most 6.436 + 0.093 = 6.53 GHz.
- Acquisition overshoot: the pump's proportional kick on the ripple capacitor (400 uA into 1.4 pF, 0.29 V a
  nanosecond) can rail vtune at 0 V during acquisition, which is the band top above. We assume no overshoot past it
  from the loop, and add 70 MHz for what the runs above leave out: temperature drift within the chosen band between
  the search and the end of acquisition (the preset tracks it, but about 0.08 V of vtune, 30 MHz, remains), supply
  pushing of 27 to 53 MHz/V, and the difference between schematic and extracted tank.

6.53 GHz + 70 MHz is 6.6 GHz. The 6.2 GHz target lies a band or more lower and never comes near it.

The oscillator's least swing is 0.60 V peak differential (ss, low bands), at a 0.43 to 0.45 V common mode. The small
cases run at half of it, 0.15 V single-ended, for 6 dB of sensitivity margin, at 6.2 and 6.4 GHz as well as at `TOP`
(see the note on the divider at half the oscillator's least swing). The 0.5 V of the nominal cases is the
oscillator's 1 V differential budget.

## 7.2 GHz

7.2 GHz is required at tt and ff only. The bench still runs it at ss and prints its errors, but they don't enter
`count_errors` there (see the note on the swallow lost at ss and 7.2 GHz).
