# Supply terms at 159 kHz

Supply rejection is the sum of several paths of similar size and different phase, so we measure
each one on its own before changing any of them. The supply-terms testbench (benches/psrr_terms.sp,
run by `make psrr-terms` outside CI) is an AC deck at 159 kHz on the extracted core with the other
blocks as schematics. It splits the drawn core's vdda between DDCC1 and DDCC2: every element of the
extraction on vdda whose other nets belong to DDCC2 (x2, xs2, z2, y3, ib_gain and DDCC2's inner
nets) goes to DDCC2's supply, and the rest, including vc's, x1's and the inputs' own capacitance
to vdda and the balance MIM xcb3, to DDCC1's. Each block then gets its own supply source, and one
source at a time carries 1 V of ripple.

## Terms

| term | source rippled | what it holds |
|---|---|---|
| DDCC1 path | DDCC1's share of vdda | DDCC1's Z1 copy into vc and the balance MIMs at x1 |
| DDCC2 via vc | DDCC2's share of vdda | the part that reaches the output through vc, mainly the Y1 gates' overlap to the folding node, which follows vdda |
| DDCC2 X2/Z2 copy | DDCC2's share of vdda | the rest of DDCC2's term, with vc held |
| out_buf | out_buf's vdda | the buffer's own rejection and its input's coupling into x2 |
| bias lines | the bias tree's vdda, with ibias and its 10 Mohm | ripple carried into the blocks by ib_int, ib_gain, ib_buf and ib_cmp |
| bank and detector | vdda of cap_bank, sample_hold and comparator | |
| drivers on vccd | vccd | |
| servo | its own vdda | the slot for dc_servo, empty until its instance is in the deck |
| references | vcm and the input's DC level at half the ripple | the common-mode path of the derived case |

The DDCC2 split uses superposition. A current driven into vc with every source quiet gives the
output's response to vc's voltage, and that response times vc's ripple in DDCC2's run is the part
that goes through vc. The rejection with fixed references is the sum of the supply terms, and with
references from half the supply it adds the references term. A second copy of the chain shares one
supply and takes its bias lines from ideal current sources set to the first copy's DC currents, so
the ideal-bias rows are simulated, not subtracted. Phases are those of the output against the
ripple.

The deck takes the hold switch tracking and the comparator in reset. Its totals agree with the
transient psrr bench within 0.3 dB at tt (36.31 against 36.14 dB fixed and 31.80 against 32.11 dB
derived, commit e499fe8).

## As found

Commit e499fe8, extracted core, `make psrr-terms`:

| term | tt | ss_cold | ff_hot | ff_hot_low_supply | ss_hot_passives_low |
|---|---|---|---|---|---|
| DDCC1 path | -33.7 dB, -160 deg | -31.7 dB, -166 deg | -36.8 dB, -159 deg | -37.2 dB, -162 deg | -37.5 dB, -162 deg |
| DDCC2 via vc | -31.0 dB, 31 deg | -31.4 dB, 21 deg | -31.0 dB, 40 deg | -31.0 dB, 40 deg | -31.6 dB, 39 deg |
| DDCC2 X2/Z2 copy | -57.6 dB, 135 deg | -53.2 dB, 150 deg | -58.3 dB, 128 deg | -48.1 dB, 160 deg | -46.7 dB, 161 deg |
| out_buf | -38.0 dB, -21 deg | -37.6 dB, -21 deg | -38.3 dB, -19 deg | -37.8 dB, -18 deg | -37.5 dB, -16 deg |
| bias lines | -46.3 dB, -158 deg | -42.4 dB, -172 deg | -47.2 dB, -145 deg | -43.7 dB, -147 deg | -43.7 dB, -148 deg |
| bank and detector | -47.8 dB, 33 deg | -47.4 dB, 24 deg | -49.1 dB, 43 deg | -48.7 dB, 42 deg | -47.7 dB, 42 deg |
| drivers on vccd | -73.4 dB, 41 deg | -74.0 dB, 35 deg | -73.1 dB, 49 deg | -73.1 dB, 50 deg | -73.8 dB, 51 deg |
| servo | not built | not built | not built | not built | not built |
| references | -30.1 dB, -108 deg | -33.3 dB, -90 deg | -26.9 dB, -111 deg | -25.9 dB, -112 deg | -25.8 dB, -113 deg |
| rejection, fixed references | 36.31 dB | 43.36 dB | 33.70 dB | 35.03 dB | 35.50 dB |
| rejection, derived references | 31.80 dB | 33.09 dB | 29.89 dB | 28.56 dB | 28.34 dB |
| rejection, ideal bias, fixed references | 33.93 dB | 36.84 dB | 32.05 dB | 32.30 dB | 32.64 dB |
| rejection, ideal bias, derived references | 31.93 dB | 32.16 dB | 30.46 dB | 29.52 dB | 29.31 dB |

