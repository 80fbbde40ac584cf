# DC servo step testbench: the excitation's own start read as a slow loop

## What was seen

The first step testbench started the 159 kHz sine at t = 0 from the operating point and stepped the
input's DC level by 3 mV at period 3. The fast loop was read against the period mean just before the
step, and still held 41 % of the step after 13 periods, which would be a time constant near 90 us
(tt, schematic). The loop's AC test gave a crossover of 8.8 kHz, about 18 us.

## Cause

The sine's first period carries a 33 mV mean at vout from the all-pass's start transient, and the
servo integrates it. The period means before the step were -8 mV and still moving, so the baseline
was not settled and the ratio never crossed 1/e.

## Fix

Each speed now has a twin copy of the chain without the step, and the step response is taken as the
difference of the two period means. The same run then reads an effective time constant of 17 us for
the fast loop with the excitation on, in line with the AC crossover compressed by the signal at the
sense pair.
