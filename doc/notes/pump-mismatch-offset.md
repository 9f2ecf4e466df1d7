# Static phase error spread with mismatch exceeds 20 ps

This came from a schematic run of the near-lock pump bench with the mismatch models at tt, 20 seeds, vtune held at 0.6 V, with ref and fb driven through 50 ohm so that no bench buffer adds its own mismatch. The net charge a cycle, read as phase error at 400 uA, had a mean of 4.4 ps and a standard deviation of 6.5 ps, so the mean plus three sigma reaches 24 ps against the 20 ps limit of the specification. Two seeds first read about 400 ps because their operating point started the PFD with `dn` high; rerun with the window moved to 100 ns they gave 21 ps and 9 ps, and those values are the ones used.

## Cause

Most of the spread is timing. A run of the PFD alone over the same seeds gave a standard deviation of 4.5 ps in the difference of the `up` and `dn` widths, which comes from the small devices inside the kit flip-flops and output inverters. The rest comes from the minimum-size devices that set the slow closing edge of each output switch in the pump drivers, whose threshold spread moves the end of each current pulse.

## Fix

Not fixed in this round, and listed as unmet. The next step is to give the slow-edge driver devices four times the area (for example 1 um by 0.26 um) and rebalance the nominal offset that this shifts by about 16 ps, then to rerun the 20 seeds. The PFD part can only shrink with a larger kit flip-flop or by trimming.
