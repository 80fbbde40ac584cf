# Co-simulated logic stopped after an ngspice reset

## Cause

The first sweep and supply-rejection decks ran several transients in one ngspice session, with
`alterparam` and `reset` between them. The d_cosim instance does not come back after `reset`. The
Verilator model keeps its state from the first run, and its outputs stay at 0 in the next one.

## What was seen

With behavioural stand-ins for the analog cells, the second transient of the supply-rejection deck
showed the lag of code 0 although the pins held code 16. A deck that ran the same transient twice read
code_out4 at 0 V all through the second run.

## Fix

Every deck with the logic now makes one transient. The sweep deck steps the code pins from 0 to 31
halfway through its run. The supply-rejection deck runs four segments of four periods (fixed
references with the ripple in phase and inverted, then supply-derived references inverted and in
phase) and fits the last two periods of each. The trim search starts a new ngspice process for each
decision.

The figures in this note come from `signoff sim` runs of scratch decks at tt, with behavioural stand-ins for the analog cells. They are not committed.
