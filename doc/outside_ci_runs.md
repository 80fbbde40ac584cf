# Runs kept outside CI

These runs are too long or too rare for CI and are repeated by hand after a change to the analog
blocks. Every figure here is from the schematic (no extracted layout) on the circuits of the commit
that added this note, with no nodeset anywhere.

## Start-up from fast and slow supply ramps

`make startup-ramps` runs the start-up testbench with supply ramps of 1 us and 100 us at each CI
corner (nominal devices). The bias reference follows the end of the ramp by 1 us, and vcm and the
input's DC level by 2 us. Reset is released at 315 degrees of the first period that ends after the
ramp. The settling time counts from the end of the ramp until vout holds within 10 mV of its settled
level.

| ramp | corner | settle_us | vout_settled_mv (about vcm) |
|---|---|---|---|
| 1 us | tt | 11.61 | -8.1 |
| 1 us | ss_cold | 11.61 | -12.1 |
| 1 us | ff_hot | 11.61 | -3.7 |
| 100 us | tt | 13.24 | -8.0 |
| 100 us | ss_cold | 13.24 | -12.0 |
| 100 us | ff_hot | 13.24 | -3.6 |

Every run came up in the working state. The figure is the same at every corner because it is set
by the first time the sample-and-hold tracks after reset (at 12.58 us and 113.21 us), not by the
analog settling. The hold capacitor is still at 0 V then, and connecting it pulls vout down by 254
to 275 mV for about 30 ns. With the 10 us ramp that CI uses, the first track falls while vcm is
still rising and the settling time is 8.9 to 9.8 us over 20 mismatch samples at each corner.

## Supply rejection over mismatch

`make psrr-mismatch` runs the supply-rejection testbench over 10 mismatch samples at tt. The output
is taken as vout against vcm.

| figure | least | greatest | sigma |
|---|---|---|---|
| psrr_fixed_db | 31.67 | 33.71 | 0.61 |
| psrr_derived_db | 32.56 | 35.11 | 0.73 |
| psrr_db (the worse of the two) | 31.67 | 33.71 | 0.61 |
| psrr_gnd_db (vout against ground) | 5.64 | 5.74 | 0.03 |

Every sample meets the specification's 30 dB, so no own row was added. Against ground the derived
case reads about 5.7 dB, because vcm itself then carries half of the ripple.