- The DDCC1 path and DDCC2's term through vc are each about -31 to -37 dB and nearly opposite in
  phase. xcb3 holds them apart by design, and the rest cancels only in part.
- out_buf's own term is -37.5 to -38.3 dB at every corner. Its input device's drain sits on the
  mirror's diode node, which follows vdda, so both its output conductance and its overlap
  capacitance into x2 carry the ripple.
- The references term is -26 to -30 dB and sets the derived case everywhere but ss_cold.
- With ideal bias lines the fixed case loses 2 to 6.5 dB, so the bias lines' ripple was cancelling
  part of the other terms.

## After the changes

Commit 6e64082 (the redrawn core), extracted core, `make psrr-terms`:

| term | tt | ss_cold | ff_hot | ff_hot_low_supply | ss_hot_passives_low |
|---|---|---|---|---|---|
| DDCC1 path | -30.8 dB, -158 deg | -29.1 dB, -165 deg | -33.5 dB, -154 deg | -33.8 dB, -156 deg | -34.0 dB, -156 deg |
| DDCC2 via vc | -30.9 dB, 31 deg | -31.3 dB, 21 deg | -30.9 dB, 40 deg | -30.9 dB, 40 deg | -31.5 dB, 40 deg |
| DDCC2 X2/Z2 copy | -56.9 dB, 128 deg | -52.9 dB, 145 deg | -57.5 dB, 121 deg | -48.0 dB, 157 deg | -46.6 dB, 159 deg |
| out_buf | -64.5 dB, -104 deg | -62.8 dB, -118 deg | -63.6 dB, -48 deg | -68.8 dB, -122 deg | -64.3 dB, -135 deg |
| bias lines | -46.4 dB, -157 deg | -42.5 dB, -171 deg | -47.4 dB, -144 deg | -43.9 dB, -145 deg | -43.9 dB, -146 deg |
| bank and detector | -47.7 dB, 33 deg | -47.3 dB, 24 deg | -49.0 dB, 43 deg | -48.7 dB, 42 deg | -47.6 dB, 42 deg |
| drivers on vccd | -73.3 dB, 41 deg | -73.9 dB, 35 deg | -73.0 dB, 50 deg | -73.0 dB, 50 deg | -73.7 dB, 51 deg |
| servo | not built | not built | not built | not built | not built |
| references | -38.0 dB, -28 deg | -31.3 dB, 13 deg | -32.9 dB, -92 deg | -31.1 dB, -102 deg | -30.8 dB, -100 deg |
| rejection, fixed references | 43.84 dB | 36.91 dB | 39.84 dB | 39.49 dB | 39.63 dB |
| rejection, derived references | 43.04 dB | 36.69 dB | 37.88 dB | 34.28 dB | 33.45 dB |
| rejection, ideal bias, fixed references | 43.41 dB | 42.56 dB | 37.34 dB | 37.07 dB | 37.75 dB |
| rejection, ideal bias, derived references | 38.86 dB | 33.27 dB | 39.07 dB | 37.09 dB | 35.92 dB |

