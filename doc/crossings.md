# Crossings

The specification's ranges allow corners that the sign-off run does not visit. Each block's shortest bench was run
once at two of them, outside CI, on the schematic:

- slow and cold: mos_ss, res_wcs, cap_wcs, 1.14 V, -40 C;
- fast and hot at low supply: mos_ff, res_bcs, cap_bcs, 1.14 V, 125 C.

The runs were `signoff sim signoff/pll.toml BENCH --corner ss --at temp=-40` and `signoff sim signoff/pll.toml BENCH
--corner ff --at temp=125 --at vdd=1.14`. Passives against transistors (ss transistors with fast passives and the
reverse) were not run yet. `make crossings` runs the divider, vco and pump benches at all four crossings with the
corner header written by `benches/crossings.py`.

## Divider

| Case | ss, -40 C | ff, 125 C, 1.14 V |
|---|---|---|
| count_errors (both N, band top at 0.35 V, 6.2 and 6.4 GHz) | 0 | 0 |
| 7.2 GHz, N = 31 / 32 | 31 / 32 | 31 / 32 |

## Oscillator (band sweep)

| Figure | ss, -40 C | ff, 125 C, 1.14 V |
|---|---|---|
| inside_6g2 / inside_6g4 (MHz) | 74.7 / 85.8 | 78.6 / 86.7 |
| least band overlap | 204% | 242% |
| least band span (steps) | 2.67 | 2.90 |
| K_vco at 6.2 / 6.4 GHz, hardened (MHz/V) | -402 / -443 | -366 / -400 |
| K_vco at 6.2 / 6.4 GHz, fallback (MHz/V) | -334 / -359 | -311 / -340 |
| oscillator pushing (MHz/V) | not measured | -47 |
| out_buffer pushing (ps/mV) | no output edges | -0.08 |
| well leakage, hardened / fallback (nA) | 0.23 / 0.23 | 22.3 / 4.6 |

Two failures were found and are listed in `signoff/pending`:

- At ss and -40 C `clk_out` stops toggling, so the buffer's pushing can't be measured and the bench exits there
  (`out_buffer_ss_cold`).
- At ss and -40 C the gain at 6.4 GHz reaches 443 MHz/V, over the 420 MHz/V that the phase margin was planned for
  (`vco_kvco_ss_cold`). The model was not run at this crossing.

## Pump

Not run at the crossings yet.

## PFD reset into the watchdog

The `pfd_reset` bench ran at both crossings (`signoff sim signoff/pll.toml pfd_reset --corner ss --at temp=-40`, and
the same at ff with `--at temp=125 --at vdd=1.14`). Its figures are in the table of the controller's note, beside the
three corners. At ss and -40 C its decks found no operating point, even with the pump left out, until every node was
given a 1e12 ohm shunt (`rshunt`). The pump bench's own decks carry the same cells and were not tried there.
