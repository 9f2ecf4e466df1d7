# Frequency jumped by 5 MHz as filt rose at ff

This came from the start-up run of the vco bench at ff (`signoff sim signoff/pll.toml vco --corner ff`, schematic,
hardened mode, band 8, vtune = vdd/2, well discharged, `filt` rising at 0.3 us, 10 ps steps), whose
`startup_drift_mhz` read 6.5 MHz against 0.47 MHz at tt and 0.01 MHz at ss.

## Cause

The frequency had settled to within 0.1 MHz by 0.1 us. In the 10 ns window that starts as `filt` rises it read
4.9 MHz high, and 25 ns later it was back within 0.4 MHz of its earlier value. The bias step that `filt` causes on vbp
is 1.1 mV at ff, which moves the frequency by under 1 MHz, so the jump comes from elsewhere, most likely from the
well network's bypass switch releasing charge into the hardened well. This was not confirmed.

## Fix

Not fixed yet. The jump lasts under 25 ns, so the band search must start at least 25 ns after `filt` rises. A bench
run of `filt` rising with the well node saved would locate it.
