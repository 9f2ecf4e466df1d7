# Search watchdog trip times at the extreme wd periods

The plan said that gaps of about 65 ns or more trip the search watchdog. The four `search_watchdog_*` cases place
code 8 so that `wd` has a period T of 18.7 ns (6.85 GHz) or 22.3 ns (5.74 GHz), stop the reference after each of the
eight edges of a toggle period, with `wd` at two phases, and bring it back after a gap of 60 or 130 ns. Run with
`python3 benches/logic.py` (default parameters otherwise, no process corner).

| T | Gap | Runs that tripped | Trip after the last reference edge |
|---|---|---|---|
| 18.7 ns | 60 ns | 16 of 16 | 60.1 to 111.2 ns |
| 18.7 ns | 130 ns | 16 of 16 | 60.1 to 111.2 ns |
| 22.3 ns | 60 ns | 16 of 16 | 79.2 to 129.9 ns |
| 22.3 ns | 130 ns | 16 of 16 | 79.2 to 129.9 ns |

Every trip falls between 5T - 35 ns and 6T after the last reference edge, which the cases check. The gap also holds
back the next change of the toggle, so a 60 ns gap trips at both periods, and most of those trips come after the
reference has returned.

On a copy with extra gap lengths, gaps of 10, 15 and 20 ns never tripped in 16 runs at either period. A 30 ns gap
tripped in 8 of 16 runs at 18.7 ns and never at 22.3 ns, and a 40 ns gap in 16 of 16 and 8 of 16 runs. These extra
gap lengths are not bench cases.
