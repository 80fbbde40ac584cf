# Split resistors gained their head resistance

## What was seen
With R1 drawn as 16 straight units of 24.3 um in series, the core's own testbench gave 98.42 degrees of lag at tt on the extracted core against 94.00 degrees on the schematic (`signoff sim` of the core bench on a scratch configuration with the DDCC2 design of that time, extracted and `--schematic`, both without wire loads). Removing every extracted wiring capacitor from the netlist took back only 1.7 degrees of the difference.

## Cause
The kit's res_high_po model adds a head resistance of about 220 ohm and 0.25 um of body length at each device. The schematic's R1 is one device, so every further unit in the layout adds about 280 ohm, and LVS does not see it because it compares the summed length. Fifteen extra units made R1 about 4.6 % larger than the schematic's. The compensation, degeneration and reference resistors, split into 2 to 10 units, were off in the same way by 3 to 7 %.

## Fix
R1 is now three straight units turned along the row (0.6 % above the schematic), DDCC1's compensation resistor and DDCC2's reference resistor are one unit each, DDCC2's compensation resistor is two turned units, and its degeneration resistors two units each (1.7 %). The same testbench then gave 96.08 degrees against 94.00. A schematic that lists a resistor as the units the layout draws, as R2 and R3 already are, would remove the rest.
