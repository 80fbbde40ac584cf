# Loop-break artefacts in the xloop testbench

Three problems were met while building the testbench.

- Breaking only xs of DDCC2 left the regenerative y3 path closed, and the "loop gain" read -1.11 at every frequency. The X2 loop is now measured with y3 held at its DC value, and the Z2 loop with both X loops closed.
- Breaking only xs of DDCC1 left the R1 C integrator loop closed, which crosses unity near 200 kHz. DDCC1's y2 (vc) is now held at DC as well.
- The copies first shared one vcm source. With vc of the X1 copy open at low frequency, its bank current moved vcm and the other copies read pm2 = -303 degrees and a Z2 peak of +33 dB. A 1e3 H inductor hold at y2 also gave numerically broken results at ss_cold. Each copy now has its own vin and vcm sources, and every hold is a 1e9 s low-pass copy through a voltage-controlled source.

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.
