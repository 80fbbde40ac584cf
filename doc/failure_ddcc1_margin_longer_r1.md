# DDCC1 phase margin after the longer R1

## What was seen

The CI run on commit d774091 (extracted core, `signoff run signoff/ocaqps.toml`) read pm_ddcc1 at 53.61 degrees at ss_cold, against the specification's 55 degrees, after R1 had grown from 342 um to 459.7 um for the wider code range. The loop bench had read 63.2 to 64.6 degrees with the 342 um R1 (extracted, `signoff sim signoff/ocaqps.toml xloop --corner tt,ss_cold,ff_hot -j 2`).

## Cause

R1 is DDCC1's X load. The X stage is class A, so its gain grows with R1 while the pole that R1 makes with the x1 node's capacitance (the XS quad's gates, the balance capacitors and the wiring) moves down. The loop's crossing rose towards that pole, and the margin fell by about 10 degrees.

## Fix

The shunt compensation capacitor on DDCC1's na grew from 45 um to 54 um square (about 5.8 pF), which lowers the crossing again. On the extracted core (`signoff sim signoff/ocaqps.toml xloop --corner tt,ss_cold,ff_hot -j 3`) pm_ddcc1 reads 64.21 to 69.06 degrees, pm_ddcc2 68.17 to 78.00, and the Z2 loop's margin 0.86 to 0.90 dB. At the five crossings (`signoff sim signoff/ocaqps_crossings.toml sweep xloop --samples 0 -j 5`) pm_ddcc1 reads 67.77 degrees or more, and the code range's tight ends moved by 0.1 degree (code 0 at ss_hot_passives_high 85.52, code 31 at ff_cold_passives_low 94.78). `signoff run signoff/apf_core.toml` ends in SIGNOFF PASS with the larger capacitor.
