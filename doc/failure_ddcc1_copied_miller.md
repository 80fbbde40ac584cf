# DDCC1 Miller capacitor copied into the bank

DDCC1 first used Miller compensation from its gate node to x. Z1 copies the X1 device current, so the Miller current (2.5 pF against a 10.5 pF bank) appeared at vc. The vc transfer lost its all-pass shape, the gain fell to 15 to 17 dB and the lag at C = 10.5 pF rose by about 15 degrees. At ss_cold the X1 loop also had no phase margin (pm1 between -10 and 0 degrees) with the small X1 stage.

DDCC1 is now compensated by a shunt capacitor from its gate node to vdda. No compensation current leaves x, the gain is 19.8 to 20.1 dB, and pm1 is 72 to 75 degrees at wu1 = 2.1 to 4.0 MHz.

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.
