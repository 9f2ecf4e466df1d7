# Well switches joined the well network and vtune during a mode change

This came from the review of the first closed loop (schematic of `vco_tune`, every corner), and is now covered by the
mode-change run of the vco bench (`signoff sim signoff/pll.toml vco --corner tt`, figure `mode_overlap_ps`).

## Cause

The hardened well return (`xm8n`, `xm8p`) and the fallback well tie (`xm9n`, `xm9p`) were driven straight from
`hard` and from one inverter's `hard_b`. When `hard` fell, the PMOS of the fallback tie turned on at once, while the
NMOS of the hardened return stayed on until `hard_b` rose, and the rising edge did the same the other way. For one
inverter delay the well network's 2 pF store and its divider were joined to the varactor node, so charge moved
between the loop filter and the well network at every mode change.

## Fix

Each path now has its own gate pair from a NAND and an inverter, and a path may turn on only when a slow
(0.5 um) inverter reports that the other path's NMOS gate has fallen. The NAND pair holds exactly one state for
each level of `hard`, so no start-up state leaves both paths on. The bench drives `hard` low and high again through
1 kohm with 50 ps edges and counts the time during which both paths have a gate within 0.3 V of its on rail. At tt, ss
and ff that time is zero, and at tt about 100 ps pass between one path turning off and the other turning on, in both directions.
