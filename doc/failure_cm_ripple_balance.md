# Derived-vcm ripple through unbalanced node capacitance

With vcm and vin derived from vdda/2, the X nodes follow the ripple while their vssa-referred capacitance does not. Z copies that capacitive current, and the Z side has a different amount of vssa-referred capacitance, so a net ripple current reached vc (DDCC1) and vz (DDCC2). The derived case read 28.5 dB at ss_cold. The two errors had opposite signs, so reducing either one alone made the total worse (21 to 25 dB).

Two MIM capacitors to vssa now even out each side (60 fF at nx1, 300 fF at vz, sizes found by nulling each node's ripple). The derived case now reads 36.5 to 37.5 dB over the three corners.

Tying DDCC2's pair bodies to their sources (the distortion fix) took their gate-to-bulk capacitance off vz, and the derived case fell to 31 dB. The vz capacitor is now 9.75 um square (about 190 fF) and Cz 17 um square, and the derived case reads 35.1 to 35.9 dB over the three corners (`signoff sim signoff/ocaqps.toml psrr`, schematic).

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.
