# ocaqps datasheet

ocaqps returns a copy of the 159 kHz bioimpedance excitation that lags it by 90 degrees with a gain
of 10 (20 dB), for the synchronous demodulator's I and Q references. It is built on SKY130 from two
CMOS DDCCs, res_high_po resistors and MIM capacitors, with a 5-bit capacitor bank that an on-chip
successive-approximation calibration trims to 90 degrees after reset.

The core (both DDCCs, R1 to R3, Cz and the compensation and balance MIMs) is drawn, passes DRC and
LVS, and every figure on the chain below is simulated with its extraction. The bank, output buffer,
sample-and-hold, comparator, bias tree and drivers are schematic transistors with estimated wire
loads. The logic runs as RTL through d_cosim in the chain's testbenches and as its routed gate
netlist at transistor level in the supply-current testbench.

## Operation

The signal path is a first-order all-pass of two DDCCs with grounded passives. Its gain is
K = R2 / (R2 - R3) and its lag 2 atan(w R1 C) plus the DDCCs' own extra lag. R2 and R3 are 21 and
19 equal units, so K is 10.5 with ideal DDCCs, and the Z2 loop's lag at 159 kHz brings the gain to
about 20 dB. C is the bank between
vc and vcm, 3.5 pF plus 0.1935 pF a code step at tt (code 0 to 31), with a half-step unit that the
calibration switches in during its search. Every passive returns to vcm except three small
balance MIMs. out_buf, a unity follower folded onto cascodes, drives vout, the S/H and the
comparator, so that the 2 pF load stays out of DDCC2's regenerative Z2 loop.

A DC servo (dc_servo) holds vout's DC level at vcm by a current of up to about 1 uA into DDCC2's Z
node. From reset to the start of the settle wait's last period a second transconductor of its own
makes it fast (a time constant near 5 us with the excitation on). From then on only the slow one
drives it, with its loop's unity gain at a few hundred hertz, so its lead at 159 kHz is a fraction
of a degree and is absorbed by the calibration; the settle wait's last period takes the step of the
switch, so the check frames begin on the slow speed's level. It starts about 4 us after vcm
arrives, once the core's own start-up step has passed (note on the DC servo).

The detector compares the output held at 90 degrees with the live output at 270 degrees. For
vout = A sin(wt - lag) the difference is 2 A cos(lag), so the comparator reads "short" while the lag
is below 90 degrees, and a DC offset cancels. Once calibrated the detector rests: the hold switch
stays open and the comparator is not strobed, so the hold capacitor no longer kicks vout at the
0 degree edge. In manual mode the detector keeps running and the decision pin follows the lag.

The hold capacitor is connected to vout in three steps, so that out_buf supplies its charge as a
small current rather than as a step on vout. A soft path of 200 kohm closes with the strobe at 270
degrees, after the comparator has decided. vout and the held level are equal there at 90 degrees
lag, and they differ by 2 A sin(lag - 90) otherwise. A firm path of 30 kohm closes at the 0 degree
edge. The switch itself closes 130 to 220 ns later (ff_hot to ss_cold), through a delay of a
300 kohm poly resistor and a 0.5 pF MIM capacitor in the drivers, onto a hold that is within a few
millivolts of vout. All three open at the 90 degree edge, and the switch still sets the hold
instant.

The distortion testbench runs in manual mode at code 16, so it sees every step that the detector
leaves on vout. The figures below are the largest change of vout's sine-fit residual within 50 ns
over its two fitted periods (thd_vout_step), schematic blocks with the extracted core, from
`signoff sim signoff/ocaqps.toml thd` on commit d2278a8 (single switch) and commit cfdafce (as
built).

| corner | lag at code 16 (deg) | single switch (mV) | as built (mV) | as built at track start (mV) | THD, single switch (%) | THD, as built (%) |
|---|---|---|---|---|---|---|
| tt | 97.1 | 53.8 | 1.99 | 1.71 | 0.588 | 0.413 |
| ss_cold | 112.4 | 35.7 | 2.24 | 2.24 | 0.541 | 0.492 |
| ff_hot | 82.3 | 63.5 | 4.07 | 2.16 | 0.751 | 0.439 |

