# Fast TSPC stage failed at the slow corner

Seen in schematic runs of the divider bench at ss, 7.2 GHz: counts of 40 and 42 with the first divide-by-3 stage, then 18 to 54 after the clock was fixed.

## Cause

The divide-by-3 stage first fed its NOR flip-flop from an inverter after the second flip-flop. That inverter delayed the input until the clock-low window had almost closed, so the stage sometimes divided by 4. After that was mended, the TSPC outputs still reached only 0.8 to 0.96 V within the 124 ps clock-high phase. The divide-by-5 stage clocked from that node, and the modulus gate fed by it, then failed. Wider output stages made it worse, because they loaded the precharged node.

## Fix

The inverter now sits on the input of the second flip-flop, so the NOR flip-flop sees both inputs straight from TSPC outputs. The divide-by-5 stage is clocked through static inverters, so its clock is full swing. The divider then counts exactly at ss, tt and ff for both values of s_sel.
