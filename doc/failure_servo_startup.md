# DC servo: start-up and late references settle too slowly

## What was seen

With the servo in, the start-up testbench (supply ramp of 10 us, references 2 us behind it, no
excitation) no longer settles inside its record at tt and ss_cold. vout rises to about +120 mV from
vcm at 24 us, falls to -16 mV (tt) and -18 mV (ss_cold) by 39 us, and then creeps back with a time
constant of about 10 us, still 0.5 and 4.2 mV out at 54 us. ff_hot settles, at 21.5 us after the ramp
(limit 50 us). The record was lengthened from 30 to 45 us after the ramp, the most that stays inside
the fast phase, and the measurement still finds the output moving at its end.

The recovery testbench shows the same shape after late references: +175 mV at 25 us, then a decay
that is still 10 mV (tt) and 17 mV (ss_cold) out at 40 us, against 15 us allowed after the
references arrive. With the excitation on (late_check), the first check frame starts 14 to 17 mV from
vcm.

## Cause

A start-up run at tt with vint, vf, vz and ibias saved (a scratch copy of the testbench) shows the
sequence. From 14 to 20 us vout sits 21 mV below vcm while vint rises 4 mV/us, which is the fast loop
working normally. At 22 to 24 us vout jumps to +127 mV in about 2 us, with vx2 and vz moving together
and vint flat, so the jump is the core's own start (the chain without the servo settles 21.5 us after
the ramp, near the same time) and not the servo. The servo then pulls vout back with its fast
loop, undershoots to -16 mV (13 %, against 5 % for a 3 mV step) and creeps back with a time
constant of about 10 us, which is the fast loop's own (6.7 us at tt and 12.6 us at ss_cold in the step
testbench). At 54 us it still drifts 3.4 mV in 5 us, more than the measurement's quarter band.

An earlier guess was wind-up of the integrator before the references arrive, with the fast tail
slewing vint back. The saved vint stays within 60 mV of vcm through the start, and a run with the
fast tail three times larger left the start-up waveform almost unchanged at ss_cold, so it is not that.

## Fix

None yet. The fast loop must settle a 130 mV event within about 25 us, which needs an effective time
constant near 4 us at ss_cold instead of 12.6 us. That means a faster fast speed with the input
filter's pole moved up to keep the margin, and both speeds measured again.
