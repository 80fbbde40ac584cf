# Runs at the crossings of the specification's ranges

The CI corners pair the slow transistors with the cold end, the low supply and high passives, and
the fast transistors with the hot end, the high supply and low passives. The crossings below take
the other pairings that the specification's ranges allow. They run outside CI from a scratch
configuration that includes signoff/ocaqps.toml and adds one [[corner]] for each crossing, plus a
nominal gain row (the gain rows in CI are mismatch rows):

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.62 V | 0 C | low |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ff_hot_low_supply_passives_high | ff | 1.62 V | 70 C | high |
| ss_hot_passives_high | ss | 1.62 V | 70 C | high |
| ff_cold_passives_low | ff | 1.98 V | 0 C | low |

The last two are the ends where the code range is tightest: R1's temperature coefficient and the
slow DDCCs' extra lag add at code 0 in ss_hot_passives_high, and both are smallest at code 31 in
ff_cold_passives_low.

## First build, nominal devices

Schematic, first-build circuits (before the DDCC2 rework), no nodeset. Command:
`signoff sim build/crossings.toml xloop gain detector sweep startup --corner ss_cold_passives_low,ff_hot_low_supply,ff_hot_low_supply_passives_high,ss_hot_passives_high,ff_cold_passives_low --samples 0 -j 2`.

| corner | pm1 (deg) | pm2 (deg) | pm_buf (deg) | Z2 loop margin (dB) | gain (dB) | untrimmed lag (deg) | lag at code 0 (deg) | lag at code 31 (deg) | start-up (us) | flip point (deg) | sample delay (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_passives_low | 67.7 | **47.7** | 80.7 | **-2.16** | 19.87 | 74.6 | 56.2 | **88.9** | 8.92 | 89.89 | 0.60 |
| ff_hot_low_supply | 66.5 | 57.8 | 78.0 | **0.15** | 20.00 | 79.5 | 60.5 | 94.1 | 8.92 | 89.91 | 0.47 |
| ff_hot_low_supply_passives_high | 69.9 | 72.6 | 79.0 | 0.88 | 19.87 | 113.6 | **90.9** | 128.3 | 9.07 | 89.87 | 0.91 |
| ss_hot_passives_high | 70.1 | 69.5 | 81.0 | 0.88 | 19.84 | 112.2 | 89.6 | 126.9 | 9.20 | 89.85 | 1.11 |
| ff_cold_passives_low | 66.0 | 58.8 | 77.7 | **0.04** | 19.86 | 75.4 | 56.8 | **89.8** | 8.92 | 89.93 | 0.23 |

Figures in bold miss a row that holds at the CI corners (pm_ddcc2 at least 55 degrees,
zloop_margin at least 0.5 dB, trim_range_low at most 90 degrees, trim_range_high at least 90
degrees). Every run found the working state, and the loop testbench's operating point lay within
its latched-state guard at every crossing.

- The Z2 loop loses its margin wherever the passives are low. The MIM part of Cz shrinks with the
  capacitor corner while the device and wire part of Cx does not, so R3 Cz falls towards R2 Cx.
  At ss_cold_passives_low the loop gain peaks 2.2 dB above unity and the X2 loop's margin drops
  to 47.7 degrees.
- The code range no longer crosses 90 degrees at three crossings: code 31 stays short at
  ss_cold_passives_low and ff_cold_passives_low, and code 0 is already past 90 degrees at
  ff_hot_low_supply_passives_high. At ss_hot_passives_high code 0 lies 0.4 degree short of 90.
- Gain, start-up, the buffer's loop and the detector hold at every crossing.

## Settled DDCC2, nominal devices

The same command on the reworked DDCC2 with its single DC state (merged from commit 036adba).
Schematic, no nodeset.

| corner | pm1 (deg) | pm2 (deg) | pm_buf (deg) | Z2 loop margin (dB) | gain (dB) | untrimmed lag (deg) | lag at code 0 (deg) | lag at code 31 (deg) | start-up (us) | flip point (deg) | sample delay (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_passives_low | 64.9 | **54.8** | 83.8 | 0.89 | 19.98 | 74.6 | 58.1 | **88.0** | 17.84 | 89.89 | 0.60 |
| ff_hot_low_supply | 63.6 | 58.7 | 82.1 | 0.89 | 20.16 | 79.0 | 61.8 | 92.8 | 17.04 | 89.91 | 0.47 |
| ff_hot_low_supply_passives_high | 65.2 | 70.9 | 82.8 | 0.91 | 19.68 | 114.6 | **92.6** | 129.7 | 21.46 | 89.87 | 0.91 |
| ss_hot_passives_high | 66.3 | 69.3 | 84.1 | 0.91 | 19.64 | 113.8 | **91.8** | 128.9 | 21.46 | 89.85 | 1.11 |
| ff_cold_passives_low | 62.1 | 58.3 | 81.7 | 0.89 | 20.01 | 74.6 | 57.9 | **88.1** | 21.45 | 89.93 | 0.23 |

- The Z2 loop keeps its margin at every crossing now. The X2 loop's margin is 0.2 degree short of
  55 at ss_cold_passives_low.
- The code range misses 90 degrees at four of the five crossings: code 0 is past 90 degrees at both
  hot crossings with high passives, and code 31 is short of it at both crossings with low passives
  and a cold end.
- Gain, start-up, the buffer's loop and the detector hold at every crossing.

## Code range over mismatch at the two tightest crossings

The sweep testbench over 20 mismatch samples at each of the two tightest crossings, on the settled
DDCC2 (`signoff sim build/crossings.toml sweep --corner ss_hot_passives_high,ff_cold_passives_low -j 2`,
with rows sweep_range_low_mismatch and sweep_range_high_mismatch added to the scratch
configuration). Schematic.

| corner | lag at code 0 (deg) | lag at code 31 (deg) | misses |
|---|---|---|---|
| ss_hot_passives_high | 90.09 to 93.63 (sigma 0.72) | 127.08 to 130.73 | code 0 past 90 degrees in 20 of 20 |
| ff_cold_passives_low | 55.89 to 61.46 | 86.19 to 91.83 (sigma 1.36) | code 31 short of 90 degrees in 18 of 20 |

To cover 90 degrees with 3 sigma to spare, code 0 at ss_hot_passives_high must come down by about
4.0 degrees (from 91.8 on nominal devices to 87.8) and code 31 at ff_cold_passives_low must go up by
about 6.0 degrees (from 88.1 to 94.1). Near 90 degrees the lag moves by about 57 degrees per unit
of ln C, so the bank's ratio of largest to smallest capacitance must grow from 2.0 to about 2.4,
with R1 centred again. The bank and R1 have not been changed here.
