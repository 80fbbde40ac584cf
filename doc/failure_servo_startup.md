# DC servo: start-up and late references settle too slowly

## What was seen

With the servo in, the start-up testbench (supply ramp of 10 us, references 2 us behind it, no
excitation) no longer settled inside its record at tt and ss_cold. vout rose to about +120 mV from
vcm at 24 us, fell to -16 mV (tt) and -18 mV (ss_cold) by 39 us, and then crept back with a time
constant of about 10 us, still 0.5 and 4.2 mV out at 54 us. ff_hot settled, at 21.5 us after the ramp
(limit 50 us). The record was lengthened from 30 to 45 us after the ramp, the most that stays inside
the fast phase, and the measurement still found the output moving at its end.

The recovery testbench showed the same shape after late references: +175 mV at 25 us, then a decay
that was still 10 mV (tt) and 17 mV (ss_cold) out at 40 us, and a settling time of 22.0 and 23.6 us
against 15 us allowed after the references arrive.

## Cause

We saved vint, vf, vz and vx2 in scratch copies of the start-up and recovery testbenches (commit
70b8454, schematic) and ran the start-up copy once more with the injector's output taken off z2.

- The +127 mV step at 22 to 24 us is the core's own start. It is the same to a tenth of a mV without
  the servo, and the core alone is back at +8 mV by 30 us.
- With the servo, the integrator takes in that transient and vint swings from +55 to -44 mV. The
  40 kHz input filter makes this worse, because it spreads the transient over about 8 us and keeps
  the sense pair out of its clipping, so more of the transient is integrated. The undershoot that
  follows (-16 mV at tt) then decays with the fast loop's small-signal time constant, about 9.5 us
  without the excitation (unity near 16.7 kHz).
- With late references, vcm sits at 0 V for 10 us after ibias is up. The sense pair works against
  a dead core, and vint winds up to +195 mV before vcm arrives. That wind-up, not the core, set most
  of the +127 mV peak in the recovery run and the 22 us settling.

The fast tail alone cannot fix this. A larger tail integrates more of the transient and recovers
faster, and the two cancel (attempt 3 below).

## Attempts

All runs are `signoff sim signoff/ocaqps.toml BENCH --corner C --samples 0 -j 1` on the schematic,
or scratch copies of the recovery and step testbenches on the same netlists, on the working tree
between commit 70b8454 and the fix.

| attempt | recovery, late references (us) | start-up (us) | fast tau, excitation (us) | slow unity, excitation (Hz) |
|---|---|---|---|---|
| as built, 500 kohm filter | 22.0 tt, 23.6 ss_cold | moving at the end, tt and ss_cold | 6.7 tt, 12.6 ss_cold | 654 tt, 467 ss_cold |
| 1: bias cascode on vcm | 22.0 tt (wind-up gone, undershoot -24 mV) | unchanged | not run | not run |
| 2: 1 plus a 250 kohm filter | 16.4 tt, 19.0 ss_cold | 27.7 tt, 31.1 ss_cold, 21.5 ff_hot | 9.75 tt, 11.5 ss_cold | 501 tt, 376 ss_cold |
| 3: 2 plus a fast tail 1.5 times wider | 16.7 tt (undershoot -27.6 mV) | not run | not run | not run |
| 4: 1 plus a 125 kohm filter | 13.3 tt, 15.75 ss_cold | 21.5 tt, 27.7 ss_cold, 21.5 ff_hot | 15.3 tt, 17.0 ss_cold, 14.5 ff_hot | 345 tt, 263 ss_cold, 451 ff_hot |
| 5: 4 with the fast tail 2.5 um wide, not 4 um | 9.47 ss_cold, 7.88 ff_hot | 21.5 tt, 21.5 ss_cold | 20.3 tt, 23.1 ss_cold (misses 20) | 345 tt, 263 ss_cold |
| 6: 4 with the fast tail 3 um wide (kept) | 12.29 tt, 13.34 ss_cold, 9.96 ff_hot | 21.5 tt, 21.5 ss_cold | 17.4 tt, 19.5 ss_cold, 16.4 ff_hot | 345 tt, 263 ss_cold, 451 ff_hot |

Attempts 5 and 6 are `signoff sim signoff/ocaqps.toml recovery` (and servo_step, startup) with
`--samples 0`, on scratch copies of commit ff48466 with only the fast tail changed. A narrower fast
tail integrates less of the core's own start, so less is left to unwind, while a wider one (attempt
3) soaks up more of it. The input dip recovers in 6.7 us in every attempt.

In attempt 2 the first check frame read 16.1 mV at tt and 12.1 mV at ss_cold. The fast loop had
settled to -2.2 mV (tt) in the period before the switch, so the rest is the step at the frame edge
that also moves the bank to code 0.

## Fix

- A cascode in the servo's bias branch has its gate on vcm, so the servo's tails stay off until vcm
  arrives and the integrator no longer winds up against a dead core.
- The input filter is cut to 125 kohm and 8 pF, with its pole at 159 kHz. The pair sees the
  excitation at 0.7 of its level.
- The fast tail is 3 um wide rather than 4 um (attempt 6), which brings late references to 13.3 us
  at ss_cold. The fast time constant with the excitation, 19.5 us at ss_cold, sits just inside the
  servo_fast_tau row's 20 us, so this speed has little room left either way.

## What is left

The first check frame read 19.6 mV (tt) and 15.5 mV (ss_cold) from vcm in attempt 4, worse than the
16.5 and 14.2 mV before, because the fast loop with the excitation is slower (5.1 mV out at tt before
the switch). About 14 mV of it is the step at the frame edge that moves the bank to code 0. The
figures over mismatch are those of the CI run named in the results page.

## Over mismatch

In the CI run of commit 1f6cdfd, mismatch sample 5 at tt was still 10 mV from vcm and moving when the
start-up record ended, 45 us after the ramp. The fast phase had ended at about 42 us after the ramp,
and from there the slow loop removes the rest over milliseconds, so the output holds at its level
and the record must run past the switch to find it. The record now runs 70 us past the ramp.
`signoff sim signoff/ocaqps.toml startup --corner tt --samples 6 -j 7` (commit after 1f6cdfd) reads
21.6 us on nominal devices and 23.0 to 34.0 us over samples 1 to 6, with sample 5 at 34.0 us and a
settled level of -13.1 mV. The other corners and samples are in the results page's CI run.

Late references fare worse over mismatch. In the same CI run the recovery testbench read 9.46 to
28.34 us from the references' arrival over the first 46 samples of tt, ss_cold and ff_hot, against the
late_references row's 15 us; the worst are the samples with the largest raw offsets (28.3 us at
ss_cold sample 17, whose raw offset is about -97 mV). The fast loop removes a large offset with its
17 to 20 us time constant, which no sizing tried here brings inside 15 us without breaking the fast
time constant's own row or the start-up. The dip's recovery, 6.68 to 6.69 us, is unaffected. Not yet
mended: the ways left are a shorter fast time constant for large errors only (a sense stage whose
current grows with the error), or an offset that the servo need not remove at start-up (a trimmed
Z2 sink).
