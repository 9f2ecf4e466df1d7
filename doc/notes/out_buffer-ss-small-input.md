# out_buffer: first stage without gain at ss with a small input

## Cause
Seen in the schematic run of the duty bench at ss (125 °C, 1.14 V), 6.4 GHz, 0.35 V amplitude, with a 3/6 um first stage behind a 54 fF coupling capacitor. The first stage had a gain of about one, the output swung from 0.14 to 0.83 V, and the duty cycles of clk_out and clk_out_b were 44% and 69%. At 125 °C and 1.14 V a stage this small has too little gain-bandwidth for the attenuated input.

## Fix
The first stage was raised to 5/10 um behind a 120 fF capacitor, which passes 85% of the input swing. This is the largest first stage that keeps the input capacitance under 20 fF at ff. At ss with 0.35 V the duty cycle is now 51.9%, although the output swing stays short of the rails (see the report).