With the degenerated X2 and Z2 sinks described below, the same testbench reads THD of 0.443, 0.591
and 0.408 % and steps of 1.99, 2.26 and 4.15 mV at tt, ss_cold and ff_hot (CI run of commit
e942759). What is left at ff_hot comes from the switch's opening at 90 degrees (4.07 mV, 3.13 mV with the
single switch) and the strobe at 270 degrees (2.78 mV, 1.72 mV with the single switch). At the
crossings of the supply, temperature and process ranges the distortion is 0.46 to 0.63 %, the most
at ff_hot_low_supply (signoff/ocaqps_crossings.toml in the same run).

Over mismatch, distortion is taken as the chip runs after calibration. The thd_cal testbench
calibrates, sets 200 mV peak at the output from the fitted gain and fits two periods with the
detector at rest at the calibrated code, over ten samples at each CI corner (row thd_mismatch in the
table below). Each of DDCC2's X2 and Z2 sinks has 20 kohm of degeneration and all ten return
through one limiter node, so a sink's offset against its Z2 copy gives almost no second harmonic
(failure note on THD over mismatch).

### Calibration

With cal_en high at reset release, the logic holds code 16, checks both ends of the range and then
searches in half steps. The sequence and its reasons are in the calibration note (doc/calibration.md).

| step | bank | periods | time at 159 kHz |
|---|---|---|---|
| release to the first frame edge | code 16 | 1.08 to 1.17 | 6.8 to 7.3 us |
| settle wait, the DC servo slow in its last period | code 16 | 6 | 37.7 us |
| check frame, must read short | code 0 | 2 | 12.6 us |
| check frame, must read past | code 31 | 2 | 12.6 us |
| search, one frame a bit | trial code and half unit | 12 | 75.5 us |
| cal_done from reset release | final code | 23.08 to 23.17 | 145.2 to 145.7 us |

A frame is two periods: the bank settles within one period of the largest code step at ss_cold,
and the second period is sampled. The final code is the trial word rounded to the nearest whole
step, so the residual of the code step is half a step. A check pair other than short then past
(a quadrant slip at reset, a range that misses 90 degrees, a dead or stuck comparator) raises
cal_err, holds code 16 and never raises cal_done. While cal_en is low the bank takes code_in. The
code is found at the die temperature and supply of the calibration and then held, so the lag
follows later changes of die temperature. After a large change of temperature, take cal_en low and
then high to calibrate again.

Reset must be released between 300 and 330 degrees of the excitation. A release outside that
window either calibrates correctly or ends in cal_err (logic_sim covers every quadrant).

## Ports

| port | direction | description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | logic and driver supply, same voltage as vdda |
| vin | in | excitation, 20 mV peak about vcm at 159 kHz |
| vcm | in | mid-rail reference, source impedance at most 20 ohm; every passive returns to it |
| ibias | in | 10 uA sunk into an NMOS diode |
| clk | in | 636 kHz, rising edges at the excitation's 0, 90, 180 and 270 degrees |
| rst_n | in | active-low reset, released between 300 and 330 degrees of the excitation |
| cal_en | in | high to calibrate after reset, low to take code_in |
| code_in[4:0] | in | bank code while cal_en is low |
| vout | out | quadrature output, load 2 pF |
| code_out[4:0] | out | bank code in use |
| cal_done | out | high once the calibration has loaded its final code |
| cal_err | out | high when a check frame failed; the bank then holds code 16 |
| decision | out | last comparator decision, high while the lag is short of 90 degrees |

## Results

<!-- results -->
From the CI run (.ci/run, signoff run signoff/ocaqps.toml, apf_core extracted) on a fresh clone of commit 945ee8c, finished 2026-12-27 13:13 UTC. The model column is the model's own row over the same corners and samples. Generated by `python3 -m ocaqps.results`.

