# DDCC2 latch at the bottom rail

Z2 copies the X2 current into R3, and R3 is 0.9 of R2, so vz normally sits above vx2 and pulls the Y3/X pair back. When both nodes fall near the ground rail this fails in two ways. The Y3/X tail starves and the pair switches off, or the X2 drivers enter triode first because vz has more headroom, and Z2 then sinks more than X2. Either way the loop holds vx2 near 0.1 V. A supply-ramp transient with 20 mismatch samples ended with vout at 0.16 to 0.21 V in several samples at tt and ss_cold, and the DC operating point found the same state in about half of the samples.

Each X2 and Z2 driver now has an NMOS device in its source (xk*, W = 64 um, L = 4 um, gate on the bias diode). It sits in triode in normal operation and caps the sink current, so vx2 and vz cannot be pulled low enough to starve the pair. The same start-up testbench now settles in all 60 samples (vout within -117 mV and +84 mV of vcm). The device also degenerates the drivers, which brought the Z2/X2 copy error from 0.56 % to 0.14 % (sigma, tt).

A detector that pulled the driver gate down when x fell below vin minus a threshold was tried and removed. It created new DC equilibria with the detector half on. Note that a DC operating point can still land on a latched solution for some mismatch draws. Steering the driver gate nodes (na, nd) to 0.83 V with a nodeset, their working value at every corner, removed this in every AC testbench run here.

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.
