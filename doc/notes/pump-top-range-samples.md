# Some mismatch samples lose the pump at the top of the range

This came from the mismatch samples of the pump bench at tt (`signoff sim -j 1 --samples 20 signoff/pll.toml pump
--corner tt`, schematic), which run the static error at vtune = vdd - 0.25 V in hardened mode. Of the first 16
samples, 12 read between -1.3 and +46 ps (mean 16.4 ps, standard deviation 14.8 ps). In the other four (samples 2,
6, 9 and 15) the charge a cycle was still moving at the end of each segment, the pump gain seen by the filter fell
from about 320 uA to 130 uA or less, and the straight-line fit gave +101, +122, +68 and +1587 ps. The bench reports
those samples as not measured. The run was stopped after 16 samples.

## Cause

The pump is not lost. Samples 2 and 15 were rerun alone (the static point of `benches/pump.py` with the corner's
mismatch models and `.option seed=2` and `seed=15`, the seeds that the tool gives those samples) with the source gate,
the dummy node and the OTA output saved:

| sample | dummy - vtune | source gate | net charge at zero phase | fit |
|---|---|---|---|---|
| nominal | +1 mV | 0.611 V | +5 fC | +17.0 ps, 305 uA |
| 2 | +8 to +11 mV | 0.608 V | about +30 fC | +81.8 ps, 162 uA |
| 15 | +6 to +11 mV | 0.593 V | +17.5 fC | +373.8 ps, 49 uA |

The source gate stays near 0.6 V in both, far from either rail, so the matching loop keeps control. The OTA's offset
holds the dummy node several millivolts above vtune. At the top of the range the source works in triode with an
output conductance near 1.6 mS, so 10 mV between the level at which the loop matches the currents and the level at
which the pump delivers them is about 16 uA, or 4% of the pump current. The net charge at both phases of the bench
is then large and of one sign, the filter integrates it, and vtune climbs by 6 to 11 mV during the run. The second
segment is measured at another vtune than the first, so the fitted gain collapses and the zero is extrapolated far
outside the two phases. A loop would settle at a static error of about 50 to 80 ps in these samples.

