# A complementary pair ran out of headroom at 1.14 V

This came from scratch runs of the vco bench's own functions (`startup_margin` and `sweep_mode` in benches/vco.py,
bands 0, 8 and 15 at 0.25 V, vdd/2 and vdd - 0.25 V of vtune, hardened mode, schematic) at tt, ss and ff, with the
coil's top-metal temperature coefficient in place. It was the second attempt on the start-up ratio and swing rows,
after the 12 mA source of note vco-twelve-milliamp-source.

## What was built

- The 4 mA PMOS source (768/0.6 um) fed a PMOS pair (240 um each, bulk on the source's drain), and the 160 um NMOS
  pair stayed below it.
- The coil's centre tap was left off the core, so the tank's common mode was set by the two pairs.
- The loss copy in the admittance deck followed the coil's own centre tap.
- The band plan was not recentred. The PMOS pair moved band 0 from about 6.9 GHz to 5.84 GHz at tt, which adds
  about 0.35 pF of differential capacitance. The 0.5 pF fixed capacitor could take back almost all of it, so the
  PMOS pair was already near the widest that the band plan allows.

## Figures

| Corner | Least start-up ratio (band, vtune) | Swing, least / largest, peak differential | Source drain at the balanced point |
|---|---|---|---|
| tt | 2.90 (15, 0.95 V) | 0.88 / 0.98 V | 1.066 V |
| ss | 1.50 (15, 0.89 V) | 0.65 / 0.82 V | 1.034 V |
| ff | 5.08 (15, 1.01 V) | 1.02 / 1.09 V | 1.052 V |

The swing at ff stayed near 1.1 V, so the supply does bound it as expected. The ss row misses both project rows.

## Cause

- The two pairs stack a gate-source voltage of each type between the source's drain and vss. At the balanced point
  that took 1.03 to 1.07 V, which left the source 0.11 V at ss and 0.13 V at tt, deep in triode. The source then
  gives less than its 4 mA at ss, and the gm at start-up falls with it.
- Under oscillation the source's drain settled near 0.94 V at tt and ss. Each tank node is clamped between about
  vss and that node, so the peak differential swing cannot pass it by much. At 1.14 V with a source in saturation
  the swing is bounded near 0.9 V whatever the current.
- Wider pairs would lower the stacked voltage only slowly and would add capacitance that the band plan no longer has.
  A wider or shorter source that sits in triode would let the supply ripple through to the tank current.

## Fix

None. The core went back to the top-fed NMOS pair on the 4 mA source. The enable pull-up on vbp and the coil's
temperature coefficient were kept (note vco-tail-gate-enable).

A source current that rises with temperature was the next option, but the kit's passives work against it at the
corners. The only strong temperature coefficient on hand is rhigh's (-2300 ppm/K), and a current set by a voltage
over rhigh falls at ss because slow passives raise rhigh's sheet resistance by 25%. The top-fed pair needs about
1.5 times more current at ss than at ff (12 mA for 1 V at ss against about 7.5 mA for 1.5 V at ff, from the 12 mA
figures), which such a source does not give. An amplitude loop that sets the source from the tank's swing would
follow the coil's loss at every corner. It was not built.
