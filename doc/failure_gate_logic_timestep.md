# Gate-level logic missed clock edges under the default time step

## What was seen

The first supply-current run with the logic's gate netlist (`signoff sim signoff/ocaqps.toml current
--corner tt -j 2`, whole chain, apf_core extracted) found trk rising at 90 degrees and stb at 0
degrees after period 12, a quadrant later than the RTL puts them. The gate netlist alone, driven by
the chain's clock and reset sources (a scratch testbench run through `signoff sim` at tt, not
committed), showed the cause. Over 16 periods the quadrant counter's registers held their state
through several clock edges, the first at 4.75 periods, and trk rose at 2, 3, 4, 5.25, 6.25 ... 10.25,
11.75, 13.5 and 14.75 periods instead of at every whole period. Icarus runs of the same RTL with the same stimulus put trk at every 0 degree edge
and stb at every 270 degree edge.

## Cause

The decks run `tran 5n ... 10n` with ngspice's default truncation tolerance (trtol = 7). Around
each clock edge the solver stepped about 0.5 ns at a time, and the flops' internal nodes switched
within one step, with trapezoidal ringing of up to 0.15 V on their outputs. The missed edges come
from the integration, not from the cells. A maximum step of 1 ns gave no miss, but the
16-period run took 6.2 minutes instead of 57 s. Gear integration made it worse.

## Fix

The current testbench sets `.option trtol=1`. The same 16-period scratch run then gives a trk rise
at every 0 degree edge and a stb rise at every 270 degree edge, in 64 s. The testbench also fails
with no figure if trk or stb rises more than 20 ns after its edge in the measured window.

## Again with the search in the logic

With the successive-approximation logic (155 cells synthesised) the same testbench stopped again
without a figure: trk rose at 180 degrees and stb at 90 degrees in periods 12 to 16
(`signoff sim signoff/ocaqps.toml current --corner tt -j 2` on commit aca7384). Runs of the logic
alone, driven as in the chain for 40 us (scratch decks under build/, not committed), gave:

| netlist | setting | trk and stb on their edges |
|---|---|---|
| synthesised | default | no, from period 10 |
| routed (clock tree, hold buffers) | default | no, from period 3 |
| routed | method=gear | no |
| routed | trtol=1 | yes, in all six periods |
| routed | trtol=1, reltol=1e-4 | yes |
| routed, junction areas added to the cells | default | no |

A 1 ns step limit on the whole chain ran past signoff's 30 minute limit for 16 periods. The
testbench keeps trtol=1 and takes the routed netlist, whose clock tree gives every flop the same
sharp edge. Its own check, that trk and stb rise on their edges inside the measured window, stays.
