# DC servo: the injector's input gate unbalanced the integrator

## What was seen

The first injector had a 4/4 um nfet_01v8_lvt pair. In the servo's loop testbench, with the sense
input opened and vssa rippled at 159 kHz (schematic, ff_hot, injector alone), vint moved by 1.1 % of
the ripple at every frequency from 1 kHz to 159 kHz, and the current into a held z2 was 30 nA per volt
of ripple (33 Mohm to the rail against the 200 Mohm aim).

## Cause

A flat ratio is a capacitive divider. The injector's input device sits in weak inversion, where most
of its 140 fF of gate goes to the body (vssa) and not to the channel, so vint saw about 110 fF to vssa
against the 10 pF integrating capacitor to vcm.

## Fix

The pair was cut to 1/2 um. vint then moved 0.1 % of the ripple at 159 kHz, and the tracking of vint
against vcm with supply-derived references reads -65.3 dB at tt (servo loop testbench). The sense
pair's own gate, on the filter node, does not load vint.
