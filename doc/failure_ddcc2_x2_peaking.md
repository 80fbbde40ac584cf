# X2 loop's closed-loop peaking at ss_cold

The loop testbench's peaking figure reads 2.42 dB for DDCC2's X2 loop at ss_cold, against the
2 dB of the peaking_ddcc2 row, while the same run gives that loop 78.0 degrees of phase margin
(`signoff sim signoff/ocaqps.toml xloop --corner ss_cold,ff_hot -j 2`, extracted core, commit
0ad2d99). At tt and ff_hot the figure is 0.02 and 0.04 dB.

The loop gain crosses unity at 5.93 MHz with its phase at -102 degrees, but above the crossing it
falls only about 3 dB an octave. It is still -2.4 dB at 10 MHz and -4.4 dB at 15 MHz, where the
phase has reached -123 and -164 degrees, and it passes -180 degrees near 16.8 MHz at -5.6 dB. So
|1 + T| comes down to 0.46 at 15 MHz, and |T/(1 + T)| rises 2.4 dB above its low-frequency value
there. The margin at the crossing says nothing about it, because the loop stays near unity for
more than an octave past the crossing, and the gain margin of 5.6 dB is the real limit.

The row stays at 2 dB, the peaking of a two-pole loop at about 47 degrees. The fix belongs to
DDCC2's compensation, which must bring the gain down faster above the crossing (or move the second
pole group higher) at the slow corner, and then be read again at the crossings of the
specification's ranges. Not yet done.
