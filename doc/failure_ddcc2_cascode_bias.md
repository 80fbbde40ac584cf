# DDCC2 cascode gate in triode

## Cause

The folding cascodes' gate pc was set by a weak PMOS diode against an NMOS sink. sky130's pfet_01v8 has a threshold near 1.06 V at tt, so a regular PMOS diode and regular cascodes left almost nothing for the folding sources at 1.62 V.

## What was seen

In the first build pc sat at 32 mV at ss_cold with xme in triode. With a 2/4 regular diode in the new cell, pc read 0.21 V at ss_cold. With a 16/4 regular diode the folding sources sat at 0.10 V of source-drain voltage against 0.23 V of saturation voltage at tt (op3 scratch deck, `signoff sim build/scratch/circuit.toml op3 --corner tt --schematic -j 2`).

## Fix

The cascodes are now lvt devices (8/1) and pc comes from a 1/4 lvt PMOS diode fed by xme, a 2.5 uA copy of ib with the diode's L. The same deck, on commit 036adba:

| corner | pc | folding source VSD | its saturation voltage |
|---|---|---|---|
| tt | 0.73 V | 0.39 V | 0.23 V |
| ss_cold | 0.46 V | 0.36 V | 0.22 V |
| ff_hot | 1.00 V | 0.44 V | 0.25 V |

xme stays saturated with 0.46 V on its drain at ss_cold.
