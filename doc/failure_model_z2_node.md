# Model lag 1.3 degrees short at the reset code

## What was seen

The first model took DDCC2's Z node load Yz from a test that drove vz with Y3 held, and the
DDCC1 and DDCC2 equations alone. At tt (nominal devices, apf_core extracted) it gave 95.80 degrees
at code 16 with vcm ideal, where an AC run of the closed chain gave 97.11 degrees. Separately, the
same closed chain read 96.32 degrees with the testbenches' 20 ohm vcm source and 97.36 degrees with
an ideal one (3-period transients at code 16), so the vcm source is worth about 1 degree as well.

## Cause

- In the chain, Y3 is tied to vz, so the Y3 gates load vz. With Y3 held by its own source that
  current never reached vz, and the Z2 loop multiplies the missing phase of Yz by about nine.
- The input devices of DDCC2 couple some current into vz and vc directly (gate-drain capacitance to
  the folding nodes), beside a ix. In closed loop vz swings about nine times vin, so this matters.
- Every passive returns to vcm. The output and Z currents of DDCC2 (about 20 uA per 20 mV of input)
  move vcm by some 0.4 mV through 20 ohm, which the core sees as 2 % less input in quadrature.

## Fix

The AC deck now records the held Y3 source's current in every test. The model counts the Y3 gates
in Yz and carries the couplings into vz and vc as their own terms (Fz, Fzc and Fcz in the model
note), and it solves vc and vz together. It also applies the 20 ohm vcm source through the return
current J. With the fix the model gives 97.09 degrees with vcm ideal and 96.02 degrees with 20 ohm,
against 97.11 and 96.07 degrees from AC runs of the closed chain. The remaining 0.30 degree to the
transient at the working swing is the large-signal term, which the model took from the chain
transient at code 31 at the time and now takes from a block deck of the gain stage and buffer
(model note, "Signal path").

Runs: scratch decks of ocaqps/modelbench.py on signoff's tt header and netlist (the netlist of
`signoff sim` with apf_core extracted), outside CI.
