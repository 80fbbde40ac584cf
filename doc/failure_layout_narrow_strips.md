# Source and drain of a narrow device left open

## What was seen
LVS reported two unmatched layout nets, each with one pfet_01v8 source or drain, and the schematic net pc of DDCC2 unmatched. The run was `signoff extract` on a scratch copy of signoff/apf_core.toml (not committed) whose schematic had the resistors at 1.41 um.

## Cause
The script finds a device's source and drain strips among its metal 1 shapes by height. The bias diode xmf (w = 1 um) has strips exactly 1 um tall, and the test took only those taller than 1 um, so both strips were left unconnected.

## Fix
Strips are now told from the 0.23 um gate pads by a 0.5 um height. The track pitch went from 0.7 to 0.6 um so that two tracks fit within such a strip. LVS then matched.
