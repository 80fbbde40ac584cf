# THD over mismatch from the X2 sinks' Z2 copy

## What was seen

The THD row held on nominal devices (0.38 to 0.47 %), but ordinary mismatch samples did not. The thd_cal testbench, which calibrates and then measures with the detector at rest, read 0.41 to 1.57 % over ten samples at tt on the extracted core (commit 93f6fcb), three of them above 1 %. A scratch run of 16 samples at tt (schematic, manual mode at code 11 with the detector held at rest) read 0.41 to 2.10 %, four above 1 %. The excess was second harmonic, already on vx2 and z2.

## Cause

A sensitivity run put a 3 sigma gate offset on one matched group of DDCC2 at a time (scratch copy of ddcc_gain with offset sources, nominal models, schematic, tt, code 11, the detector held at rest). One group alone moved THD: 2.25 mV on the Z2 sinks against the X2 sinks gave 2.36 % against 0.41 %. The input pairs, tails, mirror, folding sources, cascodes, X and Z tops and an R3 unit moved it by 0.03 % or less. Over 16 samples the second harmonic varied along one direction in the phasor plane, the direction of that offset.

Each sink then had its own limiter in series, in triode near its knee at the signal's peak (20 mV across it at 3.2 uA, 69 mV at 6.8 uA), and the sink current swings by about 39 % of its 4.9 uA. An offset on the Z side moves Z's current by the offset times the transconductance of sink and limiter in series, and that transconductance peaks near the working current. The copy error therefore had almost no term in the signal but a large one in its square, about 13 times what the sink's square law alone gives (DC sweep of one X and Z pair, 0.114 % of second harmonic in the copy per sigma). The Z2 loop multiplies a copy error about tenfold.

## Fix

- All ten X2 and Z2 sinks return through one node, lim, on the ten limiters in parallel. The knee is then common to X and Z, and an offset only divides the current by the sinks' own transconductance.
- Each sink has its own 20 kohm of res_high_po (1.41 by 86.8 um, 0.19 % matching a unit) in its source, and the sinks are 4/2 rather than 2/4, the same gate area on na, so the resistor sets most of each sink's transconductance.
- In the layout each driver stands beside its limiter and its resistor, drawn as five 17.36 um units in series that enter at the bottom, where the driver's source strip reaches. LVS, DRC and extraction pass.

The same DC sweep gives 0.014 % per sigma in the copy and a linear copy error of -0.092 % per sigma, which moves the gain by about 0.06 dB per sigma. The X2 loop's closed-loop peaking fell with the X stage's lower transconductance, to 0.01 to 0.05 dB on the extracted core (note on the X2 loop's closed-loop peaking).

## Attempts

Whole-chain runs at tt in manual mode with the detector held at rest, code 11, schematic, THD at 200 mV peak with no offset and with 3 sigma of each variant's own sinks on the Z side:

| variant | nominal (%) | 3 sigma (%) | note |
|---|---|---|---|
| as before: 2/4 sinks, a limiter each | 0.41 | 2.36 | |
| 4/2 sinks with 28.6 kohm, a limiter each | 0.32 | 1.29 | the knee still on one side |
| shared limiter node alone | 0.62 | 0.97 | gain -0.46 dB at 3 sigma |
| 2/8 sinks, shared | 0.69 | 0.81 | twice the gate area on na |
| 4/4 sinks with 10 kohm, shared | 0.42 | 0.65 | twice the gate area |
| 4/4 sinks with 20 kohm, shared | 0.39 | 0.52 | gain 0.13 dB lower, wu2 4.8 MHz |
| 4/2 sinks with 10 kohm, limiters at 100/4 each | 0.72 | 1.04 | |
| 4/2 sinks with 20 kohm, shared (built) | 0.44 | 0.74 | |

## Results

In the CI run of commit e0d96a2 (extracted core), thd_mismatch read 0.29 to 0.47 % at tt, 0.29 to 0.53 % at ss_cold and 0.43 to 0.55 % at ff_hot over ten samples each. On the same run the nominal thd row read 0.41 to 0.59 %, thd_shifted 0.57 to 0.67 %, gain 18.91 to 20.24 dB over 60 samples, and pm_ddcc2 65.8 to 74.0 degrees. At the six crossings of the specification's ranges, ten samples each on the extracted core, thd_mismatch read 0.32 to 0.77 %, the most at ff_hot_low_supply (0.55 to 0.77 %) and the least at ss_hot_passives_high (0.32 to 0.51 %). That run is outside CI: `signoff sim build/crossings_thd.toml thd_cal --corner ss_cold_passives_low,ff_hot_low_supply,ff_hot_low_supply_passives_high,ss_hot_passives_high,ff_cold_passives_low,ss_hot_passives_low -j 8` with the cells, layout and testbenches of commit e942759, where the scratch configuration includes signoff/ocaqps.toml and adds the crossings' corners as signoff/ocaqps_crossings.toml gives them. The schematic read higher at ss_cold (0.38 to 0.93 %, `signoff sim signoff/ocaqps.toml thd_cal --corner tt,ss_cold,ff_hot --schematic`), so we looked at what is left there.

## What is left

After the fix the largest terms at ss_cold are the nominal second harmonic (0.51 % at code 5, against 0.47 % before the change) and two mismatch terms of about the same size and direction, each about 0.09 % per sigma: the X2 sinks' offset, and the offset of DDCC1's Z1 copy against its X1 source, which also moves vc's DC level by about 2 mV per mV. Both were found by the same offset runs at ss_cold, code 5.
