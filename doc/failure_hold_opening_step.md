# Opening step of the hold switch on vout

## What was seen
With the soft start in place, the largest step left on vout at ff_hot (scratch testbench of out_buf, the S/H, the comparator and the drivers, lag 82 degrees) was 3.1 mV at the hold switch's opening at 90 degrees, against 2.1 mV with the single switch. Two changes were tried, and neither was kept.

| change | opening step, ff_hot | flip lag, ff_hot (detector testbench) |
|---|---|---|
| three-step switch as built | 3.10 mV | 89.892 deg |
| half-size dummies on the vout side of the main switch (two-step version) | 3.49 mV, from 2.87 mV | not run |
| soft and firm switches on the hold side of their resistors | 2.36 mV | 90.166 deg |
| the same with half-size dummies on those switches | 2.50 mV | 90.108 deg |

## Cause
The step rises within 0.3 ns of the opening edge, so it is charge coupled from the switches and not out_buf's response. Most of it is the gate overlap of the main switch's 12 um PMOS, which trk_n drives up while the 6 um NMOS's gate falls. Dummies on the vout side add overlaps of their own on the same edges. With the small switches on the hold side, their gate edges land on the hold capacitor instead, as a pedestal of about 2 mV at ff_hot, and the flip point moves by 0.27 degree.

## Fix
None yet. The small switches stay on the vout side, where the detector's flip point is unchanged, and the opening step is carried in the open items with the thd_vout_step row.

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, on commit d2278a8 with the cells changed as described and on commit cfdafce.
