# Varactor gate bias still moving 0.3 us after start-up

This came from the schematic start-up run at ss with the well network discharged and filt low (code 8, vtune 0.6 V).

## Cause

The 0.3 V varactor gate bias was first made with a 6 uA rhigh divider and a 4 pF cap_cmim, a time constant of about 150 ns. From a cold start the gates were still rising at 0.3 us, and the frequency drifted by another 6 MHz after that point, which is more than a band decision can tolerate.

## Fix

The divider impedance was cut until the time constant is about 75 ns. The drift after 0.3 us fell to 1.5 MHz. A 20 MHz ripple on vdda still reaches the gates attenuated about ten times.
