# DC servo: the injector held only half its tail current

## What was seen

With the slow loop holding an input DC offset of 15 mV (150 mV at vout without the servo), the
servo loop testbench at tt left vout 67 mV above vcm with vint at the bottom rail, and 47 mV below
vcm for -15 mV. A DC sweep of the injector alone, vint stepped from vcm - 0.6 V to vcm + 0.6 V, gave
at most 0.62 uA of sink current against the 1 uA aim.

## Cause

Two things capped the current. The pair had a tail under each source and the degeneration resistor
between them, so the off side's tail had to reach the on side through the resistor, and it left
saturation once its source fell about 80 mV. The output sink (1/8 um at 0.25 V of overdrive) then
ran out of drain voltage below its cascode near 0.8 uA.

## Fix

One 1 uA tail with half the resistor in each source (so either side can take all of it), and the
sink mirror widened to 2/8 um. The sweep then reached -0.93 and +0.98 uA at tt, -0.73 and +0.94 uA
at ss_cold and -1.01 and +1.03 uA at ff_hot. At ss_cold the sink side still stops at 0.73 uA, which
holds 138 mV at the output.
