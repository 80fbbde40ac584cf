# DDCC1's X-loop margin with the XS gates kept on x1

## What was seen

With the X loops read by a double injection at each X-to-XS join, so that the XS quad's gates stay on the X node as on the chip, DDCC1's X loop read 53.78 degrees at ss_cold (crossing 2.48 MHz) and 52.34 degrees at the crossing ss_cold_high_supply (ss, 0 C, 1.98 V, passives high), against the specification's 55 degrees (xloop on the extracted core of commit 4be788d). The bench before it had opened the loop at xs1 and driven xs1 from an ideal source, and read 64.6 to 70.6 degrees.

## Cause

The ideal source supplied the XS gates' current, about 300 fF at the crossing, so x1 lost that load, and the pole that R1 makes at x1 stood higher than on the chip. With the load kept the loop crosses near that pole, and the zero of DDCC1's shunt compensation (Rz, Cc on na) no longer gives enough lead there.

## Fix

DDCC1's shunt capacitor Cc grew from 54 um to 60 um square (about 7.2 pF, drawn as four 30 um parts). The zero of Rz and Cc moves down by a fifth and the crossing a little, so the lead at the crossing grows. The larger Cc also slows DDCC1 at 159 kHz, which added about 1.7 degrees of lag at code 0 at ss_hot_passives_high (87.09 against 85.35 degrees), so R1 was shortened from 459.7 um to 436.3 um (106 to 100.6 kohm at tt) with the gain change of the failure note on the gain's spread, to centre the code range again; the shorter R1 also lowers the X stage's loop gain.

## Attempts

X1 loop alone (chains with the voltage and the current injection), extracted core of commit 4be788d with one change each, degrees at ss_cold, ss_cold_high_supply, ff_cold_passives_low and tt:

| variant | ss_cold | ss_cold_high_supply | ff_cold_passives_low | tt |
|---|---|---|---|---|
| as before (Cc 54 um, Rz 42.3 um) | 53.78 | 52.34 | 54.06 | 55.6 |
| Rz 63.5 um | 50.50 | 48.03 | 58.04 | 57.01 |
| Rz 30 um | 50.48 | 49.49 | 49.63 | 50.78 |
| Cc 57 um | 57.20 | 55.63 | 57.82 | 59.05 |
| Cc 60 um | 60.38 | 58.65 | 61.44 | 62.67 |
| Cc 60 um, Rz 38 um | 60.16 | 58.70 | 59.96 | 61.45 |
| Cc 60 um, Rz 46.5 um | 59.99 | 57.98 | 62.64 | 63.48 |

Cc 60 um with Rz unchanged was kept. Supply rejection at ss_cold fell from 36.04 to 35.12 dB with it (psrr, nominal, same core), still 5 dB above the row.

## Results

With the built core (Cc 60 um, R1 436.3 um and the 21 and 19 unit R2 and R3 of the gain's failure note), xloop on nominal devices reads pm_ddcc1 60.82 degrees at ss_cold_high_supply and 63.50 at ff_cold_passives_low (`signoff sim signoff/ocaqps_crossings.toml xloop --corner ss_cold_high_supply,ff_cold_passives_low --samples 0`). The CI corners' figures are in the results.
