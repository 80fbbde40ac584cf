# DC servo: a plain sense mirror gave a systematic offset

## What was seen

The first sense stage had a plain two-transistor mirror under its pair. With the injector's loop
nulled, the sense input settled 6.7 mV below vcm at tt (nominal devices, servo alone).

## Cause

In weak inversion at 2 nA a side, drain voltage moves the current. The mirror's diode sat at 0.31 V
while its output (vint) sat near vcm at 0.9 V, and the pair's two drains differed by the same 0.6 V,
so the two halves carried different currents at zero input.

## Fix

A cascode mirror of stacked diodes puts the diode side's drain near 0.7 V, close to vint, and holds
the mirror's lower devices at equal drain voltages. The residual at tt fell to 1.4 mV (servo alone).
It is 5 to 8 mV at ff_hot, where the diodes' drop falls further below vcm.
