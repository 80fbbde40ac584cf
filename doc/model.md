# Model of phase and gain errors

The model predicts the untrimmed lag and gain at the reset code, the code that the calibration
picks, and the lag left after it. It lives in ocaqps/model.py. Its parameters come from short decks
of the analog chain and the detector that ocaqps/modelbench.py runs at the corner and mismatch
sample that signoff hands it, so the model follows every block as drawn or as netlisted. It takes no
figure from the calibrated transient.

## Signal path

Each DDCC obeys vx = b1 vy1 - b2 vy2 + b3 vy3 - rx ix and iz = a ix, with complex values at 159 kHz.
The phase of each gain and of rx carries the finite bandwidth of its loop, so the extra lag E of the
architecture note is not a separate term. With every voltage taken about vcm and vin = 1:

    DDCC1 into vc:   a1 Yx1 vx1 + Fcz vz = (Yc + Yb(code, half)) vc
                     vx1 = (b13 - b2 vc) / (1 + rx1 Yx1)
    DDCC2 into vz:   S2 (b1' vc - b2' + b3' vz) + Fz + Fzc vc = Yz vz
                     S2 = a2 Yx2 / (1 + rx2 Yx2),   g = S2 b3' / Yz
    output:          vx2 = (b1' vc - b2' + b3' vz) / (1 + rx2 Yx2),   vout = Hbuf vx2

With ideal DDCCs, Yx1 = 1/R1, Yx2 = 1/R2, Yz = 1/R3 and no feedthrough, this gives
K (1 - s R1 C) / (1 + s R1 C) with K = R2 / (R2 - R3), and an error e in a2 moves the gain by
g / (1 - g) e, about 9 e. Yx and Yz hold the resistors and every capacitance on the node, so the
R2 and R3 mismatch and the Z2 loop's phase come in through them. Y1 and Y3 of DDCC1 both take vin
inside apf_core, so only b13 = b1 + b3 can be seen.

Two terms had to be added to reach the transistors (failure note "Model lag 1.3 degrees short at the reset code"):

- Fz, Fzc and Fcz are the currents that the input devices couple into vz and vc beside a ix. Closing
  Y3 onto vz also puts the Y3 gates on vz, which is counted in Yz.
- Every passive returns to vcm, whose source has 20 ohm in the chain testbenches. The current
  J = vx1/R1 + vx2/R2 + Yz vz + Yb vc flows through it, so the output about vcm is
  vout / (1 + 20 ohm J). This is worth about 1 degree of lag at tt.

The output's lag is then -arg(vout / (1 + Zcm J)) plus a large-signal term, and its gain is the
magnitude. The large-signal term and the harmonics come from a block deck of the gain DDCC and the
buffer alone (the stage deck). vc is driven by a source at its DC operating point and at the
model's own small-signal phasor for code 16, so the integrator loop is open and no figure of the
closed chain enters. The deck takes one AC point and a transient at the working swing of the same
circuit, and the term is the transient's fundamental lag less the AC point's lag. It is 0.23 degree
at tt, 0.18 at ss_cold and 0.32 at ff_hot. DDCC1's own large-signal share is left out, since vc
swings only about as far as vin.

## Detector and calibration

The hold switch opens at 90 degrees and the comparator strobes at 270 degrees, each late by the
mean sampling delay d. With the output A sum r_k sin(k (w t - lag) + theta_k) over odd k, the
comparator reads short while

    2 A sum r_k sin(k pi/2 + k (w d - lag) + theta_k) > Vos - Vped

so even orders and DC cancel. An offset v moves the balance by -v / (2 A) radians, the delay by
+w d, and a third harmonic h3 in quadrature (theta_3 = 90 degrees) by +h3 radians, the 0.57 degree
that the detector testbench measured for 1 %. The calibration is exactly the logic's: check frames
at codes 0 and 31 must read short and past (else cal_err, and no lag is printed), then six steps
over n = {code, half} keep each bit while the decision reads short, and the final code is
(n + 1) >> 1, capped at 31, with the half unit out. The model takes the decision of each frame from
the inequality above at that frame's bank state, with settled frames.

## Where each parameter comes from

| parameter | deck and measurement |
|---|---|
| b13, b2, a1, rx1, Yx1 (R1) | chain AC deck: vin drive with vc held, vc drive, current into x1; DDCC1's Z current read in vc's holding source |
| b1', b2', b3', a2, rx2, Yx2 (R2) | chain AC deck: vin, vc and Y3 drives with vz held, current into vx2; Z2's current read in vz's holding source |
| Yz (R3, Cz, Y3 gates), Fz, Fzc, Fcz | chain AC deck: vz drive, and the held Y3 source's current in every test |
| Yc, Yb per code line and half unit | chain AC deck: vc drive at code 0, then with each line high alone |
| Hbuf | chain AC deck: vout over vx2 in the Y3 test |
| harmonics r_k, theta_k and the large-signal term | stage deck: DDCC2 and the buffer with vc driven at the model's phasor for code 16, an AC point and a transient, five harmonics fitted over two periods |
| flip point, pedestal, hold and decision delays | detector deck on the detector testbench's fixture: flip bisected to 0.05 degree at 200 mV, delays as the detector testbench takes them |
| comparator offset | from the flip point: Vos - Vped = 2 A cos(flip - w d) at A = 0.2 V |

The chain AC deck and the stage deck hold the top level's analog blocks, their wiring estimates
(read from the top level), the 2 pF load, the hold switch open and the comparator in reset. In the AC deck vc and vz
are held at AC ground through 1 F and Y3 takes vz's DC through a 1e9 s low-pass, so every operating
point is found without a nodeset, and vcm is held ideal. Its operating point must put vx2 and vout
within 150 mV of vcm, or the run fails. A missing, doubled or garbled figure from any deck fails the
run.

## Mismatch samples

signoff gives sample k the seed k (SIGNOFF_SEED, `.option seed=k`) in every bench, and ngspice draws
each mismatched device in the order in which the netlist expands. The chain decks list the
mismatched blocks in the top level's order (bias tree, core, bank, buffer, hold, comparator,
drivers) and the co-simulated logic has none, so sample k of model_mc is the same chip as sample k
of the gain, calibrate and other chain testbenches. A run at tt on commit 99be408 showed it, when
the model still ran a transient of the closed chain: that transient read 97.52 and 94.84 degrees at
samples 1 and 2, against 97.58 and 94.90 degrees in the gain testbench. The detector deck lists only the drivers, hold and comparator, so its draw of those
blocks differs from the chain's, which leaves the statistics of the calibrated lag unchanged.

Because the draws agree, the model's spread of the untrimmed lag is compared with the transistors'
by two reported rows over the same 20 samples, phase_untrimmed_sigma_model (model_mc) and
phase_untrimmed_sigma (gain testbench). A ratio of two testbenches' statistics cannot be a row of
its own, and printing the transistors' lag from model_mc would add the gain testbench's 28 s to
every model run.

## Figures

Every figure below is from the model or the schematic transistors with apf_core extracted, run
outside CI with `signoff sim signoff/ocaqps.toml BENCH --corner C --samples N -j 2` on the commit
named.

Model against a calibration on transistors (model_check, nominal devices, commit 38db7d2, where
the detector rests once calibrated). The calibrate testbench, which model_check runs itself, is the
whole chain with the co-simulated logic from reset.

| corner | model code | model lag (deg) | transistor code | transistor lag (deg) | lag_error_deg | large-signal term (deg) | h3 (%) |
|---|---|---|---|---|---|---|---|
| tt | 12 | 90.045 | 12 | 90.112 | 0.067 | 0.229 | 0.20 |
| ss_cold | 4 | 89.819 | 4 | 89.894 | 0.076 | 0.177 | 0.12 |
| ff_hot | 23 | 90.119 | 23 | 90.189 | 0.070 | 0.320 | 0.32 |

The model reads 0.07 to 0.08 degree short of the transistors at every corner. On commit 325ee81,
while the hold capacitor still kicked vout at every 0 degree edge, the transistors' fitted lag was
0.06 to 0.07 degree larger (90.172, 89.961 and 90.243 degrees) and the error 0.126, 0.142 and 0.124
degree. With the large-signal term still taken from the closed chain at code 31 (commit eb6c744)
the error at tt was 0.054 degree. Note that the transistors' lag at tt lies 0.11 degree from 90,
so the row's 1 degree tells a good model from a fixed answer of 90 degrees only where the search
lands far from 90.

Over 20 mismatch samples at tt (model_mc, commit 325ee81) the model's calibrated lag lies between
89.26 and 90.98 degrees at codes 11 to 13, the untrimmed lag between 93.87 and 97.76 degrees with a
sigma of 1.081 degrees, and the large-signal term between -0.29 and 0.66 degree. No sample raised
cal_err.

The mismatch tables below were run on commit 99be408, when the large-signal term and the
harmonics still came from a transient of the closed chain. Of them, only tt has been run again
since the stage deck replaced it.

Model over mismatch (model_mc, 20 samples a corner):

| corner | calibrated lag (deg) | code | untrimmed lag (deg) | untrimmed lag sigma (deg) | untrimmed gain (dB) | balance (deg) | h3 (%) |
|---|---|---|---|---|---|---|---|
| tt | 89.24 to 90.78 | 11 to 13 | 93.95 to 97.79 | 1.071 | 19.03 to 20.03 | 89.50 to 90.44 | 0.12 to 0.60 |
| ss_cold | 89.13 to 91.26 | 3 to 5 | 109.0 to 113.6 | 1.243 | 18.70 to 19.71 | 89.45 to 90.43 | 0.11 to 0.36 |
| ff_hot | 89.09 to 90.91 | 22 to 24 | 79.35 to 82.52 | 0.903 | 19.33 to 20.28 | 89.53 to 90.48 | 0.20 to 0.70 |

Every sample meets the specification's 86 to 94 degrees and the stretch's 88 to 92 degrees. No
sample raised cal_err. The large-signal term lay between -0.25 and 0.79 degree.

Model against transistors at the reset code, tt, the same 20 mismatch draws (model_mc and the gain
testbench, 20 samples each):

| figure | model | transistors | model minus transistors, per sample |
|---|---|---|---|
| untrimmed lag sigma (deg) | 1.071 | 1.064 | mean -0.055, sigma 0.010, -0.078 to -0.038 |
| untrimmed gain sigma (dB) | 0.294 | 0.306 | mean 0.011, sigma 0.033, -0.036 to 0.111 |

The ratio of the lag sigmas, model over transistors, is 1.007, and that of the gain sigmas 0.961.

Before the logic calibrated, a stand-in (`--reference standin`, the same search run in Python on
two-period transients of the analog chain) read code 12 and 90.112 degrees at tt (commit eb6c744).

The planted fault (bank code lines reversed) moves the model's calibrated lag at tt to 104.43 to
107.14 degrees over 3 samples, all at code 29, against the row's 86 to 94 degrees
(`signoff sim signoff/ocaqps.toml model_mc --corner tt --samples 3 -j 2` on a patched copy of the
tree of commit 325ee81, whose model code is unchanged since). The fault is aimed at phase_cal_model_short, the first three samples
at tt, so that a faults run costs three model runs and not sixty. At ff_hot the fault read 97.97 to
100.31 degrees over 3 samples, all at code 31 (commit 99be408).

A model run takes about 32 s on one core at tt: 8 s for the AC deck (an operating point for each
of its 13 AC tests), 15 s for the detector's 11 transients and 9 s for the stage deck. model_check
at tt takes about 120 s with the calibrate testbench's 87 s (commit 325ee81).

Not run: the crossings of the specification's ranges, the fault at ss_cold, and model_mc over
mismatch at ss_cold and ff_hot since the stage deck replaced the chain transient.
