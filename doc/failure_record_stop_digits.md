# Stop-time check failed on ngspice's six-digit substitution

## Cause

The measurement script compares the end of each record with the testbench's stop time, so that a
run cut short gives no figure. The decks compute their stop time in the control block (for example
`let tstop = 6*period`) and pass it to `tran` as `$&tstop`, which ngspice substitutes with six
significant digits. The record therefore ends at 3.77358e-05 s instead of 6/159 kHz =
3.7735849e-05 s, 1.3 parts in a million early, and the first check, at one part in a million,
rejected a complete record.

The same rounding moved the saved start of the distortion testbench (tstart = 4 periods) 0.2 ns
past the start of the last two whole periods, so the fit window no longer fitted in the record.

## What was seen

`signoff sim signoff/ocaqps.toml thd --corner tt -j 2` exited with "record ends at 3.77358e-05 s,
the bench stops at 3.77358e-05 s" on every run, and then with "2 whole periods need 2.516e-05 to
3.774e-05 s".

## Fix

The check allows ten parts in a million, which is 0.4 ns at six periods and still far below any cut
that loses a sample. The distortion testbench saves from 3.5 periods.
