# Output offset against the plan's budget

## Cause

Every DC error in the core reaches vout multiplied by the gain of ten. The three main terms are DDCC1's offset at vc (its Z1 offset current through R1 and its input offset), DDCC2's input offset, and DDCC2's Z2 offset current through R3. The Z2 term is set by the mismatch of the X2 and Z2 sinks, and those sinks are also the second stage of the X2 loop, so their gate capacitance on na sets the loop's second pole. At a fixed wu2 the smallest offset current such a sink can reach does not depend on its bias current, so at a fixed headroom (the tops' current times R2) the output offset cannot be traded down by size without losing wu2, and with it PSRR and gain at 159 kHz.

## What was seen

The op scratch deck (plain .op of the whole chain, `signoff sim build/scratch/circuit.toml op --corner C --samples 20 -j 2`) prints each term over 20 mismatch samples. Sink sizes tried for the X2 and Z2 stages, tt:

| sinks | R3 | Z2 term at vz (sigma) | wu2 | pm2 |
|---|---|---|---|---|
| five 2/16 at 2.5 uA | 37 kohm | 1.15 mV | 3.6 MHz | 31 degrees |
| five 2/8 at 2.5 uA | 37 kohm | 1.71 mV | 5.5 to 6.7 MHz | 30 to 68 degrees, Z2 loop margin below 0.5 dB |
| five 2/4 at 5 uA (kept) | 18.8 kohm | 1.9 to 2.3 mV | 8.2 MHz | 64 degrees |

Stacking two 32/8 units for each of DDCC1's X1 and Z1 devices halved the Z1 term (vx1 sigma 0.88 mV against 1.75 mV), but the gate capacitance on DDCC1's na cost the X1 loop its gain at 159 kHz. vc then held 0.12 mV of second harmonic against 0.03 mV, and pm1 fell to 45 to 49 degrees. DDCC1 went back to single 16/8 devices.

## Result

Schematic, commit 036adba, op deck, 20 samples each. Terms are referred to the node named, and the output carries about ten times the first three.

| corner | vc | DDCC2 input (vx2 - vc + vin - vz) | Z2 (vz - 0.9 vx2) | buffer | vout, sigma | vout, range |
|---|---|---|---|---|---|---|
| tt | 1.40 mV | 1.60 mV | 2.34 mV | 0.86 mV | 35.5 mV | -90 to +68 mV |
| ss_cold | 1.60 mV | 1.62 mV | 2.67 mV | 0.91 mV | 39.7 mV | -101 to +71 mV |
| ff_hot | 1.24 mV | 1.58 mV | 1.96 mV | 0.84 mV | 31.2 mV | -78 to +66 mV |

The plan's budget of 60 mV at 3 sigma is not met (3 sigma is 94 to 119 mV). The swing was widened instead, so THD at ss_cold with the output shifted by plus and minus 3 sigma stays at 0.66 % and 0.84 % (see the note on THD from the Y3/X handover). Cutting the offset itself needs a loop that holds vout's DC level at vcm (a slow integrator from vout against vcm into z2, or a trim), which is a change of architecture and is not built.
