# out_buffer: CML front end too weak within the power budget

## Cause
Seen in the schematic runs of the duty bench at tt, ss and ff, 6.4 GHz, on a variant with an AC-coupled NMOS pair, 310 ohm rppd loads and an rppd tail ahead of the self-biased inverter and the output stage. The aim was a front end whose delay does not depend on vdda. At 3.3 mW the pair delivered only 0.28 V peak on each side at 6.4 GHz. With 0.35 V input the outputs missed the 20% and 80% levels at tt, and at ss they swung only between 0.12 and 0.69 V with a duty cycle of 25 to 30%. The loads must be a few hundred ohms to drive the next stage's capacitance at 6.4 GHz, so a usable swing needs several milliamperes.

## Fix
The CML front end was dropped in favour of the self-biased inverter chain, which meets the duty cycle at every corner with less than 4.5 mW at tt.

The CML front end came back to cure the failure at ss and -40 C. With 1.2 kohm loads and a 1.5 mA tail it gives 0.6
to 0.7 V per side, and its first inverter's gates are biased apart so that the stage conducts at every corner (note
out_buffer-first-stage-bias).
