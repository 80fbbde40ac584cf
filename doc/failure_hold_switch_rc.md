# Hold switch too slow at the top of the swing

## What was seen
The first sample-and-hold switch was a transmission gate of 5 um nfet_01v8_lvt and 5 um pfet_01v8_lvt. Its track time constant with the 1 pF hold capacitor was 2.0 ns at mid-rail and 3.05 ns at vcm + 0.2 V at ss_cold, which is past the 3 ns budget.

## Cause
At 1.62 V and 0 C, with the input at 1.01 V, the NMOS has 0.61 V of gate drive less its body-raised threshold and is nearly off. The PMOS carries the current alone, and at 0.35 um length and 5 um width it is too weak.

## Fix
The PMOS is now 12 um and the NMOS 6 um, with half-size dummies of each type on the hold side. The worst time constant at ss_cold is 1.39 ns with the comparator input attached, and the pedestal stays below 0.25 mV at DC and 0.53 mV on a 200 mV peak sine at every corner.

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.
