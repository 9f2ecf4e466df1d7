# Whole chain loses a third of its count at ss

Seen with `signoff sim signoff/pll.toml divider --corner ss` (whole-chain case `chain_6g4`, prescaler, counter and
`cal_count` from the oscillator's source at 0.35 V, 10 ns gate, schematic): the chain read 20 against 32.5, so
`divider.cal_count_error` was 12. The window cases of the same run read 1024 against 1024.5 and 1120 against 1120.5,
and the chain at tt read 33 against 32.5.

## Cause

In the chain `ckw` comes from the counter's NAND gate and swings fully, but it is high for 176 ps and low for 133 ps
of its 308 ps period at ss. The window cases clock `cal_count` from a kit buffer at 50% duty. The count's TSPC
toggle precharges and takes its next state while its clock is low, and its clock follows `ckw`, so it gets the
short phase. The watchdog's toggle runs on the opposite phase, and `wd` toggled in the same chain.

## What was tried

- The count's toggle on the falling edge of `ckw`, with `sync3` passed through a latch transparent while `phase`
  is high so that the gated clock is not cut. With a keeper on that latch the chain at ss lost its operating point
  (source stepping and the transient operating point failed). Without the keeper the chain at ss read 305 against
  32.5, and the window case with the keeper read 1022 against 1024.5. The change was taken out.

## Where the duty comes from

A later chain run at ss with the small input (0.15 V a side) measured each node of the clock path:

| Node | High, of 308 ps |
| --- | --- |
| prescaler output, differential | 155 ps |
| `ca`, the converter's output, at its mid level | 144 ps |
| `cb`, its first inverter | 184 ps |
| `ck` | 121 ps |
| `ckw` | 189 ps |

The converter's output swings only from 0.08 to 1.03 V with slow edges, and the trip of `cb`'s inverter lies above
its mid level, so the duty error is born there. At tt `ckw` was high for 154 ps. With `ckw` high for 189 ps the
count read 1 at ss.

## Trims of ckw that were tried

- `ckw` from `cb` through a 2 um and 0.5 um inverter. `ckw` was high 47% of the period at ss but 35% at tt and at
  ss and -40 C, where the clock taper in `cal_count` swallowed the short high phase and `wd` never rose.
- The same with a 1 um NMOS. `ckw` was high 74% at ss.
- An inverter on `ca` itself (1 um and 0.5 um). Its trip lies above `ca`'s mid level as well, and `ckw` was high
  81% at ss.
- `ckw` from `cb` through a 2 um and 0.6 um inverter, with the faster gated clock (note cal_count-gated-clock).
  `ckw` was high 39% at tt, 55 to 57% at ss, 44% at ss and -40 C and 43% at ff, and the chain read 32 at tt, ss and
  -40 C and ff but 30 at ss. It cost the divider five wrong periods of N = 31 at 6.6 GHz at ss, so it was taken out
  (note counter-ckw-trim).

## Where it stands

The counter is as it was, and `cal_count` has the faster gated clock (note cal_count-gated-clock). In the sign-off
run at ss the chain read 33 against 32.5 with `ckw` high for 61% of the period, but `wd` did not rise within the
chain's run, so its first stage still misses the short phase there. The sign-off runs of the divider bench
(`signoff sim signoff/pll.toml divider --corner tt`, then ss, ff and `--corner ss --at temp=-40`, schematic) gave:

| Corner | `ckw` high | Read, against 32.5 | `wd` high, `ckw` cycles | Chain's CPU time |
| --- | --- | --- | --- | --- |
| tt | 50% | 32 | 32.2 | 24 s |
| ss | 61% | 33 | no rise | 25 s |
| ss, -40 C | 57% | 32 | 32.3 | 19 s |
| ff | 50% | 32 | 32.1 | 42 s |

A split of the `ckw` gate's 4 um on `ck` (1.5 um PMOS, 2.5 um NMOS, and 2.5 um NMOS on `rst`) gave a longer low
phase, and scratch runs of the bench's chain deck gave (schematic):

| Corner | `ckw` high | Read, against 32.5 | `wd` high, `ckw` cycles |
| --- | --- | --- | --- |
| tt | 45% | 32 | 32.2 |
| ss | 53% | 33 | 32.2 |
| ss, -40 C | 49% | 32 | 32.3 |
| ff | 47% | 32 | 32.1 |

The divider bench at ss then counted every case, but at ff the divider's own operating point for N = 32 failed
(gmin and source stepping and the transient operating point, with and without the nodeset from N = 31), so the
split was taken out (note counter-ckw-trim). A 1 um and 3 um split left `ckw` high 41% at ss and 38% at ss and
-40 C, and the count read 0 at both. The duty moves with the corner, so any such gate is a trim. A duty that does
not depend on the corner needs both of `ckw`'s edges from the converters' fast pull-downs, which takes an SR latch
in the counter and was not tried.