| figure | limit | unit | model | schematic | extracted core | status |
|---|---|---|---|---|---|---|
| phase after calibration | at least 86, at most 94 | deg | 89.21 to 91.35 | - | 89.63 to 90.02 | met |
| untrimmed lag, code 16 | reported (stretch) | deg | - | - | 80.29 to 113.6 | reported |
| untrimmed lag sigma over 20 samples | reported (stretch) | deg | 0.558 to 0.7307 | - | 0.5729 to 0.7631 | reported |
| gain at 159 kHz | at least 18.5, at most 21.5 | dB | - | - | 19.45 to 20.72 | met |
| gain at 90 degrees, mean less and plus 3 sigma over 40 samples | at least 18.5, at most 21.5 | dB | - | - | 19.54 to 21.01 | met |
| gain at 90 degrees, mean less and plus 3 sigma over 100 samples at ss_cold | at least 18.5, at most 21.5 | dB | - | - | 19.09 to 20.06 | met |
| THD at 200 mV peak | at most 1 | % | - | - | 0.4146 to 0.558 | met |
| THD at 200 mV peak over 10 samples, calibrated | at most 1 | % | - | - | 0.282 to 0.7366 | met |
| supply rejection, vout against vcm | at least 30 | dB | - | - | 34.81 to 41.92 | met |
| calibration time | at most 200 | us | - | - | 145.4 | met |
| DDCC1 phase margin | at least 55 | deg | - | - | 62.57 to 66.53 | met |
| DDCC2 phase margin | at least 55 | deg | - | - | 61.07 to 68.67 | met |
| Z2 loop margin below unity | at least 0.5 | dB | - | - | 0.7992 to 0.8504 | met |
| start-up | at most 50 | us | - | - | 19.88 to 24.45 | met |
| supply current while calibrating | at most 300 | uA | - | - | 204.4 | met |
| lag at code 0 | at most 90 | deg | - | - | 58.34 to 81.56 | met |
| lag at code 31 | at least 90 | deg | - | - | 98.6 to 131.1 | met |
| output offset over 20 samples | at least -60, at most 60 | mV | - | - | -34.23 to 3.427 | met |
<!-- /results -->

The whole table, every row and its mismatch spread, and the run time of each testbench are in the
results page (doc/results.md), generated from the same run. Supply rejection takes the output as
vout against vcm, the reference that the demodulator shares; the testbench also prints vout against
ground for the record.

## Main curves

Lag at 159 kHz against the bank code at the three CI corners, with the code on pins (each point a
sine fit over two periods):

![Lag against code](lag_vs_code.png)

A calibration at tt from reset release, with the output and the code that the logic loads:

![Calibration at tt](calibration.png)

Gain and lag against frequency at code 16, and the attenuation from vdda to vout - vcm with vcm
and the input's DC level fixed and with both taken from half the supply (small-signal, tt):

![Gain and lag against frequency](response.png)

![Supply rejection against frequency](supply_rejection.png)

The drawn core:

![apf_core as drawn](apf_core_layout.png)

## Untrimmed spread and output offset

Before calibration the lag at code 16 moves with the corner far more than with mismatch (rows
phase_untrimmed and phase_untrimmed_sigma above). The model's spread over the same 20 mismatch draws
(phase_untrimmed_sigma_model) agrees with the transistors' to about 1 %, because sample k of the
model's decks and of the gain testbench is the same draw (model note).

The output's DC level against vcm over mismatch is the output_offset row, and its spread the
output_offset_sigma row. Without the servo the sigma was 30 to 41 mV, mostly from DDCC2's Z2 offset
current (failure note on the output offset); with it, what is left is the servo's own sense offset
and, for some milliseconds after the speed switch, the step that the switch freezes out of the fast
loop's ripple (about -20 mV at ss_cold, which the slow loop removes).
THD with the output moved by 3 sigma of that offset is the thd_shifted row. The figures at the old
115 mV shift (1.52 % at ss_cold on the extracted core) stay in the failure note on distortion with
the output moved 3 sigma low.

