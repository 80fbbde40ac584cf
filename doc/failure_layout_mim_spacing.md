# Metal 3 too close to the MIM bottom plates

## What was seen
The first drawn core failed DRC on the MIMs alone. KLayout's deck reported 7 errors of capm.2b_a (bottom plate to other metal 3 under 1.2 um) and Magic reported 30 of capm.11 (MIM spacing to unrelated metal 3 under 1.34 um). Every other rule passed. The run was `signoff run --only drc,lvs,pex` on a scratch copy of signoff/apf_core.toml (not committed) whose schematic had the resistors at 1.41 um.

## Cause
The via stack that takes each top plate down to its metal 2 track had its metal 3 landing 0.55 um above the bottom plate, and the MIMs stood 1 um from the outermost metal 3 trunk of the spine and 2 um from each other. Metal 3 next to a bottom plate needs 1.34 um in Magic's rules, more than the ordinary metal 3 spacing.

## Fix
The script keeps 1.7 um between a bottom plate and any other metal 3 (the top plate's landing, the spine and the next MIM). The rerun had no DRC errors in either deck.
