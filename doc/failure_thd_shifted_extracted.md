# Distortion with the output moved 3 sigma low, extracted core

## What was seen

The CI run on commit d774091 read thd_shifted at 1.52 % at ss_cold with the output's DC level moved by -115 mV (3 sigma of the output offset there), against 1 %. The output peak was 198.4 mV, so the input had been set right. The same deck on the schematics (`signoff sim signoff/ocaqps.toml ... --schematic --samples 0`) read 0.75 %, and +115 mV read 0.83 % on the extracted core.

With DDCC1's larger compensation capacitor (failure note on DDCC1's margin after the longer R1), `signoff sim signoff/ocaqps.toml thd --corner ss_cold --at shift=-115m -j 2` on the extracted core gives 1.52 % at -115 mV and 0.57 % at -80 mV. The distortion rises steeply between the two, so the negative peak (vout about 0.50 V at 1.62 V) meets a headroom edge there.

## Runs that separate the cause

Base run: `signoff sim signoff/ocaqps.toml thd --corner ss_cold --at shift=-115m --samples 0 -j 1` on commit 2a7b5fd (extracted apf_core, nominal devices). Each case below copies that run's folder, edits the extracted netlist or the deck's cells as stated, and reruns the same deck with ngspice. The harmonics are a least-squares fit of vout - vcm over the last two of eight periods, the window that the bench's own measurement uses.

| case | THD | h2, h3 (mV) |
|---|---|---|
| as built | 1.51 % | 2.11, 1.95 |
| out_buf replaced by an ideal follower | 1.39 % | 1.92, 1.79 |
| DDCC2's four Y pair tails replaced by ideal 2.5 uA sources | 1.01 % | 0.96, 1.46 |
| both of the above | 0.97 % | 1.15, 1.25 |
| the same deck at shift = 0 (as built) | 0.61 % | 0.98, 0.57 |

Probes in the as-built case show what moves at the negative peak:
- The Y3/X N pair's tail nodes (tb, td) fall to 0.08 to 0.09 V, where the 40/8 tail devices leave saturation. Their currents swing 2.21 to 2.46 uA over a period (4 % at the fundamental, 1 % at each of h2 and h3).
- The Y3/X tail current sets the Y3/X pair's Gm, and the ratio of the Y1/Y2 pair's Gm to it is the coefficient of vc - vin in DDCC2's X voltage. The Z2 loop then multiplies the error by about ten.
- ib_gain, the gate line of those tails, moves 2.6 mV at the fundamental and 1.0 mV at h2. The ten X2 and Z2 current limiters (80/4, in triode) hang on the same line, and their drains swing with the sink currents.
- The handover devices carry at most 0.07 uA, so the P pair has not yet taken over at -115 mV.

So the edge is the Y3/X pair's tail headroom at the bottom of the swing, with the shared bias line adding to it. Even with ideal tails and an ideal output buffer the figure is 0.97 %, against 0.61 % with the output centred.

## Attempts

Each attempt edits the extracted netlist of the base run: device sizes or gate nets only, with the wiring as drawn.

1. Start the Y3/X handover earlier, so that the P pair takes the tail current before the N tails leave saturation. vb was raised by 50 mV and by 100 mV (an ideal offset on the handover devices' gates). THD rose to 1.79 % and 4.86 %. The N-to-P handover bends the Gm more than the tails' loss of headroom does.
2. Give the X2 and Z2 sink limiters a gate line of their own, so that they no longer move ib_gain. Gates fed through 100 kohm with 2 pF to vssa: 1.91 %. Gates on a fixed 0.599 V: 5.69 %. The same with the limiters twice as wide (a limit of four units): 2.55 %. Limiters twice as wide on ib_gain: 2.57 %. The limiters reach about 80 % of their limit at the negative peak. Their gates following their drains through ib_gain was raising that limit, so cutting the coupling pushes the sinks into limiting. Wider limiters load ib_gain more.
3. Give the X2 and Z2 sinks more headroom with wider units (2/4 to 4/4 and to 8/4). THD rose to 2.21 % and 3.32 %, because na falls and the limiters' source nodes rise toward their limit.

## Cause and the way on

At ss_cold and 1.62 V, an output centred 115 mV below vcm puts the negative peak at about 0.50 V. There the Y3/X N pair's tails, DDCC2's sinks and out_buf's tail are all at their headroom edge together. No single device change in the three attempts brings THD under 1 %. Even the bound with ideal tails and an ideal buffer (0.97 %) leaves no margin.

The lever is the 3-sigma offset itself: THD is 0.57 % at -80 mV. Its fix is a slow loop that holds vout's DC level at vcm (failure note on the output offset). That is a change of architecture, and it needs its own review before it is built. thd_shifted stays in the open items with its best figure, 1.52 % on the extracted core, next to the output offset.
