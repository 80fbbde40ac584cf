# THD from the Y3/X handover with the output shifted low

## Cause

The Y3/X pair carries the output swing as common mode. Where its tail current moves from the N pair to the P pair, the pair's transconductance and gate capacitance change with the signal, and the X2 tracking error picks up second and third harmonics that the Z2 loop multiplies. With vb one pair gate drive plus 25 mV above vssa (0.47 V at ss_cold), the handover began inside the swing once the output sat below vcm by the offset's 3 sigma.

## What was seen

At ss_cold, with the input's DC level moved so that vout sat 84 mV below vcm and 196 mV peak, THD was 4.1 %. The X2 tracking error held 0.50 mV of second and 0.39 mV of third harmonic. The same case with the handover devices' gates on vssa read about 0.5 %, and widening the X2 and Z2 sinks or the buffer's input pair changed nothing. A P pair of one 5 um unit a side made it worse (its transconductance no longer matched the N pair's).

## Fix

- vb comes from eight 25/1 pair units at 2.5 uA, half a pair side's current density, with no resistor. It is now 0.29 V at ff_hot to 0.40 V at ss_cold, below the working swing.
- The Y1/Y2 and Y3/X pairs grew from two to four 25/1 units a side, which lowers the N pair's gate drive by about 20 mV and so moves the N tails' saturation edge down. Cz rose to 30 um square and Cc to 15 um square with 35 kohm to hold pm2 and the Z2 loop margin, and the Y1/Y2 tails carry 10 % more current than the Y3/X tails to hold the gain at 159 kHz.

## Runs

Schematic, commit 036adba, ss_cold, scratch deck s_thdoff (the gain bench without nodesets, with the input amplitude and DC level set per case), `signoff sim build/scratch/circuit.toml s_thdoff_m119 --corner ss_cold -j 2` and its siblings. The 3 sigma of 119 mV is the op bench's sigma of 39.7 mV at ss_cold over 20 samples.

| output DC against vcm | output peak | THD |
|---|---|---|
| +119 mV | 197 mV | 0.66 % |
| +3 mV (no shift) | 202 mV | 0.66 % |
| -120 mV | 200 mV | 0.84 % |
