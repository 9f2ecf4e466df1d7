# Start-up gm is below 2.5 times the tank loss in the low bands and at ss

This came from schematic AC runs of the oscillator at its balanced operating point (codes 0 to 15, vtune 0.3, 0.6 and 0.9 V, tt, ss and ff), where the tank loss is the real part of the differential admittance with the pair's negative conductance taken back out.

## Cause

The coil alone has a parallel loss of 3.8 mS (differential) at 6.3 GHz and 4.6 mS at 5.75 GHz, because its series resistance is fixed. The bank switches, the pair's output conductance and the varactor add another 1.0 to 1.5 mS. With 2 mA in each device, the pair's gm is 23.8 mS at tt and only 20.6 mS at ss (125 °C), and the negative conductance it shows the tank is half of that. Widening the pair raises gm only slowly in this region and costs swing (see the note on the differential swing), and the bank switches are already near their best width.

## Fix

None within the 4 mA tail. The ratio of gm/2 to the tank loss is 2.1 to 2.9 at tt, 1.7 to 2.4 at ss and 2.5 to 3.3 at ff, lowest in band 15. In the bands that hold 6.2 and 6.4 GHz it is 2.3 to 2.5 at tt and 2.0 to 2.1 at ss. Every band starts and settles at every corner in the transient runs, including the slow-cold and fast-hot crossings. Reaching 2.5 everywhere would need about 25% more tail current or a complementary pair.
