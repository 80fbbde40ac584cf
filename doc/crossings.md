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

## Wider code range on the extracted core

With DDCC2 settled and the extracted core in every bench, the bank of 6.0 to 12.0 pF no longer
crossed 90 degrees at ss_hot_passives_high on nominal devices. We lowered the fixed part and
lengthened R1 until both tightest crossings held over mismatch with 3 sigma to spare. The two
tries that fell short are described in the failure note "Code range short of 3 sigma at the
tightest crossings". The bank is now eight 0.475 pF units (3.8 pF) plus the same five binary bits
of 0.1935 pF units, so it spans 3.8 to 9.8 pF at tt (a ratio of 2.6). R1 is 447.4 um long at
1.41 um (about 103 kohm at tt), centred between the two tightest crossings.

Every figure in this section comes from the extracted apf_core with the other blocks as schematics.
The crossing runs use a scratch configuration (build/crossings.toml, not committed) that includes
signoff/ocaqps.toml and adds the five crossings above as corners, plus two rows with 20 samples:
sweep.lag_code0_deg at most 90 degrees at ss_hot_passives_high and sweep.lag_code31_deg at least
90 degrees at ff_cold_passives_low.

On nominal devices, the old bank was run with
`signoff sim build/crossings.toml sweep --corner tt,ss_hot_passives_high,ff_cold_passives_low --samples 0 -j 3`,
and the final rows are the nominal runs of the 20-sample command below. The figure in bold misses
trim_range_low.

| corner | bank, R1 | lag at code 0 (deg) | lag at code 31 (deg) |
|---|---|---|---|
| tt | 6.0 pF, 342 um | 76.20 | 110.87 |
| ss_hot_passives_high | 6.0 pF, 342 um | **94.17** | 131.06 |
| ff_cold_passives_low | 6.0 pF, 342 um | 60.06 | 90.33 |
| ss_hot_passives_high | 3.8 pF, 447.4 um | 86.33 | 134.67 |
| ff_cold_passives_low | 3.8 pF, 447.4 um | 54.68 | 93.89 |

Over 20 mismatch samples with the final bank and R1,
`signoff sim build/crossings.toml sweep --corner ss_hot_passives_high,ff_cold_passives_low --samples 20 -j 3`:

| corner | lag at code 0 (deg) | lag at code 31 (deg) | tight end, mean and margin |
|---|---|---|---|
| ss_hot_passives_high | 84.36 to 88.54, sigma 1.07 | 132.68 to 136.91 | code 0 mean 86.69, 3.1 sigma short of 90 |
| ff_cold_passives_low | 53.25 to 57.29 | 92.48 to 96.48, sigma 1.06 | code 31 mean 94.30, 4.1 sigma past 90 |

Every sample crosses 90 degrees at both crossings. The hot end keeps the smaller margin. Note that
a change to the drawn core gives its extracted devices new mismatch draws, so the sigma of 20
samples moved between 0.77 and 1.14 degrees at these two ends over the three bank sizes tried.

The code step is largest at code 0, where the bank is smallest. At tt it is 1.85 degrees at code 0
and 1.07 degrees at code 31 (lags 69.50, 71.35, 113.53 and 114.60 degrees at codes 0, 1, 30 and
31, from the run above and
`signoff sim build/crossings.toml sweep --corner tt --samples 0 --at code=1 --at code_late=30 -j 1`).
A narrower range would give a smaller step, but the two narrower banks tried (ratios 2.4 and 2.5)
fell short over mismatch.

At the CI corners on nominal devices (`signoff sim signoff/ocaqps.toml sweep --corner tt,ss_cold,ff_hot -j 3`):

| corner | lag at code 0 (deg) | lag at code 31 (deg) |
|---|---|---|
| tt | 69.50 | 114.60 |
| ss_cold | 82.32 | 130.39 |
| ff_hot | 57.98 | 98.07 |

### Balance MIMs and supply rejection

The balance MIMs had been sized on estimated wire loads, so we set them again on the extracted
core. On the intermediate bank (4.2 pF, R1 423 um), where the old sizes gave 32.30 and 31.10 dB at
tt, we ran the psrr bench at tt (`signoff sim signoff/ocaqps.toml psrr --corner tt -j 1`) for the
old sizes and for a step in each MIM, took the output ripple of each reference case as a phasor,
and chose the sizes that minimise the larger of the two. They gave 35.74 and 35.51 dB at tt there. xcb1 (x1 to vssa) went from 9 to 7.555 um square and xcb3 (x1 to vdda) from 3.5 to
4.17 um square. `signoff sim signoff/ocaqps.toml psrr --corner tt,ss_cold,ff_hot -j 2`:

| corner | fixed references (dB) | references from half the supply (dB) | before, fixed and derived (dB) |
|---|---|---|---|
| tt | 35.77 | 35.24 | 32.86, 32.57 |
| ss_cold | 41.08 | 36.19 | 31.41 (worse of the two) |
| ff_hot | 34.51 | 33.67 | 32.84 (worse of the two) |

