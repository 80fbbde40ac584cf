# Gain's mean less 3 sigma at the slow corner

## What was seen

The gain_ac testbench (small-signal gain at 159 kHz at the code that gives 90 degrees of lag, the code on pins and the detector at rest) read a mean of 19.10 dB and a sigma of 0.246 dB over 100 mismatch samples at ss_cold, so the mean less 3 sigma was 18.36 dB against the gain row's 18.5 dB (extracted core of commit 4be788d). At ff_hot the same bench read a mean of 20.05 dB and a sigma of 0.239 dB over 40 samples, so the mean plus 3 sigma was 20.77 dB.

## Cause

Two things, one in the mean and one in the spread.

- The chain's gain is K = 1/(1 - g) of the regenerative Z2 loop, with g = a R3/R2 near 0.9 at low frequency. At 159 kHz g lags by a few degrees (DDCC2's X-to-Z delay and R3 Cz against R2 Cx), and with 1 - g near 0.1 that lag lowers |K|. The lag grows with slower transistors and with larger R and C, so the nominal gain sat at 19.2 dB at ss_cold and 20.0 dB at ff_hot with R3/R2 = 9/10.
- The spread was mostly R3 against R2. One 1.41 by 7.86 um unit of res_high_po matches to 0.80 % (150 instances of the kit's mismatch models, tt), so nine units against ten gave 0.37 % on R3/R2, which K's tenfold gain on g turns into most of the 0.25 dB.

## Fix

- R2 and R3 are 21 and 19 equal units, so R3/R2 = 0.905 and K = 10.5 for a copy gain a of 1. That raises the gain by about 0.4 dB at every corner, which centres the slow and fast corners' populations in the row's 18.5 to 21.5 dB.
- The units are 2.85 um wide and 7.52 um long, 1.0 kohm each, which match to 0.59 % a unit (the same 150-instance run), so R3/R2 matches to 0.19 %. R2 stays at 21 kohm and R3 at 19 kohm.
- The higher K lags more at 159 kHz, and DDCC1's larger Cc (failure note on DDCC1's X-loop margin with the XS gates kept) lags more too: code 0 at ss_hot_passives_high read 88.33 degrees with both. R1 was shortened from 459.7 to 436.3 um to centre the code range again.

## Attempts

| attempt | ss_cold, mean less 3 sigma (dB) | ff_hot, mean plus 3 sigma (dB) | kept |
|---|---|---|---|
| Cz from 32.02 to 30 um (with Cc 60 um) | 18.57 (sigma 0.281) | 21.17 (sigma 0.311) | no |
| R2 and R3 as 21 and 19 units of 1.41 by 3.12 um (with Cc 60 um, R1 436.3 um) | 18.69 (sigma 0.307) | not run | no |
| the same units 2.85 by 7.52 um (built) | 19.09 (sigma 0.161) | 21.01 (sigma 0.173) | yes |

Each from gain_ac on the extracted core, 100 samples at ss_cold and 40 at ff_hot. A smaller Cz lags the Z2 loop less and raised the slow corner's mean by 0.32 dB, but with less lag |K| follows the copy and resistor errors more closely, so sigma grew at every corner and the fast corner's upper tail rose by 0.4 dB; it also took the Z2 loop's margin at ff_cold_passives_low from 0.84 to 0.63 dB (0.29 dB with Cz 28 um). A longer R3 unit could not be drawn: the R2 and R3 row is one generator cell of equal stripes. The short 1.41 um units matched to 1.54 % a unit and widened the spread.

## Results

On the built core (Cc 60 um, R1 436.3 um, R2 and R3 of 2.85 um units), `signoff sim signoff/ocaqps.toml gain_ac --corner ss_cold --samples 100 -j 4` reads 19.19 to 19.96 dB, mean 19.57 dB, sigma 0.161 dB, so the mean less 3 sigma is 19.09 dB; `--corner ff_hot --samples 40` reads 20.20 to 20.92 dB, mean 20.49 dB, sigma 0.173 dB, so the mean plus 3 sigma is 21.01 dB. On nominal devices the gain reads 19.56 dB at ss_cold, 20.02 dB at tt and 20.47 dB at ff_hot, and code 0 lags 85.92 degrees at ss_hot_passives_high and code 31 94.02 degrees at ff_cold_passives_low (sweep). The CI corners' figures over mismatch are in the results.

## What is left

In the CI run of commit 6f7be4e the listed miss servo_frame_drift read 8.35 mV at tt against 7.53 mV in the CI run of commit e942759, 10.8 % worse, more than the tenth that a change may add to a listed miss. The change of this note and of the note on DDCC1's margin with the XS gates kept therefore stands as a failed attempt on that count until the part that moved the drift is found and the drift is brought back within a tenth, or the change is taken out. On the schematic core at tt (`signoff sim signoff/ocaqps.toml late_check --corner tt --samples 0 --schematic`, one copy of the project for each case, outside CI) the drift reads 7.60 mV with all three parts as before the change and 8.37 mV with all three as built (8.35 mV extracted), and with one part put back at a time:

| part put back | frame_drift_mv | that part's share of the rise |
|---|---|---|
| none (as built) | 8.37 | |
| R2 and R3 as 10 and 9 units of 1.41 by 7.86 um (K = 10) | 7.84 | 0.54 mV, 6.9 % |
| R1 459.7 um | 8.15 | 0.22 mV, 2.7 % |
| Cc 54 um | 8.33 | 0.05 mV, 0.5 % |
| all three | 7.60 | |

The higher K carries most of the rise: the drift is read at vout, and K raises the gain from the frozen step to vout by about 0.4 dB. No part alone adds a tenth; the three together do. The other listed misses moved by less: servo_check_frame 27.51 to 29.12 mV, servo_held_low -23.87 to -24.14 mV, thd_vout_step 4.15 to 4.21 mV, and servo_held_high 8.96 to 7.45 mV.
