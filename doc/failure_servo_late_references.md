# DC servo: late references settle too slowly over mismatch

## What was seen

In the CI run of commit 1f6cdfd the recovery testbench read 5.4 to 28.3 us from the references'
arrival to a settled vout over 60 mismatch samples, and 29 of them missed the late_references row's
15 us. The worst were the samples with a large raw offset, such as ss_cold sample 17 (about -97 mV
without the servo, 28.3 us).

## Cause

We saved the servo's nodes in copies of that run's decks (commit 1f6cdfd, schematic servo, extracted
core) and read them period by period.

- When vcm arrives at 22 us the core's own start-up step lifts vout by up to 185 mV until about
  26 us. The servo, on from vcm's arrival, integrated that step and pushed its injection the wrong
  way for a sample whose offset is negative, so vout then fell to -117 mV.
- The fast loop then removed the offset at its small-signal rate, with a time constant near 12 us.
  The row needs the offset gone within about 10 us of the core's step.
- The pair's tail was switched between the two speeds. At the switch the mirror's nodes moved to
  the slow current's levels, which takes tens of microseconds at 7 nA, and vout stepped by 3 to 5 mV.
  That step counts against the 10 mV band as well.
- The detector runs in manual mode, and at each 0 degree edge the hold capacitor kicks vout by about
  a third of how far vout moved over the last period. Once the servo was faster, that kick (about
  -13 mV at 37.7 us) set where vout last left the band.

## Attempts

Runs are copies of the CI run's recovery decks with only dc_servo changed, run by ngspice with the
compatibility mode that signoff sets (`set ngbehavior=hsa`; without it the same deck gave 12.8 us
rather than 28.3 us for ss_cold sample 17). Figures are late-reference settling times in us.

| attempt | ss_cold 17 | tt 5 | ss_cold 12 | other |
|---|---|---|---|---|
| as built, fast tail 3 um | 28.3 | 22.4 | 9.5 | |
| 1: fast tail 9 um | 25.0 | 17.8 | 16.4 | narrow samples now slower |
| 2: fast tail 12 um | 22.1 | 15.8 | 16.1 | |
| 3: 12 um tail, bias cascode on vcm delayed by 1 Mohm and 4 pF | 20.1 | 15.7 | 13.6 | |
| 4: 20 um tail, delay 5 pF | 15.8 | 17.3 | 13.4 | step at the speed switch -4.9 mV |
| 5: separate fast pair (8/4 um, 1 uA, wells on vdda), minimum switch to vint | 16.3 | 15.7 | 15.7 | only 0.25 uA reached vint at 1.62 V |
| 6: 5 with the pair's wells on its sources and low-threshold switches | 16.8 | 15.8 | 15.7 | fast time constant 6.0 us with the excitation, tt |
| 7: 6 with 2 uA, a 16/2 um pair and a 430 kohm zero resistor in series with the integrator | 13.5 | 13.4 | 9.5 | fast time constant 40 us with the excitation, AC loop without an integrator's phase |
| 8: 6 with 1.6 uA, a 32/8 um pair and its own filter at 470 kHz (kept) | 11.9 | 10.6 | not run | fast time constant 4.8 us at ff_hot |

In attempt 7 the excitation's current through the zero resistor swung vint by about 0.4 V, which
clipped the injector, and the short pair's output resistance turned the integrator into a pole at a
few hundred hertz (the loop testbench found -43 degrees rather than -90 at its lowest frequency).
In attempts 1 to 4 a wider tail removes a large offset sooner but integrates more of the core's step,
so samples with a small offset get slower.

## Fix

- The fast speed is a transconductor of its own, whose tail is switched off and whose output is cut
  from vint by a low-threshold transmission gate. The slow pair runs at its own current at all
  times, so no node of it moves at the switch.
- The fast pair (32/8 um, pfet_01v8_lvt, wells on its sources) takes vout through its own filter at
  470 kHz rather than the slow pair's 159 kHz, which keeps the fast loop's margin near 68 degrees at
  a unity gain of 54 to 73 kHz. The long devices keep the fast loop's static error to a few percent.
- The bias cascode's gate takes vcm through 1 Mohm and 4 pF, so the servo starts about 4 us after
  vcm and does not integrate the core's start-up step.

`signoff sim signoff/ocaqps.toml recovery --corner tt,ss_cold,ff_hot --samples 20` on the schematic
servo (working tree after commit d2278a8) reads 8.47 to 12.45 us over the 60 samples (worst ss_cold
sample 17) and the dip 6.67 to 6.69 us. servo_step reads a fast time constant of 5.80, 6.86 and
4.79 us with the excitation at tt, ss_cold and ff_hot (row 4 to 20 us), and servo_loop a fast margin
of 67.9, 68.7 and 68.0 degrees at 64.9, 54.0 and 73.5 kHz.

The detector's kick in manual mode is not mended by this change.
