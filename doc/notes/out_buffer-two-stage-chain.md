# out_buffer: two-stage chain fails at ss with a small input

## Cause
Seen in the schematic runs of the duty bench at ss (125 °C, 1.14 V) and ff (-40 °C, 1.26 V), 6.4 GHz, on a chain of one self-biased inverter and one output inverter. This chain met the supply pushing budget at tt (-37 and -58 fs/mV on the rising and falling edges). The variants that kept the input capacitance under 20 fF at ff left the output at ss with 0.35 V amplitude swinging only from 0.2 to 0.9 V, and a small change of the first stage's P/N ratio moved the duty cycle from 39% to 67%. A single self-biased stage has a gain near one at 6.4 GHz at ss, so the output inverter sees a partial swing.

## Fix
The block keeps three stages. The price is an edge delay of 87 ps at tt and supply pushing above budget, which is described in its own note.
