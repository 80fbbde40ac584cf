# DDCC2 distortion from the Y3/X pair's common mode

The whole chain missed the 1 % THD row at 200 mV peak (tt 1.61 %, ss_cold 2.21 %, ff_hot 1.32 %), almost all of it second harmonic. Harmonics taken at each node showed vc clean and vz and vx2 carrying it, so DDCC2 made it and the Z2-to-Y3 loop (g = 0.9) multiplied it by nine.

We split the error at 2f into two parts. The X2 tracking error, vx2 - (vc - vin + vz), held 0.26 mV of H2 at tt. The Z2 copy error, vz against g vx2, held only 0.06 mV. Doubling the X2 and Z2 stage current changed neither, so the class-A stage was not the cause (it runs at 25 uA per stage, a 20 % modulation).

The Y3/X pair carries the whole output swing as common mode (its tail node moves by 0.19 V), while the Y1/Y2 pair sees only about 25 mV. Its weak-inversion gm therefore followed the output through three paths:

- the tail's drain conductance, worst at ss_cold where the tail sits near the edge of saturation,
- the tail node's capacitance,
- the body effect, since the slope factor n falls as the source rises.

The pair must cancel the Y1/Y2 pair's 20 mV differential input, so a gm ratio that moves by about 1 % with the signal leaves an H2 tracking error of a few tenths of a millivolt. With ideal tail sources and the body tied to the source, the tracking error at 2f fell to 0.01 mV.

The fix is in `ddcc_gain`:

- Each pair has one tail per side and a 16 kohm res_high_po between the two sources. The resistor sets about a third of the pair's transconductance, so tail and gm modulation have less weight.
- Each pair side sits in its own p-well on deep n-well, with body tied to source. This removes the body-effect term and gives 10 mV more tail headroom at ss_cold.
- The tails are 26/8 um per side, up from 20/2 um per pair, for output resistance.
- Cc drops from 578 fF to 392 fF and rz rises from 19.5 to 24.4 kohm. This keeps the X2 loop gain and wu2 with the lower Gm (pm2 63 to 66 degrees).
- Cz in `apf_core` drops from 800 fF to 468 fF. Cc is part of Cx, so this keeps g at 159 kHz within 0.02 degrees of its old phase and restores the gain (19.99 dB at tt).

THD now reads 0.50 % (tt), 0.61 % (ss_cold) and 0.49 % (ff_hot).

Things we tried and dropped:

- Long tails alone left about 1 % of H2 at tt.
- Deep n-well with long tails still left about 0.9 % of H2 at ss_cold.
- Degeneration without deep n-well left 1.0 % of H2 at ss_cold.
- With rz at 34 kohm, or Cc at 200 fF, rz and the driver gate capacitance put a pole near wu2, and pm2 fell to 40 to 46 degrees at ss_cold.
- A MIM on x in place of the removed part of Cc cost 10 degrees of pm2.

The change moved two things outside this cell, which the owners of those files must follow up:

- Tying the pair bodies to their sources removes their gate-to-bulk capacitance from vc, vin, vz and vx2, and this upsets the vssa-referred balance at vz. The derived-vcm PSRR case fell from 40 to 45 dB to 31.0 dB at ss_cold. xcb2 at 9.0 to 10.5 um square (about 190 fF) with Cz at 16.5 to 17.4 um square brings it back to 35 dB, and the fixed case of 34 dB then limits.
- benches/xloop.sp builds its own copy of the core with Cz at 20 um square. It must follow apf_core's Cz.

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.

## Later change

The deep n-well went out when DDCC2 gained its P pair. With the P pair taking the bottom of the swing, THD at 189 to 195 mV peak with the pair bodies on vssa read 0.71 % at ss_cold and 0.61 % at ff_hot, against 0.65 % and 0.84 % with the bodies on the sources (scratch gain bench without nodesets, harmonics fitted at vout, schematic, the netlist of commit ab82b32). The tails are now 40/8 from an 80/8 diode, so they keep the equal L of the mirror. See the notes on the latched states and on THD from the Y3/X handover.
