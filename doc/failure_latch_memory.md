# Comparator decision followed the previous decision

## What was seen
The first comparator drew its SR output latch as two cross-coupled NAND gates driven straight from the StrongARM outputs. At ss_cold, a +2 mV input (preamp output +16 mV) strobed right after a -20 mV decision gave the wrong answer. Both latch outputs fell together at first, and the side that should have stayed high lost the race by about 60 mV.

## Cause
The NAND input seen by each latch output had a different gate capacitance depending on the SR state. The NMOS under the input that was on had its stack conducting and looked like a full inversion-layer gate, while the other NMOS had a floating source. The few femtofarads of difference on nodes of about 10 fF acted as an offset of several tens of millivolts at the latch, which was larger than the preamp output, and it always favoured the previous decision.

## Fix
Each StrongARM output now drives one small inverter of its own. Both inverters are in the same state at every strobe (both inputs precharged high), so the latch nodes see equal loads. The inverters feed a NOR SR latch, and a dummy inverter on q balances the output inverter on qb. With this change the same sequence decides correctly at every corner. The threshold found by an offset search that starts from a -30 mV or a +30 mV decision differs by at most 0.08 mV (ss_cold, final sizes).

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.
