# Balance MIM on z2 made the derived case worse

With references from half the supply, the references term of the supply-terms deck was -26 to
-30 dB at every corner. We took it for the Miller capacitor's current, which the X2 stage supplies
and Z2 copies, and gave z2 an equal capacitance to vssa: an 18 um MIM from z2 to vssa (xcb2), with
Cz cut from 30 to 23.92 um square so that z2's total stayed the same.

## Run

`make psrr-terms` on commit e499fe8 with the folded out_buf and this change, extracted core. The
fixed case did not move (41.02 dB at tt, as before), which confirmed that the split left the
all-pass response alone. The references term grew to -20.3 to -20.9 dB at about the same phase,
and the derived case fell to 20.9 to 22.3 dB at every corner.

## Cause

In this drawing z2 already carries more vssa-referred capacitance than x2 in the common-mode path,
so the capacitance had to go on the X2 side. The sign was taken from reasoning on the Miller
capacitor alone, which misses the Y3 gates and the wiring.

## Fix

A MIM from x2 to vssa (xcx) was added instead, with Cz enlarged to keep R3 Cz against R2 Cx, and
sized with the balance MIMs at x1 from the measured response to a step in each (note on supply
terms).
