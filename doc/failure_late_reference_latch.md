# DDCC2 latches when the references arrive late or the input dips

## What was seen

The recovery testbench starts from zero supplies, brings vcm and the input's DC level in 10 us after
the supply (20 to 22 us), and then lowers the input's DC level by 40 mV from 42 to 47 us. Over 20
mismatch samples of the schematic (`signoff sim signoff/ocaqps.toml recovery --corner tt,ss_cold,ff_hot -j 2`),
with no nodeset anywhere:

| corner | latched before the dip | recovered from late references, latched after the dip | clean |
|---|---|---|---|
| tt | 10 | 4 | 6 |
| ss_cold | 13 | 2 | 5 |
| ff_hot | 0 | 0 | 20 |

A latched sample holds vout 540 to 720 mV below vcm. Several samples leave the state on their own
after about 10 us and then fall back into it, so the settled level is never reached in the record.
The nominal devices at tt latch for about 10 us after the references arrive and for about 11 us
after the dip, and fail the same way. The ordinary start-up, with the references 2 us behind a
10 us supply ramp, settled in every one of the 60 samples (8.9 to 9.8 us).

## Cause

This was DDCC2's low latched state: with vx2 and vz below the turn-on of the Y3/X pair, the drivers
hold both nodes near 0.7 V below vcm and the loops are dead.

## Fix

The testbenches were left as they are, so the late_references and input_dip rows fail on the state.
DDCC2 was then reworked to have a single DC state (a P pair takes over the Y3/X comparison near the
bottom rail, and the X2 stage limits on current). On the reworked circuits the same runs recover in
every one of the 60 samples: 4.3 to 9.5 us after the late references and 3.2 to 4.7 us after the
dip, with vout settling 101 mV below to 71 mV above vcm (same command, schematic).