The worst case is now 33.67 dB at ff_hot, 3.7 dB above the specification's 30 dB. The earlier
figures are those of the extracted core with the old bank, R1 and balance MIMs. The MIM steps
were run at tt only, so the balance favours tt, and ff_hot keeps the least margin.

### Drawn core and gain

`signoff run signoff/apf_core.toml` ends in SIGNOFF PASS with R1 at 447.4 um and the new balance
MIMs (DRC, LVS, extraction and the core's own gain row). R1 still fits its row as three turned
units, and the core's area is unchanged at 79334 um2.

Over 20 mismatch samples at tt (`signoff sim signoff/ocaqps.toml gain --corner tt --samples 20 -j 3`):

| figure | range | sigma |
|---|---|---|
| gain (dB) | 18.87 to 20.28 | 0.33 |
| untrimmed lag (deg) | 94.34 to 98.24 | 0.97 |
| output offset (mV) | -58.2 to +102.5 | 41.2 |

Gain stays within 18.5 to 21.5 dB in every sample. The output offset misses its 60 mV row in 2 of
20 samples, which is the known offset of DDCC2's Z2 current and not the bank's. R1's greater length
raises the Z1 share of the offset in proportion, a small part beside the Z2 share.

The trim search at tt (`signoff sim signoff/ocaqps.toml trim --corner tt -j 1`) picks code 11 with
the new bank, at 88.46 degrees and 19.54 dB.

### After the compensation change

The larger compensation capacitor of DDCC2 (see the failure note on the X2 margin of the extracted core) added about 1 degree of lag, and a 3.8 pF fixed part then missed the 3-sigma rows. The bank's fixed part is now 3.5 pF (3.5 to 9.5 pF, a ratio of 2.7); R1 was 459.7 um for the runs below and is 436.3 um since the change of the failure note on the gain's spread. These rows are kept in signoff/ocaqps_crossings.toml, which runs in CI with the loop rows at every crossing. Over 20 samples, extracted core (`signoff sim signoff/ocaqps_crossings.toml sweep --corner ss_hot_passives_high,ff_cold_passives_low -j 7`):

| crossing | code 0 (deg) | code 31 (deg) | tight end at 3 sigma |
|---|---|---|---|
| ss_hot_passives_high | 84.38 to 88.94, sigma 1.11; 85.41 nominal | 134.76 to 139.48 | 88.91 |
| ff_cold_passives_low | 53.07 to 57.80 | 93.55 to 98.60, sigma 1.13; 94.73 nominal | 91.53 |

## Supply rejection and distortion at the crossings

signoff/ocaqps_crossings.toml now holds psrr and thd rows at every crossing, with the crossing
ss_hot_passives_low (ss, 1.62 V, 70 C, low passives) added beside ff_hot_low_supply, the two ends
where supply rejection was least. It also holds ss_cold, the CI corner where supply rejection is
least on the extracted core, for a psrr row over 10 mismatch samples. Every other row of the
configuration holds at ss_cold as well. The figures below come from the redrawn core with the
folded out_buf and the balance MIMs of the note on supply terms (extracted core, other blocks
schematic).

`signoff sim signoff/ocaqps_crossings.toml psrr --corner ... --samples 0 -j 2` and
`signoff sim signoff/ocaqps_crossings.toml thd --corner ... -j 2`:

| corner | psrr fixed (dB) | psrr derived (dB) | THD at 200 mV peak (%) | output peak (mV) |
|---|---|---|---|---|
| ss_cold_passives_low | 45.97 | 37.20 | 0.952 | 199.90 |
| ff_hot_low_supply | 45.98 | 34.40 | 0.810 | 199.84 |
| ff_hot_low_supply_passives_high | 36.38 | 39.90 | 0.588 | 200.02 |
| ss_hot_passives_high | 35.11 | 42.21 | 0.597 | 200.00 |
| ff_cold_passives_low | 44.11 | 45.86 | 0.813 | 199.94 |
| ss_hot_passives_low | 42.99 | 33.36 | 0.886 | 199.81 |

At the CI corners `signoff sim signoff/ocaqps.toml psrr --corner tt,ss_cold,ff_hot -j 2` reads
42.85 and 43.06 dB at tt, 36.34 and 36.47 dB at ss_cold, and 51.71 and 38.79 dB at ff_hot (fixed
and derived). THD at ss_cold is 0.59 %.

- Supply rejection holds 30 dB at every crossing with 3.4 dB to spare, and 36 dB at every CI corner.
  The derived case is least at the two hot, low-supply crossings with low passives.
- THD stays under 1 % at every crossing, but only by 0.05 % at ss_cold_passives_low.

Over 10 mismatch samples at ss_cold (`signoff sim signoff/ocaqps_crossings.toml psrr --corner ss_cold --samples 10 -j 2`)
the worse case reads 32.36 to 35.77 dB (sigma 1.08 dB), fixed 32.36 to 39.70 dB and derived 32.90
to 41.59 dB. Every sample holds 30 dB, and none holds 36 dB.

The loop rows on the same core, `signoff sim signoff/ocaqps_crossings.toml xloop` at the six
crossings, read pm1 66.9 to 70.4 degrees, pm2 62.1 to 73.6 degrees, pm_buf 82.4 to 83.9 degrees and
a Z2 loop margin of 0.84 to 0.90 dB. On nominal devices the code range at the two tightest ends is
unchanged within 0.1 degree (85.35 degrees at code 0 at ss_hot_passives_high, 94.64 degrees at code
31 at ff_cold_passives_low). The 20-sample rows of the code range were not run on this core.

Run times on this machine at `-j 2`: psrr at seven corners 158 s, thd at seven corners about 190 s,
psrr over 10 samples at ss_cold 229 s, xloop at six crossings 121 s. With the new rows the
configuration adds about 20 minutes of single-core simulation to CI, about 3 minutes on 8 cores.

## X loops with the XS gates kept, and the gain's new centre

The loop bench now reads each X loop by a double injection at its X-to-XS join, and the crossings
gained ss_cold_high_supply (ss, 1.98 V, 0 C, passives high), where DDCC1's X loop has its least
margin. With DDCC1's 60 um Cc, R2 and R3 as 21 and 19 units 2.85 um wide and R1 436.3 um (failure
notes on DDCC1's margin with the XS gates kept and on the gain's spread), the crossings
configuration in the CI run of commit 6f7be4e read, on nominal devices:

