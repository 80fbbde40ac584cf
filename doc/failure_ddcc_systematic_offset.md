# Systematic offset from unequal pair drain voltages

With NMOS X and Z drivers under a PMOS lvt mirror, the output side of the first stage rests at the driver's gate-source voltage while the diode side rests at vdda minus the mirror's gate-source voltage. The two halves of each input pair then see drain voltages 0.3 to 0.6 V apart, and with L = 1 um the drain-induced barrier lowering gave DDCC1 a systematic offset of -7 to -18 mV. The core's DC gain of ten put vout 127 mV (tt) and 291 mV (ff_hot) below vcm.

DDCC1 now drives its X and Z stages with PMOS lvt devices at the mirror's current density, so both sides of the first stage rest at the same voltage. DDCC2 uses a folded cascode whose NMOS mirror matches its NMOS drivers. The nominal vout offset is now -13, -9 and -4 mV at ss_cold, tt and ff_hot.

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.
