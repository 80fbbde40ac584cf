# Supply ripple coupled into vc

## Cause

vc is a high-impedance node at 159 kHz (the bank's reactance, about 110 kohm), and DDCC2's Y1 gates sit on it. Their drains are the folding nodes, which follow vdda because pc is referred to vdda. The gate-drain capacitance therefore injects supply ripple into vc, and DDCC2 multiplies it by ten. Doubling the Y1/Y2 pair doubled the injection.

## What was seen

An AC scratch deck (psac, vdda with an AC source, the references fixed or taken from half of vdda, `signoff sim build/scratch/circuit.toml psac --corner tt -j 2`) put the ripple at vc at -49.8 dB with fixed references, which is -29.8 dB at vx2 after the gain of ten. The transient psrr bench without nodesets read 28.2 dB (derived references) and 30.8 dB (fixed) at tt.

## Fix

A ripple current into x1 is absorbed by DDCC1's X1 stage, and Z1 copies that correction into vc with the opposite sign. A 3.5 um square MIM from x1 to vdda (xcb3) gives x1 the same vdda-referred coupling as vc, so the two cancel. Once the pairs' bodies moved to vssa, vc also carried more vssa-referred gate capacitance, and xcb1 (x1 to vssa) grew from 5.5 to 9 um square. Both were set on estimated wire loads and must be set again after extraction.

## Runs

Transient psrr bench with the nodesets removed (scratch copy s_psrr), commit 036adba, schematic:

| corner | fixed references | derived references |
|---|---|---|
| tt | 37.6 dB | 35.3 dB |
| ss_cold | 41.6 dB | 34.3 dB |
| ff_hot | 36.6 dB | 34.8 dB |

With fixed references the buffer now limits: out_buf alone rejects vdda by 38.7 dB at tt, because its input device's drain follows vdda through the mirror diode while the feedback device's drain does not.

On the extracted core, xcb1 is now 7.555 um square and xcb3 4.17 um square, sized by nulling the output ripple at tt in both reference cases. The crossings document gives the runs in section "Wider code range on the extracted core".
