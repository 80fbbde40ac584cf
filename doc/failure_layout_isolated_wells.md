# DDCC2's input pairs shorted to vssa through their taps

## What was seen
With DDCC2's input devices drawn like every other nfet, LVS found the layout's tail nets merged with vssa: "port vssa ... also has 4 nfet_01v8_lvt source/drain", with fewer resistors and nets than the schematic. The run was `signoff extract` on a scratch copy of signoff/apf_core.toml (not committed) whose schematic had the resistors at 1.41 um.

## Cause
The schematic ties each input device's body to its own tail (ta, tb, tc, td) so that the Y3/X pair's gm does not move with its common mode. Magic's generator gives each device a p-tap ring in the common substrate, and the script joined that ring to the body net, so every tail was shorted to the substrate and to vssa. Separate bodies need isolated p-wells on deep n-well, which the generator does not draw.

## Fix
The drawing ties those bodies to vssa, and so does the scratch schematic that proved the flow. The layout matches the design only if DDCC2's input pairs keep their bodies on vssa, or if the script gains deep n-well and n-well rings for four isolated p-wells, with the 6.3 um deep n-well spacing that this costs.