An operating point of the pump alone with vtune held at vdd - 0.25 V, over seeds 1 to 20 of the mismatch models,
gives an OTA offset of +0.5 mV mean and 5.3 mV standard deviation at tt. The same run with mismatch left on one group
of devices at a time (the kit's `mm_ok` switch), on the cascoded variant of attempt 2 below, gives 5.2 mV for the
NMOS output mirror (`sum_n`, `out_n`), 2.6 mV for the NMOS input pair and 1.4 mV for each PMOS mirror. The source,
sink, switches and drivers add under 0.1 mV. The NMOS output mirror, the smallest device pair of the OTA, sets the
spread.

The same runs show why the nominal error peaks at the top. The PMOS output switch stays on until its gate rises to
about the source node minus a threshold, and the source node sits near 1.04 V at the top but 0.83 V in the middle.
With the 0.5 um pull-up the gate needed about 80 ps more, and the switch kept 30% of the source current during that
time, about 7 fC a cycle. The sink node sits near 0.4 V at the top, so the NMOS switches need a gate above 0.85 V,
and the output switch and its dummy both stopped conducting for about 20 ps at the start of every pulse. The sink
node then fell to 0.17 V and was recharged from vtune. At ff the OTA's systematic offset of +7.3 mV added about
10 ps.

## Fix

The switch drivers were rebalanced, which brings the nominal error at the top within the limit:

- The PMOS output switch's pull-up is 1.2 um, as strong as the NMOS pull-down, so its turn-off follows the source
  level much less.
- The NMOS output switch's pull-down is 1 um, which moves the low end and the middle up again.
- The NMOS dummy's pull-down is 0.5 um, so the dummy still conducts when the output switch closes at the top.

The spread of the samples is not fixed yet. The next step is to give `sum_n` and `out_n` (now 1 um by 0.5 um) about
16 times the area at the same W/L, with the `pa_ld2` and `pa_cp2` pair that serves the bottom of the range, and to
recover the phase margin that their capacitance costs.

## Attempts

Single static points of `benches/pump.py`, hardened mode, run with the corner's models through a separate runner
(schematic). The last column of the first table is mid-supply:

| attempt | change | tt, vdd - 0.25 V | tt, mid |
|---|---|---|---|
| start | | +17.0 ps, 305 uA | -5.9 ps, 393 uA |
| 1 | NMOS input pair 6/1.5 um, NMOS mirrors 2/1 um | | |
| 2 | low-voltage cascode on every OTA mirror, 4 pF dummy capacitor | | |
| 3 | 2 and NMOS input pair 4/1 um | +14.9 ps, 342 uA | -5.9 ps, 413 uA |
| 4 | 3 and PMOS switch pull-up 1.2 um | -19.8 ps, 411 uA | -31.5 ps, 408 uA |
| 5 | 4 and NMOS switch pull-down 1 um | -8.1 ps, 389 uA | -19.4 ps, 415 uA |
| 6 | 5 and NMOS dummy pull-down 0.5 um | +4.4 ps, 366 uA | -6.8 ps, 412 uA |
| 7 | the drivers of 6 with the earlier OTA | | |

- Attempt 1 raised the OTA offset at ff to +8 mV and gave +24.3 ps at ff and vdd - 0.25 V. Sample 15 read +647 ps.
- Attempt 2 held the OTA's systematic offset within -0.5 to +1.9 mV at all three corners and points, and raised the
  DC gain of the broken matching loop by 12 to 21 dB. It gave +13.7 ps at ff (344 uA) and +22.5 ps at ss (226 uA)
  at vdd - 0.25 V, because the -6.8 mV offset of the earlier OTA at ss had hidden part of the switch error there.
- Attempts 3 and 6 left the random offset where it was (5.2 mV over 20 seeds at tt), because the input pair is not
  the main contributor.
- The whole pump bench at ss on attempt 6 (`signoff sim signoff/pll.toml pump --corner ss`) gave -1.7, -7.0 and
  +2.7 ps at the three points in hardened mode, but the charge a cycle at mid-supply still moved by 0.33 fC at the
  end of a segment (0.2 fC allowed), so the bench reported the point as not measured. The cascoded OTA settles
  slowly there. Its 20 mismatch samples at ss read from -11.9 to +168 ps, 9 of them not measured.
- Attempt 7 gave +15.8 ps (333 uA) at ff and vdd - 0.25 V, and -8.9 ps (425 uA) at ss and mid-supply with the
  charge settled to 0.03 fC. The pump keeps attempt 7. Its bench results at each corner are listed below.

## Results of the kept design

Whole pump bench, `signoff sim -j 1 --samples 0 signoff/pll.toml pump --corner X` (schematic). Each entry is the
static error and the pump gain seen by the filter:

| corner | mode | 0.25 V | vdd/2 | vdd - 0.25 V |
|---|---|---|---|---|
| ff | hardened | +6.0 ps, 323 uA | -2.3 ps, 330 uA | +15.8 ps, 333 uA |
| ff | fallback | +6.2 ps, 324 uA | -1.6 ps, 318 uA | +15.7 ps, 335 uA |
| tt | hardened | +0.6 ps, 319 uA | -7.1 ps, 392 uA | +5.1 ps, 340 uA |
| tt | fallback | +0.9 ps, 318 uA | -6.7 ps, 395 uA | +5.0 ps, 342 uA |

The sink delivers 352, 401 and 404 uA at tt and 368, 417 and 422 uA at ff at the three points, with up/down
mismatch within 0.73%. The whole bench was not rerun at ss on this design. Its single static point at ss and
mid-supply is listed under attempt 7. The mismatch samples were not rerun, because the OTA is unchanged.