## Output noise

These are estimates from a .noise run of the response testbench at tt, code 16 (`make
datasheet-runs` on commit 790215d). ngspice has no periodic noise analysis, so the hold switch is
taken tracking and the comparator in reset.

| figure | value |
|---|---|
| output noise density at 159 kHz | 1.89 uV/rtHz (0.19 uV/rtHz referred to vin) |
| output noise, 1 kHz to 1 MHz | 1.34 mV rms |
| difference of two output samples half a period apart, 1 kHz to 10 MHz | 1.85 mV rms |

The last figure is what the comparator sees in one decision. At 200 mV peak it moves the balance
point by 0.26 degree rms, so a decision within about 0.8 degree of 90 can go either way. The
calibration takes one decision a bit, which the phase budget below carries as its noise term.

## Phase budget as built

| source | worst case (deg) | from |
|---|---|---|
| code step, centred by the half unit | 1.1 | half of the 2.2 degree step at code 0, ss_cold (lag against code above) |
| comparator offset and hold pedestal | 0.7 | detector_flip over 20 samples at each corner |
| sampling delay | 0.1 | sample_delay, 1.05 ns at most |
| output's third harmonic | 0.4 | 0.57 degree a percent of h3 in quadrature (detector testbench), h3 at most 0.70 % over the model's samples (model note) |
| decision noise, 3 sigma | 0.8 | the noise estimate above |
| total | 3.1 | against 4 |

The model, which carries every term but noise per sample, puts the calibrated lag within
1.3 degrees of 90 over its 60 samples (phase_cal_model).

## Departures from the specification

- The bank's fixed part is 3.5 pF, not 7.5 pF, so the code range spans 3.5 to 9.5 pF at tt. The
  specification's span left the range short of 90 degrees at ff_hot, and a 6.0 pF fixed part still
  missed at the crossings of the supply, temperature and process ranges once mismatch and the drawn
  core's extra lag were counted (notes on the code range). A code step is then up to about
  2 degrees at code 0, which the centred step halves.
- The bank has a half-step unit beside its five binary groups, switched in only during the search.
- Three small MIMs in the core return to a rail rather than vcm: xcb1 (x1 to vssa, 121 fF), xcb3
  (x1 to vdda, 47 fF) and xcx (x2 to vssa, 285 fF) in the kit's model. They balance the
  rail-referred capacitance of each DDCC's X and Z sides at the worst corners, which keeps a supply
  ripple out of the Z currents (note on supply terms).
- out_buf is an NMOS-input follower folded onto lvt PMOS cascodes into an NMOS mirror, not a
  class-AB stage, so its own supply term is -63 to -69 dB.
- A DC servo, not in the specification's signal path, holds the output's DC level.
- DDCC2's X2 loop reaches about 5 MHz rather than the plan's 40 MHz, because the matching that the
  gain and the Z2 offset need sets a second pole near 5 MHz. Its extra lag is taken into the code
  range and the calibration.

## Open items

These items of signoff/pending are open, each with its reason. The list is generated with the results.

