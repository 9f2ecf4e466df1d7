.subckt coil outp outn ct

* Ideal elements stand in here because the kit has no coil model.
l1 outp mid1 0.3n  $ half of 0.6 nH
r1 mid1 ct 1.08  $ Q of 11 at 6.3 GHz
l2 ct mid2 0.3n  $ half of 0.6 nH
r2 mid2 outn 1.08  $ Q of 11 at 6.3 GHz
c1 outp ct 10f  $ winding capacitance estimate
c2 outn ct 10f  $ winding capacitance estimate

.ends coil
