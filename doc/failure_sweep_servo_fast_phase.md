# Code sweep fitted inside the servo's fast phase

With the DC servo in, the code sweep fitted code 0 over periods 4 to 6, while the servo still ran at
its fast speed (until about period 7 after reset). The fast loop's unity gain of 15 to 20 kHz gives
it a phase effect at 159 kHz of several degrees of loop phase, so the lag read at code 0 moved.

## Run

CI run of commit 1f6cdfd, crossings configuration, sweep at ss, 1.62 V, 70 C with high passives:
code 0 read 86.96 degrees on nominal devices (85.35 before the servo), and over 20 mismatch samples
87.04 degrees mean with a sigma of 1.03 degrees. The mean plus 3 sigma, 90.12 degrees, misses the
crossing_range_low_mismatch row (at most 90 degrees).

## Fix

The sweep now fits code 0 over periods 9 to 11 and code 31 over periods 14 to 16, both after the
fast phase. `signoff sim signoff/ocaqps_crossings.toml sweep --corner ss_hot_passives_high -j 4` on
the fixed deck read 86.10 degrees on nominal devices, and samples 1 to 7 read 0.83 to
0.91 degree below their values in the CI run above. The rest of the run is in the results page's
CI run. The trim search's decisions still run inside the fast phase (open item).
