# DDCC2's input pairs shorted to vssa, then to each other

## What was seen
With DDCC2's input devices drawn like every other nfet, LVS found the layout's tail nets merged with vssa ("port vssa ... also has 4 nfet_01v8_lvt source/drain", and fewer resistors and nets than the schematic). Once the pairs stood in isolated p-wells, LVS still found one well net holding the bodies and sources of all eight input devices, with the four tails in parallel and both degeneration resistors shorted. Both runs were `signoff extract` on a scratch copy of signoff/apf_core.toml (not committed) whose schematic was the design of that time with its resistors at 1.41 um.

## Cause
The schematic ties each input device's body to its own tail (ta, tb, tc, td). Magic's generator gives every device a p-tap ring, which in the common substrate is vssa. In the second layout, each row's body connection used a single metal 2 track under the rings, and with four body nets in one row the four segments lay on that one track.

## Fix
A device whose body is not vssa now sits in its own p-well on deep n-well, walled by n-well with an n-tap to vdda. Neighbouring wells share one wall and tap, and the row keeps 6 um clear for the deep n-well's spacing rules. Each further body net in a row takes its own track below the rings. The rerun had no DRC errors in either deck and LVS matched.

DDCC2's pairs were later given vssa bodies, since wells tied to the sources gave no better THD once the P pair took the bottom of the swing. The script no longer draws deep n-well, and each P pair side keeps its own n-well on its own body track.
