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

Not yet separated. The overshoot and the slow creep are larger and slower than the fast loop's own
step response (6.7 to 12.6 us with 3 to 7 % undershoot for a 3 mV step), so the loop is being driven
far outside its small-signal range. The likely part is wind-up: before the references and ibias
arrive the integrator runs to a rail, and the fast tail (0.25 uA into 10 pF) needs about 30 us to
bring vint back from a rail. A run with the fast tail three times larger left the start-up waveform
almost unchanged at ss_cold, so slew alone does not explain it.

## Fix

None yet. The next runs are a probe of vint, the tail node and z2 through the start-up, and a start
with the integrator held at vcm while reset is low (a switch in the servo, opened by servo_fast's
first edge), which bounds the wind-up without a clamp on vint.
