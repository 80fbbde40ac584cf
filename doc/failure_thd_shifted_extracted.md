# Distortion with the output moved 3 sigma low, extracted core

## What was seen

The CI run on commit d774091 read thd_shifted at 1.52 % at ss_cold with the output's DC level moved by -115 mV (3 sigma of the output offset there), against 1 %. The output peak was 198.4 mV, so the input had been set right. The same deck on the schematics (`signoff sim signoff/ocaqps.toml ... --schematic --samples 0`) read 0.75 %, and +115 mV read 0.83 % on the extracted core.

With DDCC1's larger compensation capacitor (failure note on DDCC1's margin after the longer R1), `signoff sim signoff/ocaqps.toml thd --corner ss_cold --at shift=-115m,-80m -j 2` on the extracted core gives 1.52 % at -115 mV and 0.57 % at -80 mV. The distortion rises steeply between the two, so the negative peak (vout about 0.50 V at 1.62 V) meets a headroom edge there.

## Cause

Not established. The edge lies in the same region as the Y3/X pair's handover to its P pair and out_buf's tail (see the note on THD from the Y3/X handover), and the drawn core's extra capacitance on x2 and z2 moves it by some tens of millivolts against the schematic. No run has yet separated the two.

## Fix

None yet. The row thd_shifted stays in the open items with this figure. The offset itself is the larger lever (the output-offset note), since a smaller 3-sigma shift keeps the negative peak away from the edge.