The changes, each measured with this deck:

- out_buf is folded: its input pair drains into PMOS folding sources, and lvt PMOS cascodes whose
  gates sit on the pair's tail carry the current to an NMOS mirror. The folding nodes stand a
  cascode's Vsg above the tail and never follow vdda. Its term fell to -63 to -69 dB.
- A MIM from x2 to vssa (xcx, 11.787 um square) evens out the vssa-referred capacitance of the
  X2 and Z2 sides for the references term. Cz grew from 30 to 32.02 um square to keep R3 Cz against
  R2 Cx, which holds the gain and lag at each CI corner within 0.01 dB and 0.2 degree of before.
- xcb1, xcb3 and xcx were sized together from the linear response of both reference cases at all
  five corners to a step in each, for the largest worst case against 36 dB at the CI corners and
  30 dB at the crossings. Each was sized against the kit's model, not the extraction (see the
  layout note): xcb1 7.555 to 7.639 um square, xcb3 4.17 to 4.676 um square.
- Moving DDCC2's compensation off x2 raised the derived case by 6 to 7 dB but cost distortion,
  and is not kept (failure note on DDCC2 with shunt compensation).

The deck reads at least 36.69 dB at the CI corners and 33.45 dB at the two crossings, with the
derived case the worse one everywhere. The 40 dB stretch is met only at tt. Note that at ss_cold
the derived case still reads 3.4 dB better with the real bias lines than with ideal ones, so that
corner leans on a bias-line term of -42.5 dB.

## Transient check

The psrr testbench on commit 6e64082, extracted core (`signoff sim signoff/ocaqps.toml psrr
--corner tt,ss_cold,ff_hot -j 2`, and the crossing runs of the crossings note):

| corner | fixed references (dB) | references from half the supply (dB) | worse case before (dB) |
|---|---|---|---|
| tt | 42.85 | 43.06 | 32.11 |
| ss_cold | 36.34 | 36.47 | not run |
| ff_hot | 51.71 | 38.79 | 30.07 |
| ff_hot_low_supply | 45.98 | 34.40 | 28.8 |
| ss_hot_passives_low | 42.99 | 33.36 | 28.7 |

The figures before are the psrr testbench at tt on commit e499fe8, the CI run of commit 0e4347f at
ff_hot and the second design review's crossing runs. Every CI
corner holds 36 dB in both cases and every crossing 30 dB. Over 10 mismatch samples at ss_cold the
worse case reads 32.36 to 35.77 dB.

After the cascodes of out_buf were given their junction areas (the commit after 6e64082), the same
runs read 43.33 and 43.04 dB at tt, 36.35 and 36.47 dB at ss_cold and 51.53 and 38.88 dB at
ff_hot.

## Resolution of the transient figure

The psrr testbench takes a ripple of 10 mV, so at 44 dB the output term is about 60 uV beside a
200 mV excitation, and the two ripple signs must cancel the excitation to a few parts in 1e5. We ran
the tt deck of the CI run of commit 1f6cdfd again with other solver settings and read the
following, in dB.

| solver, step limit | fixed references | supply-derived references |
|---|---|---|
| sparse, 10 ns (as in that CI run) | 44.20 | 44.66 |
| KLU, 10 ns | 43.73 | 45.53 |
| KLU, 20 ns | 44.97 | 45.53 |
| KLU, 40 ns | 44.26 | 45.55 |

So the figure moves by up to 0.9 dB with the solver alone, which is the testbench's resolution
rather than the circuit's. The testbench takes a 40 ns step limit on the default solver, which
moved the figure by 0.016 dB at tt and 0.007 dB at ss_cold against 10 ns (extracted core of commit
c10b346), and the
rows are read with this spread in mind; a larger ripple would resolve the figure better and was not
tried.
