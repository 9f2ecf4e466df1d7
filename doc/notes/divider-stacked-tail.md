# Prescaler latches starved by a stacked tail source

Seen in a schematic run of the prescaler bench at tt, 7.2 GHz input, 0.5 V amplitude, with the first latch design.

## Cause

Each CML latch stacked a mirrored tail source, the clock pair and the data pair. With a threshold near 0.55 V and body effect on the data pair, the tail node sat at 0.11 to 0.15 V, so the tail device was in triode. Each latch drew about 0.45 mA of the intended 0.8 mA, the outputs swung 50 to 80 mV and the prescaler did not divide.

## Fix

The separate tail was removed. The clock transistors are now the current sources: the input is AC-coupled through cap_cmim and each clock gate is biased from the reference diode through rhigh, so each clock transistor mirrors the reference at its DC point. The data pair then has about 0.3 V more headroom and the latch swings 0.4 to 0.8 V at every corner.
