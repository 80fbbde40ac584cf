# Code range short of 90 degrees at ff_hot

## Cause

The plan gave the bank's 7.5 to 13.5 pF span (a ratio of 1.80) about 9 % to spare against the RC spread
between ss_cold and ff_hot. Two things ate it. About 0.35 pF of DDCC input and output capacitance sits
on vc beside the bank, and the DDCCs' extra lag moves between corners. A fit of lag = E + 2 atan(k C)
to codes 0, 16 and 31 of each corner gave E = 12.5 degrees at ss_cold, 11.1 at tt and 10.2 at
ff_hot, where the plan expected about 4 degrees. The X2 loop reaches 12 to 13 MHz, not 40 MHz.

## What was seen

With the first full chain, the sweep bench read 86.98 degrees at code 0 at ss_cold and 88.47 degrees
at code 31 at ff_hot, so trim_range_high was missed at ff_hot by 1.5 degrees. Centring R1 alone could
only have split the 1.5 degrees of total margin, about 0.8 degrees each side.

## Fix

As the plan allows, we widened the span with a lower fixed part. The fixed part is now eight 0.75 pF
units (6.0 pF) instead of ten, so the bank spans 6.0 to 12.0 pF at tt, a ratio of 2.0 (1.93 with the
0.35 pF on vc). The five binary units are unchanged. From the same fit, margins are equal at both ends
with R1 1.25 times longer, 288.4 squares (about 94 kohm at tt) instead of 230.5. The sweep bench now
reads 85.51 degrees at code 0 at ss_cold and 93.68 degrees at code 31 at ff_hot (schematic,
`signoff sim signoff/ocaqps.toml sweep`), so both ends cross 90 degrees with 3.7 degrees or more to
spare. The trim search picks code 12 at tt.

This is a departure from the bank in the specification, which the datasheet states. The price is a
larger code step at the low end: about 1.7 degrees at code 0 at ss_cold, against the 1.5 degrees of
the phase budget. The centred code step of the calibration logic is the way back.
