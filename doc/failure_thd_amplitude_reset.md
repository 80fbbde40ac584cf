# Distortion run missed 200 mV after an ngspice reset

## Cause

The first version of the distortion testbench fitted the gain in one transient, set the input
amplitude with `alterparam`, and ran a second transient after `reset`. The co-simulated sequencer
does not come back after a reset (see "Co-simulated logic stopped after an ngspice reset"), so the bank
read code 0 in the second transient instead of code 16. The gain at code 0 is lower, and the output
landed short of 200 mV.

## What was seen

At tt (schematic, `signoff sim signoff/ocaqps.toml thd --corner tt -j 2`) the second transient gave
191.5 mV peak at the output with and without the 60 mV shift of the output's DC level, against the
196 to 204 mV of the thd_peak row.

## Fix

The testbench now makes one transient of eight periods. It stops at the end of period 4, fits the
gain over periods 2 to 4 from the integrals of the output against a sine and a cosine, alters the
input source's amplitude at that zero of the sine and resumes. The last two periods are fitted by
the measurement script. The same run at tt then gave 200.02 mV peak and 0.506 % THD, and 200.04 and
200.00 mV with the output's DC level moved by -60 and +60 mV (0.719 % and 0.382 % THD).
