# Fallback tail gate was driven through the enable switch

This came from the design review of `vco_core` and was measured with the vco bench's bias test
(`bypass_resistance` in benches/vco.py, fallback mode, schematic) at tt, ss, ff and ss at 1.14 V and -40 C, with the
test current moved from vbp to the current source's gate (`xcore.gate`).

## Cause

The bias filter's bypass makes vbp a low-impedance node in fallback mode, but the 4 mA source's gate hung on vbp
through one sg13_lv_nmos pass switch. With vbp at 0.5 to 0.65 V its gate drive is the supply less vbp, which comes
close to the threshold at ss and -40 C. The gate therefore saw more than the 1 kohm that the bypass was built for.

| Corner | At vbp | At the source gate, enable switch |
|---|---|---|
| tt | 663 ohm | 1627 ohm |
| ss | 714 ohm | 1562 ohm |
| ff | 585 ohm | 1890 ohm |
| ss, 1.14 V, -40 C | 815 ohm | 2114 ohm |

## Fix

The pass switch is gone. The source gate is vbp itself, and the enable is a 16 um sg13_lv_pmos pull-up from vdda to
vbp that turns the source off while `en` is low. In fallback mode the pull-up also carries the reference diode's
0.5 mA through the bypass, which leaves the off source with less than 0.1 V of gate drive. The bench now injects
its test current at the source gate and prints `tail_gate_source_ohm`, which the project row
`tail_gate_source_fallback` holds below 1 kohm.

The 12 mA source (note vco-startup-margin) then came with a bias diode of half the current density, which lifts
vbp and starves the bypass's NMOS. The vco bench read 1098 ohm at ss and the crossings run 2491 ohm in slow_cold
(`tail_gate_source_ohm`). Both halves of the bypass were widened four times, to 64 um and 32 um. The figures below
come from the bench's own `bypass_resistance` run by hand at each corner and crossing after that change. The whole
vco bench was not run again with it.

| Corner | Source gate, fallback |
|---|---|
| tt | 376 ohm |
| ss | 461 ohm |
| ff | 285 ohm |
| slow_cold (ss, 1.14 V, -40 C) | 682 ohm |
| fast_hot_low (ff, 1.14 V, 125 C) | 332 ohm |
| slow_fast_passives | 459 ohm |
| fast_slow_passives | 285 ohm |

## Taken out and put back

The 12 mA source, its bias filter and its enable were taken out after the whole sign-off run of commit 480d58b,
where the ripple row failed at tt and the model's bias run failed at ff (note vco-twelve-milliamp-source). The
table above describes that design.

The pull-up enable then came back alone on the 4 mA source, whose bias diode runs at the old density, so the bypass
kept its 16 um and 8 um halves. The vco bench (`signoff sim signoff/pll.toml vco --corner tt`, then ss and ff, and
`python3 benches/crossings.py --benches vco` at the four crossings, schematic) gave these figures.

| Corner | Source gate, fallback |
|---|---|
| tt | 663 ohm |
| ss | 714 ohm |
| ff | 585 ohm |
| slow_cold (ss, 1.14 V, -40 C) | 815 ohm |
| fast_hot_low (ff, 1.14 V, 125 C) | 590 ohm |
| slow_fast_passives | 713 ohm |
| fast_slow_passives | 586 ohm |

The resistance at the source gate is now the one at vbp. The model bench put the oscillator's pushing at 20 MHz at
8.4 MHz/V at tt (24 MHz/V with the enable switch) and 66.5 MHz/V at ff, with 2.35 and 2.51 ps of ripple jitter
(`signoff sim signoff/pll.toml model --corner tt`, then ff).
