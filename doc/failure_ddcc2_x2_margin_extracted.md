# DDCC2's X2 loop margin on the extracted core

## What was seen

Once apf_core was drawn and every bench simulated its extraction, the X2 loop kept the specification's 55 degrees at the CI corners only just, and lost it at the crossings. The drawn x node of DDCC2 carries about 190 fF of wiring and 21 fF to the compensation node, where the schematic had an estimate of 15 fF. The design target for the X2 loop is 65 degrees.

| corner | pm2 (deg) | X2 crossing (MHz) | Z2 loop margin (dB) |
|---|---|---|---|
| tt | 59.07 | 7.07 | 0.90 |
| ss_cold | 62.39 | 7.37 | 0.90 |
| ff_hot | 55.45 | 6.60 | 0.88 |
| ss_cold_passives_low | **51.87** | 7.38 | 0.52 |
| ff_hot_low_supply | **54.80** | 6.28 | 0.88 |
| ff_cold_passives_low | **53.85** | 8.01 | 0.89 |

These are extracted figures on commit e0d4f38 (Rz 35 kohm, Cc 15 by 15 um), from `signoff sim build/pm.toml xloop --corner C -j 2` (ss_cold and ff_hot in a scratch copy of the worktree). build/pm.toml is a scratch configuration, not committed, that includes signoff/ocaqps.toml and adds three crossings as corners:

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.62 V | 0 C | low |
| ff_cold_passives_low | ff | 1.98 V | 0 C | low |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |

## Cause

Rz and Cc were set on the schematic's estimated load. The extra wiring on x lowers the output stage's pole, which then sits closer to the X2 crossing than the nulling zero can cover.

## Fix

Cc is now 18 by 18 um (about 0.65 pF) and Rz stays at 35 kohm. Each trial below changed one device from the values of commit e0d4f38 and was run on its own extraction, in a scratch copy of the worktree with the same configuration:

| trial | corner | pm2 (deg) | X2 crossing (MHz) | Z2 loop margin (dB) |
|---|---|---|---|---|
| Rz 46 kohm (l = 200 um) | ff_hot | 58.72 | 7.12 | 0.88 |
| Rz 46 kohm (l = 200 um) | tt | 58.57 | 8.39 | **0.19** |
| Cc 16.5 by 16.5 um | ss_cold_passives_low | 59.57 | 6.56 | 0.87 |
| Cc 18 by 18 um | ss_cold_passives_low | 66.07 | 5.86 | 0.87 |

A larger Rz pushed the crossing up and peaked the X2 loop's closed-loop response, which the Z2 loop multiplies, so it was dropped. With Cc at 18 by 18 um, extracted, on commit 07c5b1d:

| corner | pm1 (deg) | pm2 (deg) | X2 crossing (MHz) | pm_buf (deg) | Z2 loop margin (dB) |
|---|---|---|---|---|---|
| tt | 64.61 | 73.45 | 5.64 | 82.67 | 0.89 |
| ss_cold | 64.22 | 78.01 | 5.94 | 84.88 | 0.90 |
| ff_hot | 63.23 | 68.18 | 5.25 | 81.63 | 0.87 |
| ss_cold_passives_low | 65.19 | 66.07 | 5.86 | 83.84 | 0.87 |
| ff_cold_passives_low | 62.28 | 68.08 | 6.40 | 81.66 | 0.87 |
| ff_hot_low_supply | 63.79 | 67.42 | 5.00 | 82.09 | 0.87 |

The drawn core still passes DRC, LVS and extraction (`signoff run signoff/apf_core.toml`, SIGNOFF PASS) with the same area, since the MIM row is not the widest.

## What it costs

The lower X2 crossing leaves more tracking error at 159 kHz, which the Z2 loop multiplies, so the lag rises by about 1.1 degrees at both ends of the code range. Extracted, at tt, Cc 15 by 15 um against 18 by 18 um:

| bench | figure | Cc 15 by 15 um | Cc 18 by 18 um |
|---|---|---|---|
| sweep | lag at code 0 | 76.20 deg | 77.31 deg |
| sweep | lag at code 31 | 110.87 deg | 111.99 deg |
| psrr | vcm fixed | 32.79 dB | 32.66 dB |
| psrr | vcm derived | 32.63 dB | 31.87 dB |
| thd | at 200 mV peak | 0.651 % | 0.622 % |
| thd | output shifted by -60 mV | 0.713 % | 0.786 % |
| thd | output shifted by +60 mV | 0.815 % | 0.817 % |
| thd at ss_cold | at 200 mV peak | 0.649 % | 0.600 % |
| thd at ss_cold | output shifted by -60 mV | 0.517 % | 0.488 % |
| thd at ss_cold | output shifted by +60 mV | 0.723 % | 0.709 % |

The commands were `signoff sim signoff/ocaqps.toml sweep --corner tt -j 2`, and the same for psrr and thd (thd also at ss_cold). The Cc 15 by 15 um figures come from a scratch copy of the worktree at commit e0d4f38.

Over 20 mismatch samples at tt (`signoff sim signoff/ocaqps.toml gain --corner tt --samples 20 -j 2`, extracted):

| figure | Cc 15 by 15 um | Cc 18 by 18 um |
|---|---|---|
| gain | 19.02 to 20.21 dB (sigma 0.32) | 19.27 to 20.46 dB (sigma 0.29) |
| untrimmed lag | 93.23 to 97.64 deg (sigma 1.20) | 95.15 to 100.49 deg (sigma 1.27) |
| output offset | -33.4 to 54.5 mV (sigma 22.3) | **-50.2 to 65.9 mV** (sigma 29.5) |

The output offset row now misses its 60 mV in sample 4. A capacitor cannot move a DC offset, and the nominal offset in the thd runs at tt stayed at 6.1 mV (6.18 before, 6.07 after). The new MIM size changed the order of the devices in the extracted netlist (the Cc MIM moved from the 87th to the 163rd device, and the 76 devices between moved by one), so each seed's mismatch draws now fall on other devices and the 20 samples are 20 other chips. Both sets show that the output offset's spread at tt leaves little room under 60 mV, which is a matter for DDCC2's offset and not for its compensation.

The same shift reaches the two crossings where the code range is tightest (`signoff sim build/pm_range.toml sweep --corner ss_hot_passives_high,ff_cold_passives_low -j 2`, a scratch configuration that adds those two crossings, extracted, nominal devices):

| corner | figure | Cc 15 by 15 um | Cc 18 by 18 um |
|---|---|---|---|
| ss_hot_passives_high | lag at code 0 | **94.17 deg** | **95.50 deg** |
| ff_cold_passives_low | lag at code 31 | 90.33 deg | 91.36 deg |

Code 0 already missed 90 degrees at ss_hot_passives_high on the extracted core before this change, and Cc moves it 1.3 degrees further away. The code range must be widened by that much more.
