# DDCC2 latched states

## Cause

Z2 copies the X2 current into R3, which is 0.9 of R2, so the Z2-to-Y3 loop has a gain of 0.9. The chain gains extra DC solutions wherever that gain rises above one, or wherever the Y3/X comparison dies.

- Low state. When vx2 and vz fall below about 0.5 V, the N tails of the Y3/X pair leave saturation and the pair turns off. The Y1/Y2 pair and the offsets alone then set the driver gates, the X2 and Z2 sinks run fully on against their limiters, and R2 and R3 hold vx2 and vz about 0.7 V below vcm with both loops dead.
- High state. In the first build the X2 tops gave 25 uA into 41 kohm, so vx2 met the tops' saturation edge before their current limit. X2's current then fell while Z2's did not, the copy ratio passed 1/0.9, and vx2 and vz stayed near vdda.

The first build steered the benches away from both states with nodesets, which a chip does not have.

## What was seen

A plain operating point of the whole chain without nodesets, with 20 mismatch samples, put vout 0.64 to 0.70 V below vcm in some samples at tt and ss_cold (vout - vcm from -704 to +86 mV at tt, -642 to +91 mV at ss_cold). A first repair took the N tail current from the right folding node once the tails collapsed, with no P pair. The operating point then held in 60 of 60 samples, but a DC sweep of vin at ss_cold still had a low state: at vin = vcm - 22 mV the output sat at -437 mV on the upward sweep and at -225 mV on the downward one. The collapsed tails left the detector too little current to beat the Y1/Y2 pair's drive.

## Fix

- The Y3/X comparison hands over to a P pair near the bottom rail. Two N devices on each Y3/X tail, with their gates on vb, take the tail current as the common mode falls and mirror it into the tails of a degenerated lvt P pair. Its drains return to the folding nodes through NMOS turnarounds, with the N pair's sign. The comparison keeps its transconductance down to the rail, so the low state has no solution. vb is the gate drive of eight pair units at 2.5 uA, 0.29 V at ff_hot to 0.40 V at ss_cold, which keeps the handover below the working swing (see the note on THD with a shifted output).
- The X2 stage limits on current. R2 and R3 use 2.1 kohm units (21 kohm and 18.8 kohm at tt), and ten 2.5 uA tops give 25 uA, so x limits at vcm + 0.52 V before the tops leave saturation. The sinks limit at twice their unit current in xk. Z2 therefore limits together with X2 at either rail and the loop gain stays below one.

## Runs

Schematic, commit 036adba, scratch testbenches under build/ that are not committed, each run as `signoff sim build/scratch/circuit.toml BENCH --corner C --samples 20 -j 2`.

| bench | what it does | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| op | plain .op of the whole chain, no nodesets | 20 of 20 working, vout - vcm -90 to +68 mV | 20 of 20, -101 to +71 mV | 20 of 20, -78 to +66 mV |
| late | supply ramp from zero, vcm and the input's DC level 10 us later, then a 40 mV, 5 us dip of the input's DC level | 20 of 20 settle and recover, -86 to +67 mV | 20 of 20, -98 to +69 mV | 20 of 20, -74 to +65 mV |
| dcsweep | vin from vcm - 60 mV to vcm + 60 mV, up and down | - | 20 samples, largest up/down difference 0.05 mV | - |

The late bench ramps the supplies from zero in 5 us, brings vcm and the input's DC level in at 15 us, and takes the output's mean over one period against vcm 32 us later and again 35 us after the dip ends. A locked sample would read about 0.3 V or more below or above vcm.
