.subckt coil outp outn ct

* Ideal elements stand in here because the kit has no coil model. The series resistors carry the TopMetal2 sheet
* resistance temperature coefficient, 3800 ppm/K with no second-order term (SG13G2 Process Specification, section 2.13
* Resistances, Line Width Deltas, Temperature Coefficients), so Q holds at 27 C and falls when hot.
l1 outp mid1 0.3n  $ half of 0.6 nH
r1 mid1 ct 1.08 tc1=3.8e-3  $ Q of 11 at 6.3 GHz and 27 C
l2 ct mid2 0.3n  $ half of 0.6 nH
r2 mid2 outn 1.08 tc1=3.8e-3  $ Q of 11 at 6.3 GHz and 27 C
c1 outp ct 10f  $ winding capacitance estimate
c2 outn ct 10f  $ winding capacitance estimate

.ends coil
