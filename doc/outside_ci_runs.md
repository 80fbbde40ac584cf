# Runs kept outside CI

These runs are too long or too rare for CI and are repeated by hand after a change to the analog
blocks. Every figure here is from the schematic (no extracted layout) on the reworked DDCC2 with its
single DC state (merged from commit 036adba), with no nodeset anywhere, and none was repeated with
the DC servo in. The supply terms of each block (`make psrr-terms`) are in the note on supply terms.

## Start-up from fast and slow supply ramps

`make startup-ramps` runs the start-up testbench with supply ramps of 1 us and 100 us at each CI
corner (nominal devices). The bias reference follows the end of the ramp by 1 us, and vcm and the
input's DC level by 2 us. Reset is released at 315 degrees of the first period that ends after the
ramp. The settling time counts from the end of the ramp until vout holds within 10 mV of its settled
level.

| ramp | corner | settle_us | vout_settled_mv (about vcm) |
|---|---|---|---|
| 1 us | tt | 18.05 | 8.1 |
| 1 us | ss_cold | 19.08 | 5.3 |
| 1 us | ff_hot | 17.89 | 11.3 |
| 100 us | tt | 19.52 | 8.2 |
| 100 us | ss_cold | 19.53 | 5.4 |
| 100 us | ff_hot | 19.51 | 11.5 |

Every run came up in the working state, well inside the specification's 50 us. After the 100 us
ramp the last excursion of up to 62 mV comes at the start of period 19 (119.5 us), a clock edge of
the sequencer, so that figure barely moves with the corner. With the 10 us ramp that CI uses, the
settling time is 16.3 to 21.5 us over 20 mismatch samples at each corner.

On the first build the same runs gave 11.6 us (1 us ramp) and 13.2 us (100 us ramp) at every
corner, set by the first time the sample-and-hold tracked after reset. The hold capacitor was still
at 0 V then, and connecting it pulled vout down by 254 to 275 mV for about 30 ns.

## Supply rejection over mismatch

These figures are from the build before the folded out_buf and the servo. CI now runs its own row
over 10 mismatch samples at ss_cold (psrr_mismatch in the main configuration), whose
figures are in the results page.

`make psrr-mismatch` runs the supply-rejection testbench over 10 mismatch samples at tt. The output
is taken as vout against vcm.

| figure | least | greatest | sigma |
|---|---|---|---|
| psrr_fixed_db | 36.13 | 40.18 | 1.28 |
| psrr_derived_db | 34.05 | 38.36 | 1.33 |
| psrr_db (the worse of the two) | 34.05 | 38.36 | 1.33 |
| psrr_gnd_db (vout against ground) | 5.72 | 5.87 | 0.05 |

Every sample meets the specification's 30 dB, so no own row was added. On the first build the
spread was 31.67 to 33.71 dB (sigma 0.61). Against ground the derived case reads about 5.8 dB,
because vcm itself then carries half of the ripple.
