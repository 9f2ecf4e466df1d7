# KLU stopped every whole-loop run of the sign-off

This came from the whole sign-off run on a clean clone (`bash .ci/run`), in which every corner's first whole-loop open
run of the loop bench failed, after KLU had been chosen for the loop bench's decks.

## Cause

With KLU, ngspice prints "Warning: singular matrix: check node vtune" during the gmin steps of the operating point,
because vtune is held by `.ic` and the pump is off, and then finds the operating point by source stepping. The
bench's run wrapper counts any "singular matrix" text as a failed run, so each run was voided. A comparison of KLU
with the default solver over 6 ns at tt had shown the same edges, but it was run outside the wrapper and its log was
not read.

## Fix

The loop bench uses the default solver again, as every other bench does. The wrapper's failure texts are kept.
