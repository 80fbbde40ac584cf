# Supply ripple copied through the X2 Miller capacitor

The first DDCC2 had PMOS X and Z drivers with a Miller capacitor from their gate node to x. With supply ripple the gate node must follow vdda to hold the driver current, so the Miller capacitor carried a current of about 1.25 uA/V at 159 kHz. Z2 copies the whole X2 device current, this current included, and the Z loop multiplies it by ten. The psrr scratch testbench read 7.7 dB (fixed vcm) and 12.9 dB (derived vcm) at ss_cold.

DDCC2 is now a folded cascode with an NMOS mirror, and its X2 and Z2 drivers are NMOS devices whose gate node is referred to vssa. The Miller capacitor then carries no ripple current. The same testbench now reads 36.9 dB and 37.0 dB at ss_cold.

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.
