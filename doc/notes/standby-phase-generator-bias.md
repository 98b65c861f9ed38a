# Phase generator bias at -201 V in standby

## Symptom

The standby operating point of the whole IP at tt drew 6.15 mA from `vdd` (standby bench, schematic, signoff setup). The phase generator's clock common mode sat at -201 V and the top of its divider at -141 V, and 6.1 mA flowed through the pfet that cuts the divider. The bench printed no undefined output, since the four phases and DIV still sat at their rails.

## Cause

In standby the pfet at the divider's top is off, so `clock_cm`, both clock nodes and the divider's top hang from xhigh_po resistors alone. The resistor model's voltage terms admit a solution at hundreds of volts, and the operating point found it. A 0.42 um pull-down on `clock_cm` alone gave a correct solution in one deck, while the bench's own deck then put `clock_cm` at +18 V and the divider's top at -112 V. The same solution is the starting point of every bench that wakes the IP from standby.

## Fix

A 1 um nfet on `clock_cm` and another on the divider's top, both driven by the local inverse of `en`, hold them at vss in standby. While the divider runs they are off and add only their drain junctions.

The standby bench now solves the operating point three times, plainly and with every state node started high and then low, and counts the state nodes whose level differs by more than a tenth of the supply. Before the fix it found the 13 nodes of the phase generator's bias network (+18 V plainly, 0 V from both nodesets). After it none of the 548 state nodes differed at tt, and `vdd` drew 0.034 uA.