- pm1 60.8 to 68.3 degrees (least at ss_cold_high_supply), pm2 58.6 to 69.7 degrees (least at
  ss_cold_passives_low), pm_buf 86.4 degrees or more and the Z2 loop's margin 0.79 to 0.85 dB.
- Code 0 lags 86.30 degrees at most (ff_hot_low_supply_passives_high; 85.92 at
  ss_hot_passives_high) and code 31 94.02 degrees at least (ff_cold_passives_low).
- THD 0.43 to 0.66 % and supply rejection 32.3 to 41.1 dB (least at ff_hot_low_supply).
- Over 20 samples code 0 lags 88.03 degrees at 3 sigma at ss_hot_passives_high and code 31
  92.33 degrees at 3 sigma at ff_cold_passives_low; over 10 samples at ss_cold supply rejection
  reads 34.30 to 36.45 dB.

## CI run of commit bea11f1

The crossing rows ran at the seven crossings, and ss_cold stood in this configuration for the
supply rejection's mismatch row alone. The code range over mismatch runs the gain testbench with the code
pins at 0 or 31 from reset (12 periods) in place of the 16-period sweep of both codes; at tt on
nominal devices the two read 69.236 and 69.238 degrees at code 0. Supply rejection takes a 40 ns step
limit (34.887 against 34.880 dB at ss_cold, extracted core). In the CI run on a fresh clone of commit
bea11f1, apf_core extracted and the other blocks schematic:

- pm1 60.8 to 68.3 degrees (least at ss_cold_high_supply), pm2 58.6 to 69.7 degrees (least at
  ss_cold_passives_low), pm_buf 86.4 to 88.2 degrees and the Z2 loop's margin 0.79 to 0.85 dB.
- Code 0 lags 86.30 degrees at most (ff_hot_low_supply_passives_high) and code 31 94.02 degrees at
  least (ff_cold_passives_low).
- THD 0.43 to 0.66 % and supply rejection 32.3 to 41.2 dB (least at ff_hot_low_supply).
- Over 20 samples code 0 lags 88.03 degrees at 3 sigma at ss_hot_passives_high and code 31
  92.50 degrees at 3 sigma at ff_cold_passives_low; over 10 samples at ss_cold supply rejection
  reads 34.29 to 36.43 dB.

## CI run of commit 945ee8c

The seven crossings are now the configuration's only corners, and the supply rejection's mismatch
row at ss_cold is the main configuration's psrr_mismatch. No block of the chain changed for the
crossings' rows; the logic drops servo_fast a period earlier, before the frames that these rows do
not read. In the CI run on a fresh clone of commit 945ee8c, apf_core extracted and the other blocks
schematic:

- pm1 60.8 to 68.3 degrees (least at ss_cold_high_supply), pm2 58.6 to 69.7 degrees (least at
  ss_cold_passives_low), pm_buf 86.4 to 88.2 degrees and the Z2 loop's margin 0.79 to 0.85 dB.
- Code 0 lags 86.30 degrees at most (ff_hot_low_supply_passives_high) and code 31 94.02 degrees at
  least (ff_cold_passives_low).
- THD 0.43 to 0.66 % and supply rejection 32.3 to 41.1 dB (least at ff_hot_low_supply).
- Over 20 samples code 0 lags 88.03 degrees at 3 sigma at ss_hot_passives_high and code 31
  92.50 degrees at 3 sigma at ff_cold_passives_low. In the main configuration supply rejection
  reads 34.25 to 36.37 dB over 10 samples at ss_cold.
