# Watchdog's first stage moved onto the count's phase of ckw

Seen in the sign-off run of the divider bench at ss (whole-chain case `chain_6g4`, schematic): `wd` does not rise
within the chain's 28.5 ns run, while the count reads 33 against 32.5 (note cal_count-chain-duty). This is the third
attempt on it, after the two trims of the counter's `ckw` gate (note counter-ckw-trim).

## Cause

The counter's `ckw` is high for 61% of its 308 ps period at ss, and the four-inverter taper in `cal_count` adds
about 22 ps more at ss alone (125 C, 1.14 V), where each stage's slow edge lengthens the high phase: after the
taper `phase` and the count's `gated_b` are high for 68% and the watchdog's `wd_clock`, one inverter further and of
the opposite sense, for 29% (88 ps). The watchdog's TSPC toggle evaluates while `wd_clock` is high and loses
toggles in that time; the count's toggle evaluates in the long phase and precharges in the short one (87 ps), and
counts. At tt and ff the taper keeps the duty within 2% and at ss and -40 C `wd_clock` is high 46%, and `wd`
toggles there.

## What was tried

Scratch runs of the bench's chain deck (`chain_deck` in `benches/divider.py`, 0.15 V a side, gate at 6 ns,
schematic) with `cal_count` changed and every other block as it is. Read against 32.5; `wd` as its first high half
period in cycles of `ckw`; duty as the high share of the period at ss.

| Change | tt | ss | ff | ss, -40 C | `phase` / `gated_b` / `wd_clock` high at ss |
| --- | --- | --- | --- | --- | --- |
| none (the block as it is) | 32, wd 31.7 | 33, wd does not rise | 32, wd 31.6 | 32, wd 31.8 | 68 / 68 / 29% |
| `wd_clock` from a NAND of `phase` and `rst` and an inverter, sized as the gated clock's | 32 (sign-off run) | 31, wd 32.2 | not run | not run | 69 / 71 / 71% |
| the same NAND at half width (5 um on `phase`) | not run | 33, `wd` rises but does not fall | not run | not run | 67 / 66 / 79% |
| `wd_clock` from an inverter on `phase_b`, with a PMOS on `rst_b` in its pull-up and an NMOS on `rst_b` holding it low in reset | 32, wd 31.7 | 26, wd 31.7 | 32, wd 31.6 | 32, wd 31.8 | 72 / 76 / 69% |
| the same with a 4.5 um NMOS in `phase`'s inverter | 32, wd 31.7 | 30, `wd` does not fall | 32, wd 31.6 | 32, wd 31.8 | 66 / 64 / 74% |
| the same `wd_clock` from its own 1 um and 2 um inverter on `ckw` | 32, wd 31.7 | 0, the count stopped | 32, wd 31.6 | 32, wd 31.8 | no count / 72% |

On the count's phase the watchdog toggles at every corner that was run, but every change of the taper's load moved
the count at ss: 26, 30, 31 or 33 and once 0. In the runs that read 30 the gate itself was two cycles short (30
gated pulses against the 32 or 33 that the window holds), so the synchroniser, whose slaves settle while `phase` is
low, loses a cycle as well when that low phase shrinks to about 95 ps. Its flops were sized to settle within
156 ps.

## Where it stands

Every change was taken out and `cal_count` is as it was; `review_D4` stays pending after this third attempt. The
fault lies in `ckw`'s duty at ss, which the taper worsens, and not in the watchdog's stage: the count, the
synchroniser and the watchdog all work from the phases that a 50% `ckw` gives them (the window cases, at every
corner). A repair needs a `ckw` whose duty does not follow the corner, for example both of its edges from the
converters' fast pull-downs through an SR latch in the counter, or a taper whose stages are sized for equal edges
at ss. The count at ss reads 32 or 33 in the sign-off runs, but the table shows how little margin it has there; that is listed as
`calibration_chain_ss_margin`. At the `slow_fast_passives` crossing (`make crossings` on commit 2ec91b7), where `ckw`
is high 68% of its period, the chain read 0.
