# Co-simulated logic ignored reset until the first clock edge

## Cause

Verilator is two-state and starts every input at 0. The co-simulation vector therefore begins with rst_n already low, so the `negedge rst_n` of the reset synchroniser never fires at time zero. The flops only take their reset values when the first clk edge arrives with rst_n still low.

## What was seen

In the d_cosim testbench with rst_n held low from time zero, code read 0 at 100 ns instead of the reset code 16 (code4 at 0 V). It changed to 16 only at the first clk edge, 1.57 us later. During that quadrant the bank would have been driven to its smallest capacitance. Icarus did not show the fault, because its inputs start at X and the step from X to 0 counts as a falling edge.

## Fix

The library is now built with Verilator's `--x-initial-edge` (set in rtl/cosim.mk), which makes the first value of a signal count as an edge, as event-driven simulators do. With the same testbench, code4 reads the supply voltage (code 16) at 100 ns at tt, ss_cold and ff_hot. The RTL was not changed.

These figures come from `signoff sim` runs of a scratch d_cosim deck at tt, ss_cold and ff_hot. The deck is not committed.
