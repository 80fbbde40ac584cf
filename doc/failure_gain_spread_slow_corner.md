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

## The check frame's drift

In the CI run of commit 6f7be4e the listed miss servo_frame_drift read 8.35 mV at tt against 7.53 mV in the CI run of commit e942759, 10.8 % worse, more than the tenth that a change may add to a listed miss. On the schematic core at tt (`signoff sim signoff/ocaqps.toml late_check --corner tt --samples 0 --schematic`, one copy of the project for each case, outside CI) the drift reads 7.60 mV with all three parts as before the change and 8.37 mV with all three as built (8.35 mV extracted), and with one part put back at a time:

| part put back | frame_drift_mv | that part's share of the rise |
|---|---|---|
| none (as built) | 8.37 | |
| R2 and R3 as 10 and 9 units of 1.41 by 7.86 um (K = 10) | 7.84 | 0.54 mV, 6.9 % |
| R1 459.7 um | 8.15 | 0.22 mV, 2.7 % |
| Cc 54 um | 8.33 | 0.05 mV, 0.5 % |
| all three | 7.60 | |

The higher K carries most of the rise: K raises the gain from the servo's injection and from the bank to vout by about 0.4 dB. No part alone adds a tenth; the three together do.

### Cause

The row compares vout's period means over the two periods of the first check frame. Until this change servo_fast fell at the frame edge that starts that frame, and two steps fell into its first period. Read from a copy of the late_check deck at tt on the schematic core with vint, vz and the bank's bits saved and the record run to 120 us:

- The switch to the slow speed froze vint at -26 mV, where the fast loop's 159 kHz ripple stood, and ended the fast loop's own share of vout's swing (245 mV peak before the switch, 200 mV after). The period mean took about a period to settle from both. With cal_en low, so that the bank stays at code 16, the first and second periods after the switch read -14.64 and -11.83 mV, a change of 2.8 mV.
- The frame edge moved the bank from code 16 to code 0, and its step added the rest: -20.17 against -11.79 mV with cal_en high.

The slow loop itself moves the period mean by under 1 mV a period there (-11.83, -11.07, -10.66 mV in the next periods with cal_en low).

### Attempts

| attempt | frame_drift_mv at tt | kept |
|---|---|---|
| integrator 10.56 pF (schematic) | 8.21 | no |
| integrator 11 pF (schematic) | 8.09 | no |
| integrator 12 pF (schematic) | 7.85 | no |
| servo_fast a period before the settle wait ends (extracted core) | 6.51 | yes |

A larger integrator lowers the fast loop's ripple and the slow loop's speed, but the drift follows it only weakly, and with 11 pF servo_slow_unity read 187.2 and 185.1 Hz at ss_cold_passives_low and ss_hot_passives_low against the row's 200 Hz (206.2 and 203.9 Hz with 10 pF; servo_step on the extracted core, outside CI), so the integrator stays at 10 pF. The logic now drops servo_fast at the frame edge that starts the settle wait's last period, so the switch's step passes before the first check frame.

### Results

With servo_fast a period before the settle wait ends (`signoff sim signoff/ocaqps.toml late_check --corner tt,ss_cold,ff_hot`, extracted core, outside CI), the drift reads 6.51, 4.54 and 5.18 mV at tt, ss_cold and ff_hot (8.35, 5.35 and 7.96 mV in the CI run of commit bea11f1), 13.5 % below the 7.53 mV before the change of this note. What is left is mostly the bank's step at code 0. The first check frame's largest period mean (servo_check_frame) reads 20.53, 27.80 and 3.36 mV (23.28, 29.12 and 5.19 mV before). The CI run of commit 945ee8c read the same figures at the three corners.
