# Calibrate record one period short of cal_done

## What was seen

With the successive-approximation logic in place, `signoff sim signoff/ocaqps.toml calibrate --corner tt -j 2` (extracted apf_core, the other blocks schematic) gave no lag. The measurement stopped with "cal_done rose at 150.9 us, less than a period before the fitted periods". The bank went through code 16, the check frames at 0 and 31, the trial codes 16, 8, 12, 10, 11 and 11 with the half unit, and ended at code 12 with cal_err low.

## Cause

The deck runs 27 periods and fits the last two, and the measurement wants cal_done at least one period before them, so by period 24. The deck assumed that cal_done rises at period 23. Reset is released at 315 degrees of the first period, and the reset synchroniser lets go only after the 0 and 90 degree edges, so the first frame edge falls at period 2. cal_done follows 22 periods later, at period 24.0 (145.4 us after the release), which is the margin's very edge.

## Fix

The record must run to 28 periods, in the deck's stop time and in the post's --stop-periods. A scratch copy of the deck with a 28-period record (build/, not committed) gave cal_done high, cal_err low, code 12, done_us 145.44 and lag_deg 90.171 at tt with the same command. The deck and the post now run 28 periods.
