# Code range short of 3 sigma at the tightest crossings

## What was seen

With DDCC2 settled and the extracted core in every bench, the bank of 6.0 to 12.0 pF (ratio 2.0) and R1 at 342 um no longer crossed 90 degrees at ss_hot_passives_high, even on nominal devices. Code 0 read 94.17 degrees there, and code 31 read 90.33 degrees at ff_cold_passives_low (`signoff sim build/crossings.toml sweep --corner tt,ss_hot_passives_high,ff_cold_passives_low --samples 0 -j 3`, extracted core). The spread between the two crossings had grown by about 3 degrees since the runs on the DDCC2 rework, besides the 2.2 degrees that the drawn core adds at every corner.

Two lower fixed parts then fell short over 20 mismatch samples (`signoff sim build/crossings.toml sweep --corner ss_hot_passives_high,ff_cold_passives_low --samples 20 -j 3`, extracted core):

| fixed part | R1 | code 0 at ss_hot_passives_high (deg) | code 31 at ff_cold_passives_low (deg) |
|---|---|---|---|
| 4.2 pF | 423 um | mean 87.87, sigma 0.77 (2.8 sigma), 86.61 to 89.77 | mean 92.86, sigma 1.14 (2.5 sigma), 89.65 to 94.93, one sample short of 90 |
| 4.0 pF | 438.6 um | mean 88.05, sigma 1.03 (1.9 sigma), 86.59 to 90.01, one sample past 90 | mean 94.09, sigma 0.77 (5.3 sigma), 92.81 to 95.32 |

## Cause

Each try was sized for the sigma seen before it (the DDCC2 rework's run for the first, the first try's run for the second). The samples keep their seeds, but a change of the drawn core gives the extracted devices other draws, so the two runs agree only loosely sample by sample (correlation about 0.4). A sigma taken from 20 samples moves by a third between such runs, and the two ends swapped their spreads.

## Fix

We sized the range for the pooled sigma of both runs (0.91 degrees at code 0 of ss_hot_passives_high and 0.97 degrees at code 31 of ff_cold_passives_low) with about 4 sigma on nominal devices. The fixed part is now eight 0.475 pF units (3.8 pF, a ratio of 2.6), and R1 is 447.4 um at 1.41 um, which balances the two ends on nominal devices. Over 20 samples, code 0 at ss_hot_passives_high reads a mean of 86.69 degrees with sigma 1.07 (3.1 sigma), and code 31 at ff_cold_passives_low reads 94.30 degrees with sigma 1.06 (4.1 sigma). Every sample crosses 90 degrees. The hot end has the least to spare, since its sigma came out at the top of what was seen so far. The runs are in the crossings document, section "Wider code range on the extracted core".

## Third try, with the larger compensation capacitor

DDCC2's compensation capacitor then grew from 15 to 18 um square for the X2 loop's margin on the extracted core, which added 1.3 degrees of lag at code 0 of ss_hot_passives_high and 1.0 degree at code 31 of ff_cold_passives_low. R1 moved to 434.5 um to re-centre the 3.8 pF bank, and the crossings configuration's rows missed over 20 samples (`signoff sim signoff/ocaqps_crossings.toml sweep --corner ss_hot_passives_high,ff_cold_passives_low -j 6`, extracted core): code 0 at ss_hot_passives_high reached 90.16 degrees at 3 sigma (sigma 1.21) and code 31 at ff_cold_passives_low 89.11 degrees at 3 sigma (sigma 1.50). The new draws had again raised the spread.

We lowered the fixed part to eight 0.4375 pF units (3.5 pF, a ratio of 2.7) and lengthened R1 to 459.7 um, which keeps the range's centre. The same command then gave code 0 at ss_hot_passives_high from 84.38 to 88.94 degrees (sigma 1.11, 88.91 at 3 sigma) and code 31 at ff_cold_passives_low from 93.55 to 98.60 degrees (sigma 1.13, 91.53 at 3 sigma). Both rows hold, and `signoff run signoff/apf_core.toml` still ends in SIGNOFF PASS.
