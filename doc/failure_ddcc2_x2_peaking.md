# X2 loop's closed-loop peaking at ss_cold

The loop testbench's peaking figure reads 2.42 dB for DDCC2's X2 loop at ss_cold, against the
2 dB of the peaking_ddcc2 row, while the same run gives that loop 78.0 degrees of phase margin
(`signoff sim signoff/ocaqps.toml xloop --corner ss_cold,ff_hot -j 2`, extracted core, commit
0ad2d99). At tt and ff_hot the figure is 0.02 and 0.04 dB.

The loop gain crosses unity at 5.93 MHz with its phase at -102 degrees, but above the crossing it
falls only about 3 dB an octave. It is still -2.4 dB at 10 MHz and -4.4 dB at 15 MHz, where the
phase has reached -123 and -164 degrees, and it passes -180 degrees near 16.8 MHz at -5.6 dB. So
|1 + T| comes down to 0.46 at 15 MHz, and |T/(1 + T)| rises 2.4 dB above its low-frequency value
there. The margin at the crossing says nothing about it, because the loop stays near unity for
more than an octave past the crossing, and the gain margin of 5.6 dB is the real limit.

The row stays at 2 dB, the peaking of a two-pole loop at about 47 degrees. The fix belongs to
DDCC2's compensation, which must bring the gain down faster above the crossing (or move the second
pole group higher) at the slow corner, and then be read again at the crossings of the
specification's ranges. Not yet done.

## Trials of the compensation

On the redrawn core (commit f19cd53) the figure reads 2.84 dB at ss_cold. We then varied
DDCC2's Miller capacitor (xcc, a square MIM) and its nulling resistor (xrz, res_high_po 1.41 um
wide) on a scratch branch, one layout build and one `signoff sim signoff/ocaqps.toml xloop --corner
ss_cold,ff_hot -j 2` each, extracted core:

| xcc side (um) | xrz length (um) | pm2 ss_cold / ff_hot (deg) | wu2 ss_cold (MHz) | peaking2 ss_cold / ff_hot (dB) | Z2 margin ss_cold / ff_hot (dB) |
|---|---|---|---|---|---|
| 18 | 150 (as built) | 72.1 / 64.3 | 5.83 | 2.84 / 0.05 | 0.90 / 0.85 |
| 21 | 150 | 84.6 / 74.6 | 4.88 | 2.37 / 0.01 | 0.89 / 0.84 |
| 24 | 150 | 94.4 / 82.7 | 4.15 | 2.30 / 0.00 | 0.88 / 0.85 |
| 18 | 138 | 71.6 / 62.9 | 5.50 | 1.37 / 0.06 | 0.90 / 0.84 |
| 18 | 132 | 71.1 / 62.2 | 5.35 | 0.69 / 0.07 | 0.90 / 0.83 |
| 18 | 125 | 70.4 / 61.3 | 5.21 | 0.02 / 0.09 | 0.90 / 0.82 |
| 20 | 115 | 76.7 / 66.6 | 4.36 | 0.01 / 0.04 | 0.89 / 0.78 |
| 18 | 100 | 66.5 / 57.9 | 4.83 | 0.03 / 0.35 | 0.90 / 0.65 |

A larger capacitor leaves the peaking where it is: the nulling resistor sets it, since above the
zero 1/(Cc (Rz - 1/gm)) the loop gain stays flat until the next pole. A shorter resistor brings the
zero down and the peaking with it, at the cost of X2 bandwidth, which adds to the extra lag
(10 w / wu2, about 1.5 degrees more at xrz = 132 um). That moves the code range toward 90 degrees at
the hot crossing with high passives, where code 0 reads 85.4 degrees, so the crossings' code-range
rows over mismatch must be run with any such change.

## Later change

The 20 kohm degeneration of the X2 and Z2 sinks (failure note on THD over mismatch) lowered the X
stage's transconductance, and with it the zero's frequency. On the extracted core the figure reads
0.014 dB at ss_cold, 0.023 dB at tt and 0.046 dB at ff_hot, with pm2 of 74.0, 70.0 and 65.8 degrees
and wu2 of 5.0 to 5.1 MHz (`signoff sim signoff/ocaqps.toml xloop --corner ss_cold,tt,ff_hot -j 3`,
commit e0d96a2). Code 0 at ss_hot_passives_high then reads 86.98 degrees on nominal devices and
89.22 degrees at the mean plus 3 sigma of 20 samples, inside the crossing's row.
