# Ripple jitter doubled with the first 12 mA current source

This came from the model bench at tt (`signoff sim signoff/pll.toml model --corner tt`, schematic), after the
oscillator's current source was raised from 4 mA to 12 mA for the start-up margin (note vco-startup-margin). The
first 12 mA source was the old one scaled in width (2304 um by 0.6 um) with the same 5 pF filter capacitor.
`dj_ripple_ps` read 5.79 ps against 3 ps, where the last whole run had read 1.98 ps.

## Cause

The fast supply pushing (`pushing_fast_mhz_per_v`, slow bias nodes held) went from -20.8 to -197 MHz/V. Two things
grew together. The source's transconductance tripled, so the small share of a supply step that vbp fails to follow
moves the tail current three times as much. An AC run at the balanced operating point (hardened mode, 20 MHz on
vdda) gave 5.6 mA/V of tail current, against 1.4 mA/V for the 4 mA source. The frequency's dependence on that
current also grew, from -3.7 to -15.3 MHz/mA (`tail_mhz_per_ma`), because the larger swing drives the drains to
vss. We did not trace the rest of the pushing to a single device.

## Fix

We tried two changes, each run through the model bench at tt.

| Source and filter | Tail current per volt of vdda, 20 MHz | Fast pushing | `dj_ripple_ps` |
|---|---|---|---|
| 2304 um source, 5 pF c1 | 5.6 mA/V | -197 MHz/V | 5.79 ps |
| 2304 um source, 40 pF c1 | 2.8 mA/V | -152 MHz/V | 4.58 ps |
| 4608 um source and 192 um diode, 40 pF c1 | | +58 MHz/V | 2.51 ps |

The last row was kept. The source and the bias diode now run at half the current density, with the same 24 to 1
ratio, and the filter capacitor is 40 pF. The filter resistor was cut to about 15 kohm, so the filter's time
constant stays near 1 us with the larger gate. The 40 pF cap_cmim covers about 164 um by 164 um.

With the kept source, the model bench (`signoff sim signoff/pll.toml model --corner tt,ss`, schematic, before the
bias bypass was widened) gave these figures.

| Corner | Fast pushing | `dj_ripple_ps`, hardened / fallback | Phase margin | Random jitter, hardened / fallback |
|---|---|---|---|---|
| tt | +58 MHz/V | 2.52 / 2.22 ps | 65.6 deg | 0.66 / 0.69 ps |
| ss | +30 MHz/V | 2.39 / 2.31 ps | 59.4 deg | 0.72 / 0.71 ps |

## Taken out

The 12 mA source, its bias filter and its enable were taken out again after the whole sign-off run of commit
480d58b, where the ripple row failed at tt and the model's bias run failed at ff (note vco-twelve-milliamp-source).
The blocks are the 4 mA design again, and the figures above describe the design that was taken out.
