# Comparator offset ten times the preamp's own

## What was seen
With 40 kohm preamp loads, a minimum-length StrongARM input pair and 1 um and 2 um cross-coupled devices, the input-referred threshold over 20 mismatch samples at tt had a sigma of about 15 mV, and seven samples ran past the +-20 mV search window. The preamp alone, measured at its operating point, had a sigma of 1.47 mV and a gain of 7.

## Cause
The 40 kohm loads left the preamp outputs, and so the latch inputs, at about vdda - 0.4 V (1.42 V at tt). The latch input pair then ran at about 0.8 V of overdrive, where its gm/I is low, so the mismatch of the small cross-coupled devices (8 to 11 mV sigma each) set a latch offset near 100 mV. Divided by a preamp gain of 7, that gave the 15 mV.

## Fix
- The preamp loads are 80 kohm (res_high_po, 0.69 um wide, to keep their parasitic capacitance low). The latch inputs now sit near vdda - 0.8 V and the preamp gain is 11 to 14.
- The latch input pair is nfet_01v8_lvt at L = 0.5 um, two 4 um devices a side, so it keeps some gain at the lower input level of ss_cold (0.7 V).
- The cross-coupled NMOS and PMOS are two 2/0.5 um devices a side.

The threshold sigma is now 1.6 mV at tt and 1.59 mV at ss_cold (20 samples each), and the preamp delay stays below 3.2 ns at ss_cold over the input common-mode range.

The figures in this note are schematic, from `signoff sim` runs of scratch testbenches that are not committed, at the corners named.
