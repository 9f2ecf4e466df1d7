# Supply pushing of 60 MHz/V with a 0.3 um tail mirror

This came from a schematic transient run at tt in hardened mode with a 10 mV, 20 MHz sine on vdda (code 8, vtune 0.6 V), read from zero crossings against the same run without ripple.

## Cause

The first mirror used 0.3 um sg13_lv_pmos devices for the bias diode and the 4 mA core source. The filtered gate tracks vdda well, but the short source has a low output resistance, so the tail current still followed the supply through its drain voltage. The frequency moved by 0.60 MHz peak for the 10 mV ripple, which is 60 MHz/V against a budget of 40 MHz/V for the oscillator.

## Fix

Both mirror devices were lengthened to 0.6 um with their widths doubled, which keeps the same overdrive and headroom. The same run then gave 38 MHz/V at tt. Widening the enable pass switch in the gate line (for the cold-start fault) tied the source gate more firmly to the filtered node and brought it to 27 MHz/V at tt and 14 MHz/V at ss. A larger filter capacitor (9.6 pF instead of 5 pF) was also tried and changed nothing, so it was not kept. At ff (-40 °C, 1.26 V) the same run still gives 53 MHz/V, which is over the budget and is not fixed.