<!-- pending -->
- apf_core_sinks: the X2 and Z2 sinks, with their current-limit units and degeneration resistors, alternate X and Z over two rows (X Z X Z X over Z X Z X Z), which is common-centroid along the rows but leaves X's centroid 0.2 of a row pitch below Z's; five units a side have no point-symmetric placement in two rows, so a true common centroid needs the units split in halves (ten a side); a try with 1 um half drivers left the layout script no metal 2 track on their short strips for the half units' source nodes, and it was not kept
- psrr_bias_lines: with ideal bias lines the supply-terms deck reads 33.3 dB at ss_cold with references from half the supply (36.7 dB with the bias tree), so at that corner a bias-line term of -42.5 dB still cancels part of the others; the other CI corners read 37.3 dB or more with ideal bias lines (note on supply terms)
- psrr_servo_term: the supply-terms deck (benches/psrr_terms.sp) has a slot for dc_servo on its own supply, empty until the servo's instance is added there; the servo's term is not measured
- ocaqps:spec:servo_held_high: with +15 mV planted at the input the slow servo leaves vout 8.6 mV high at ss_cold (1.0 mV at tt, 0.1 mV at ff_hot; servo_loop on commit 00169a1), since the injector's sink stops near 0.73 uA there (failure note on the injector's range)
- ocaqps:spec:servo_held_low: with -15 mV planted at the input the slow servo leaves vout 22.8 mV low at ff_hot (3.5 mV at tt, 1.3 mV at ss_cold; servo_loop on commit 00169a1); vint reaches only about vcm + 0.24 V there, short of the injector's full sourcing current
- ocaqps:spec:servo_injector_rails: ripple from vssa to the current into z2 is 67 Mohm at ss_cold and 182 Mohm at ff_hot at 159 kHz (212 at tt); vdda is 204 to 394 Mohm (servo_loop on commit 00169a1); the source of the vssa term is not yet found
- ocaqps:spec:servo_injector_rout: the injector's output resistance at 1 kHz is 106 to 145 Mohm over the corners (servo_loop on commit 00169a1), short of 200 Mohm since the single-tail rework
- ocaqps:spec:servo_check_frame: after late references with the excitation on, vout's period mean in the first check frame is 20.5, 27.8 and 3.4 mV from vcm at tt, ss_cold and ff_hot (limit 10; late_check in the CI run of commit 945ee8c); the fast transconductor's output gate freezes vint wherever its 159 kHz ripple stands at the switch (about -26 mV on vint at tt), and the frame edge that moves the bank to code 0 adds the rest (note on the DC servo)
- ocaqps:spec:servo_frame_drift: vout's period mean moves 6.51 mV across the first check frame at tt, 4.54 mV at ss_cold and 5.18 mV at ff_hot (limit 0.5; late_check in the CI run of commit 945ee8c), against 7.53 mV at tt before DDCC1's 60 um Cc, the 21 and 19 unit R2 and R3 and the shorter R1 (CI run of commit e942759); servo_fast falls a period before the settle wait ends, so the switch to the slow speed settles before the frame, and what is left is mostly the step of the bank's move from code 16 to code 0 at the frame edge, in the frame's first period (failure note on the gain's spread)
- trim: the comparator-driven trim search with the code on pins runs each decision for 5 periods from reset, inside the servo's fast phase (about 6 periods), whose lead at 159 kHz moves the lag that the search sees; the sweep's fits were moved past that phase (failure note on the sweep and the servo's fast phase), the trim search's were not
- ocaqps:spec:thd_vout_step: 4.15 mV at ff_hot and more than 2 mV at ss_cold against 2 mV (1.96 mV at the least; thd testbench in the CI run of commit e4e579a); the step at track start is 1.7 to 2.2 mV, from 36 to 64 mV with the single hold switch, and what is left at ff_hot is the switch's opening at 90 degrees (4.07 mV) and the strobe at 270 degrees (2.78 mV), 3.13 and 1.72 mV before the soft start; moving the soft and firm switches to the hold side lowered the opening step but moved the flip point by 0.27 degree at ff_hot (failure note on the hold switch's opening step)
- xloop_low_common_mode: the loop bench's latched-state guard reads vx2 -68.5 mV from vcm at ff_hot with vin 20 mV low only because that chain's operating point is solved together with the bench's five other chains; solved alone, beside one other chain, or by a DC sweep from vcm in 1 mV steps, it lies at -271 mV at ff_hot and -237 mV at ff_cold_passives_low, outside the guard's -250 to +50 mV at ff_hot, and at ss_cold no solver reaches an operating point; a start-up from zero supplies with the input 20 mV low settles to -58.7 mV at ff_hot by 80 us, before the slow servo has finished (servo_held_low); the bench keeps its six chains, about 7 minutes a corner, until the guard reads a state that does not hang on the solver's path (runs on commit c10b346 outside CI)
<!-- /pending -->
