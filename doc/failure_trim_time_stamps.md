# Trim search stopped by repeated time stamps

## What was seen

In the schematic run named in the results (`signoff sim signoff/ocaqps.toml ... trim --schematic --samples 0 -j 1` on commit b62da9e) the trim search at tt stopped with "fit_code13.txt: time does not increase". Row 2374 of that table repeats the time 3.61645220e-05 s of the row before it. The CI run of the same commit, on the extracted core, completed the search (code 11, trim_tt met).

## Cause

wrdata prints time with nine significant digits. ngspice took two steps about 1e-15 s apart near a clock edge, which print as the same number, and the table check rejects any time that does not increase.

## Fix

Every deck that writes a table for the measurement (the benches' wrdata lines and the trim search's fit decks) now sets numdgt to 15 before it writes, so steps a femtosecond apart print as different times. The record check is unchanged: a time that repeats or runs backwards still fails the table.
