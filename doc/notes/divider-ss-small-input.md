# No feedback edges at ss with the smallest oscillator swing

Seen in a schematic run of the divider bench at ss (125 C, 1.14 V), 7.2 GHz, s_sel = 1, with 0.35 V single-ended input amplitude at a 0.45 V common mode: `fb` never rose. The same corner with 0.35 V at 6.2 GHz (s_sel = 0) counts correctly. 0.35 V now counts at ss up to 6.6 GHz, see below.

## Cause

A follow-up schematic run of the same case shows the prescaler dividing by 2 cleanly (278 ps periods) and the converter clock swinging rail to rail. The fast divide-by-3 TSPC stage does not run: `q2` stays below 0.1 V and `q1` peaks at 0.84 V. The smaller prescaler swing shifts the converter edges enough that the stage, already at its limit at ss and 3.6 GHz, stops.

## Fix

With the divide-by-3 stage in complement form, the 0.5 mA converter and the registered `mc` (see the note on the
modulus control read by the second master latch), 0.35 V counts N exactly at ss up to 6.6 GHz, the highest frequency
the loop can visit there (see the note on the highest frequency the counters see). At ss and 7.2 GHz N = 32 still
counts 31 (see the note on the swallow lost at ss and 7.2 GHz), and 7.2 GHz is required at tt and ff only.

The small cases have since moved to 0.15 V, which needed larger prescaler loads (see the note on the divider at half
the oscillator's least swing).
