# Loop-break artefacts in the xloop testbench

Three problems were met while building the testbench.

- Breaking only xs of DDCC2 left the regenerative y3 path closed, and the "loop gain" read -1.11 at every frequency. The X2 loop is now measured with y3 held at its DC value, and the Z2 loop with both X loops closed.
- Breaking only xs of DDCC1 left the R1 C integrator loop closed, which crosses unity near 200 kHz. DDCC1's y2 (vc) is now held at DC as well.
- The copies first shared one vcm source. With vc of the X1 copy open at low frequency, its bank current moved vcm and the other copies read pm2 = -303 degrees and a Z2 peak of +33 dB. A 1e3 H inductor hold at y2 also gave numerically broken results at ss_cold. Each copy now has its own vin and vcm sources, and every hold is a 1e9 s low-pass copy through a voltage-controlled source.

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.

## After the loops moved to apf_core's ports

The testbench now opens each loop at apf_core's port pairs and no longer types the core out. DDCC1's
Y2 is joined to vc inside the core, so vc can no longer be held at DC and the R1 C integrator loop
stays closed while the X1 loop is measured. It turns the X1 loop's continuous phase by a whole turn
below its crossing, and the first run read pm1 = 428.4 degrees at tt. The margins are now folded
into (-180, 180] degrees. Against the old testbench with vc held (tt, schematic, first-build cells),
the X1 crossing moved from 3.61 to 3.78 MHz and its margin from 69.4 to 68.4 degrees
(`signoff sim signoff/ocaqps.toml xloop --corner tt -j 2`, and the old deck from a scratch
configuration).

The output buffer's loop is closed inside out_buf, so it is taken from the closed-loop response H
from vx2 to vout as H/(1 - H). A scratch copy of out_buf with its feedback gates on a port of their
own, broken directly with the same loads (the hold switch tracking and the comparator), gave 78.3
degrees at 18.9 MHz at tt against 79.1 degrees at 18.5 MHz from H/(1 - H), and 81.8 against 82.1
degrees at ss_cold. With only the 2 pF load and no hold capacitor, the direct break read 27.5 MHz,
which is how the hold capacitor's 1 pF was found to belong in the buffer's load.

## Folded margins replaced

Folding into (-180, 180] would read a loop at -190 degrees at its crossing as 350 degrees of margin.
The X1 loop is now measured with vc held at AC ground through 1 F, which opens the integrator loop
at AC and leaves vc's DC free, so that loop gain starts near 0 degrees. Every margin is then 180
degrees plus the phase at the crossing, unwrapped from 1 kHz, and a loop past -180 degrees reads
negative. The deck writes the four loop gains and runs `python3 -m ocaqps.xloop` on them. At tt on
the extracted core, the X1 crossing moved from 2.78 to 2.57 MHz and its margin from 69.06 to 70.53
degrees, while the other three figures did not move (`signoff sim signoff/ocaqps.toml xloop --corner
tt -j 1`, the folded deck on commit e499fe8 and the unwrapped one on commit 0ad2d99, both with the
comparator's and sample-and-hold's wire loads).

The closed-loop peaking that the deck now prints found a weak gain margin in DDCC2's X2 loop at
ss_cold (failure note on the X2 loop's closed-loop peaking).
