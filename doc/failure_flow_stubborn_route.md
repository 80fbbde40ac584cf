# Logic flow: detailed routing took 13 minutes

## What was seen

The calibration logic (318 instances with taps and fill) went through the stock flow in about
14 minutes, 13 of them in detailed routing. In the CI run of commit 1f6cdfd the logic_flow testbench
ran the flow a second time beside the simulations and did not finish within its 20 minutes.

## Cause

The router's log (5_2_route.log of `make gates` on commit d2278a8) shows 67 violations after the
first pass and 5 metal spacing violations left from the fourth iteration on. They stayed through
25 more iterations of a few seconds each, and the 29th, a stubborn-tiles pass, cleared them in 2.5
minutes of wall time. The floorplan had a core utilisation of 30 % and a placement density of 0.5,
which packs the few cells tightly in the middle of the core.

## Attempts

| core utilisation | placement density | detailed routing |
|---|---|---|
| 30 % | 0.5 | 13 min, clean at the 29th iteration |
| 30 % | 0.35 | still 4 violations after 6 minutes, stopped |
| 20 % | 0.3 | clean, whole flow 127 s on one core |

Setup and hold slack at 20 % and 0.3 are 2.84 and 0.133 ns (slow and fast corners with the 5 %
derate), against 2.87 and 0.129 ns before.

## Fix

- The floorplan is 20 % and 0.3.
- The flow runs once, in `make gates`, and the logic_flow testbench reads that run's reports. It
  fails if the run is missing or older than the RTL, the constraints or the flow's scripts.
