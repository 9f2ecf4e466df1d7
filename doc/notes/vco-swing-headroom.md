# Differential swing stays below 1 V peak

This came from the schematic transient runs of the oscillator over 16 codes at tt, ss and ff (50 fF load on each side), and from an earlier run with a 300 um cross-coupled pair at ss.

## Cause

The swing is limited by headroom, not by the 4 mA tail. The centre tap settles where the pair's average current equals the tail current, which is about 0.44 V while oscillating. Each drain then swings from near 0 V to about twice that level, so the peak differential swing cannot pass about 0.9 V. A wider pair (300 um) gives more gm but pulls the centre tap down to 0.37 V and the swing down to 0.67 V at ss. A narrower pair (80 um) lifts the centre tap to 0.53 V but leaves too little gm for start-up in the low bands. The low bands also lose swing to the bank and coil loss, since the pair is not fully switched there.

## Fix

None within the block's ports and current. The pair was kept at 160 um as the compromise. The swing is 0.70 to 0.86 V at tt, 0.59 to 0.80 V at ss and 0.76 to 0.90 V at ff (peak differential, low to high band), and the prescaler and buffer must be designed for it. A PMOS cross-coupled pair on top, or a larger tail current, would be needed to reach 1 V.
