Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand.
They worked concrete cases through it by hand and ran no simulation. A second reading added the cases
D1 to D4. Each row gives the failing case, its severity, what we did about it, and the run or test that
covers it now, or the step that will bring that run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - vout at the X2 node puts the 2 pF load and the S/H inside the regenerative Z2 loop, giving a
       right-half-plane pole and 33 degrees of lead at the output.
     - serious
     - out_buf drives vout, the S/H and the comparator. Cz is padded until R3 Cz is at least
       1.3 g R2 Cx. The X2 loop targets 65 degrees of phase margin.
     - xloop (pm_ddcc2, zloop_margin), gain, startup
   * - R2
     - The extra lag of the DDCCs pushes code 0 past 90 degrees at ss_cold, so the trim range would
       not cross 90 degrees.
     - serious
     - An extra-lag budget with wu2 of at least 40 MHz, a balanced Z node, and R1 centred on the
       extra lag. The built DDCCs have 10 to 12.5 degrees of extra lag, and the sweep missed 90
       degrees at ff_hot, so the plan's fallback was taken: the bank's fixed part went to 6.0 pF,
       and later to 3.5 pF for the crossings over mismatch, with R1 centred again each time.
     - sweep (trim_range_low, trim_range_high) at every corner; the crossings configuration's
       range rows, with 20 samples at the two tightest crossings
   * - R3
     - The bank returned to vssa while the resistors returned to vcm, so supply ripple reached the
       output with 11 dB of gain.
     - serious
     - Every passive returns to vcm, the bank units through transmission gates.
     - psrr, with fixed and with supply-derived vcm and input level
   * - R4
     - The S/H and preamp delays add at the balance point rather than cancel, costing up to
       1.1 degrees at 20 ns each.
     - serious
     - The mean sampling delay is held to 8 ns at ss_cold (S/H RC 3 ns, preamp 5 ns).
     - detector (sample_delay_ns, flip_lag_deg); phase_cal comes with the calibration logic
   * - R5
     - A quadrant slip at reset ends the search at code 0 or 31 with cal_done high.
     - serious
     - Reset is released between 300 and 330 degrees, the quadrant counter is preset for the
       synchroniser, and check frames at codes 0 and 31 raise cal_err.
     - logic_sim (reset released in every quadrant and at the window's edges, each slip ending in
       cal_err), logic_reset; cal_time with the calibrate bench
   * - R6
     - DDCC2's Y3/X pair runs out of headroom at 1.62 V, where its common mode reaches 0.55 V.
     - serious
     - The pair runs in weak inversion with a tail of at most 80 mV saturation voltage.
     - xloop (tail_headroom_mv), thd and gain at ss_cold
   * - R7
     - The a2 share and the Z2 offset share draw on the same mirror mismatch, giving 61 mV of output
       offset against 60 mV.
     - moderate
     - The X2 and Z2 stages run near 6 uA in moderate inversion with four times the area of a
       1 % mirror.
     - gain with 20 mismatch samples at each corner
   * - R8
     - One code step is 1.11 degrees at tt, so a model one code off the transistors misses the
       1 degree agreement row.
     - moderate
     - The model takes every block's figures from short decks of the same netlist at the same
       corner and sample, the detector's flip point included, and runs the logic's own search.
     - model_check (model_match), model_mc (phase_cal_model)
   * - D1
     - DDCC2's matching budget and a 40 MHz X2 loop cannot be met together: 1300 um2 of matched
       output devices put a second pole near 5 MHz.
     - serious
     - Held in part. At the plan's sizes the loop needed about 1.8 mS of drive. The X2 and Z2
       drivers now have long NMOS devices in triode in their sources, which set the copy ratio
       (sigma of a2 0.14 % at tt, 0.17 % at ss_cold). The X2 loop reaches 12 to 13 MHz with 63 to
       67 degrees of margin, not 40 MHz. The Z2 offset current (sigma about 110 nA against 28 nA)
       is still open.
     - gain with 20 mismatch samples, xloop; the offset stands in the open items
   * - D2
     - With vcm and the input's DC level taken from half the supply, the common-mode path misses
       the 30 dB supply-rejection row.
     - serious
     - Held: the derived case read 28.5 dB at ss_cold. The cause was unequal rail-referred
       capacitance on the X and Z sides of each DDCC, whose ripple current Z copies. Three balance
       MIMs now null it at the worst corners rather than at tt: xcb1 from x1 to vssa (121 fF
       in the kit's model), xcb3 from x1 to vdda (47 fF) and xcx from x2 to vssa (285 fF), sized
       against the kit's model and not against Magic's extracted MIM value (note on the drawn core).
       They are the only passives of the core that return to a rail.
     - psrr and its own row psrr_derived at every corner
   * - D3
     - phase_cal passes at the slow and fast corners with a dead comparator, since the search
       then ends at code 0 or 31 near 90 degrees.
     - serious
     - A decision that never changes fails a check frame (code 0 must read short, code 31 past),
       which raises cal_err and keeps cal_done low. The calibrate bench fits no lag unless cal_done
       is high and cal_err low over the fitted periods.
     - logic_sim (decision held high and held low), calibrate (phase_cal, cal_time) and the planted
       fault that ties the decision high
   * - D4
     - Odd harmonics of the output move the comparator's balance point, which the phase budget and
       the detector bench left out.
     - moderate
     - A 1 % third harmonic in quadrature moves the flip point by 0.57 degrees at every corner. The
       model carries the output's odd harmonics into each decision, the as-built phase budget in
       the datasheet has a term for them, and the half unit centres the code step to make room.
     - detector (flip_lag_h3_deg against flip_lag_deg), model_mc (phase_cal_model)

Review of the first build
-------------------------

The first build (schematic, every block as transistors) was measured at its three corners, at two
crossings and over mismatch samples, with the whole chain and no nodesets. Its findings are F1 to
F13 below. The runs named in the last column are in the failure notes, doc/crossings.md and the
signoff configurations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - DDCC2 locks with vx2 and vz about 0.7 V below vcm and both loops dead. A plain operating
       point finds it in 4 of 20 samples at tt and ss_cold, late references lock 9 of 20 (tt) and
       14 of 20 (ss_cold), a 40 mV, 5 us input dip locks 9 of 20 at tt. A high state exists at
       ss_cold from vin = vcm + 22 mV.
     - serious
     - The Y3/X comparison hands over to a degenerated P pair near the bottom rail, so it keeps
       its transconductance at every common mode. The X2 stage limits on current before its tops
       leave saturation, so the Z2 copy ratio stays below one near either rail. Every nodeset is
       gone from the benches. No reset-driven release was added, because no remaining state was
       found in the runs (failure note on DDCC2's latched states).
     - late_references and input_dip over 20 samples at every corner, startup_mismatch, the loop
       bench's latched-state guard; the whole-chain operating point in every bench
   * - F2
     - The output offset (sigma about 51 mV at tt) leaves no negative headroom: 121 mV below vcm
       gives 11.4 % THD at ss_cold, 150 mV locks the chain.
     - serious
     - Partly held. More negative headroom (out_buf's tail, the X2 limit, the handover below the
       swing) keeps THD under 1 % at plus and minus 3 sigma on the schematic (0.74 % at -115 mV,
       ss_cold), but the extracted core reads 1.52 % there, and three attempts on the tails, the
       sink limiters and the sinks made it worse (failure note on distortion with the output moved
       3 sigma low). The sigma fell to 30 to 39 mV, which
       still misses the plan's 60 mV at 3 sigma. The Z2 term is tied to the X2 loop's speed, so
       sizing alone cannot close it (three sink sizes and a stacked DDCC1 stage were tried). A slow
       loop holding vout's DC level at vcm would close it, and is a change of architecture that
       needs its own review first.
     - output_offset over 20 samples (pending), thd_shifted (pending) and thd_shifted_peak at
       ss_cold
   * - F3
     - DDCC2's cascode gate was set by a fight between a weak diode and a device in triode at
       ss_cold, leaving the folding sources 52 mV of margin.
     - moderate
     - pc comes from a saturated sink into a PMOS lvt diode, and the cascodes are lvt.
     - pm_ddcc2, gain and thd at every corner (failure note on the cascode bias)
   * - F4
     - Mirrors whose copy had another L than its diode (DDCC2's tails, DDCC1's X and Z sinks,
       DDCC2's limiters) move their currents with the corner.
     - moderate
     - Every copy of ib runs at L = 8 um with its diode. The X2 and Z2 limiters stay at L = 4 um,
       with the reason beside them (a current limit needs no precision).
     - gain and output_offset over samples at every corner
   * - F5
     - out_buf shared one mismatch draw between m copies, drew 44 uA against 20 uA, and its own
       loop's stability was shown nowhere.
     - moderate
     - Separate instances, a 20 uA tail, and its loop opened in the loop bench.
     - pm_buf at every corner
   * - F6
     - DDCC2's input pairs sat in isolated p-wells whose capacitance and substrate coupling were
       not simulated.
     - moderate
     - The pairs sit on vssa bodies with no deep n-well. The distortion it costs was measured and
       kept under 1 % (failure note on DDCC2's distortion).
     - thd and thd_shifted
   * - F7
     - The poly resistors were 1 um wide, a width the kit does not characterise.
     - moderate
     - Every res_high_po is 1.41 um wide but R2 and R3, which are equal interdigitated units 2.85 um
       wide, and R1 was centred again.
     - LVS of the drawn core; sweep at every corner and at the crossings
   * - F8
     - The start-up bench began from the nodesets under uic, and a start-up that settled 700 mV
       below vcm scored 0 us.
     - serious
     - The bench ramps the supplies from zero with ibias, vcm and the input's DC level arriving
       later, the clock and reset following vccd. A level away from vcm gives no figure.
     - startup, startup_mismatch; tests of a start-up away from vcm and without vcm
   * - F9
     - A table cut after three of six periods, or in the middle of a number, still gave figures.
     - serious
     - Every record must reach its bench's stop time and each field must parse whole. The command
       benches check their tables too.
     - tests of a record cut short, cut in a number and with a field that lost digits
   * - F10
     - A flat output gave a lag of -89.65 degrees, which met trim_range_low.
     - serious
     - A fitted amplitude far below the nominal gain's gives no figure.
     - tests of a flat output in each bench and in the trim fit
   * - F11
     - The loop bench typed the core out four times and had drifted from it.
     - moderate
     - The loop ports of apf_core are joined in the level above, and the loop bench opens them on
       the real core, extracted since it is drawn, so the Z2 loop's margin is taken with the drawn
       x2 node's capacitance.
     - pm_ddcc1, pm_ddcc2, zloop_margin, pm_buf on the extracted core
   * - F12
     - The tests missed THD summed instead of root-sum-square, a fit window one period early and
       fewer periods fitted. The distortion bench drove 20 mV whatever the gain, so its output
       could read 168 mV at the gain row's floor.
     - moderate
     - Tests for each. The distortion bench sets its input from a first run's fitted gain, so the
       output is 200 mV peak, and prints that peak.
     - thd_peak and thd_shifted_peak (196 to 204 mV); tests of root-sum-square, the fit window and
       the period count
   * - F13
     - psrr was taken on vout against vcm without saying so.
     - minor
     - The bench says so in its printed lines and prints vout against ground for the record, and
       so do the psrr_derived row, the results and the datasheet.
     - psrr, psrr_derived

Review of the second build and of the margin step
-------------------------------------------------

The second build (apf_core drawn and extracted, the calibration logic, the model) was read cell by
cell and bench by bench, and its supply-rejection and distortion benches were run at the crossings
that its crossing runs had left out (S1 to S6). The plan for this step was then read with the
specification alone (T1, T4), and its change of architecture, the two-speed servo and DDCC2's
compensation moved off x2, was read once more by one reviewer with only the specification and the
change, by hand arithmetic and four small operating-point runs (V1 to V8).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S2
     - The core had no DC control, so its DC gain was its AC gain of ten: the output offset had a
       sigma of 27 to 38 mV, and THD at 200 mV peak was 20 % at ss, 1.62 V, 0 C with low passives
       and the output 115 mV low.
     - serious
     - dc_servo holds vout's DC level at vcm by a current into z2, fast through reset and the
       settle wait but its last period and slow from then on (note on the DC servo). thd_shifted now
       takes its shift from 3 sigma of the servo's own offset, measured, through a widened sense
       device; the figures at 115 mV stay in the failure note on distortion with the output moved
       3 sigma low.
     - output_offset and output_offset_sigma over 20 samples at every corner, thd_shifted and
       thd_shifted_peak at ss_cold, crossing_thd at every crossing
   * - T1
     - An injector of 20 Mohm to a rail puts ripple current into z2, which reaches vout through
       189 kohm: -40.5 dB, which would take a 34.7 dB trial to 31.1 dB.
     - serious
     - A cascoded injector with its cascodes 0.3 V from either rail; its resistance to each rail
       and its ripple current are printed. At 1 kHz it reads 106 to 145 Mohm and the vssa path
       67 Mohm at ss_cold at 159 kHz, short of 200 Mohm (open items), while psrr with the servo
       in still meets its rows.
     - psrr, psrr_derived and crossing_psrr with the servo in; servo_injector_rout and
       servo_injector_rails (open)
   * - T4
     - A single slow servo is slower than the rows that run with it: after 50 us of start-up 73 to
       94 % of a 3 sigma offset would remain, and a late reference would wind the integrator.
     - serious
     - Two speeds from the logic's servo_fast, the sense tails held off until vcm arrives, and no
       voltage clamp on the integrator (V3).
     - startup, startup_mismatch, late_references, input_dip, servo_fast_tau, servo_slow_unity
   * - V1
     - A weak-inversion sense pair sees the 190 mV output as a sign detector, so both speeds would
       run 3 to 4 times slower with the excitation on.
     - serious
     - An RC filter in front of the sense pair, and each speed measured with the excitation
       present. Switching only the tail left the mirror's nodes to settle at 7 nA after the switch
       and let late references settle in up to 28 us over mismatch, so the fast speed became a
       transconductor of its own with a 470 kHz filter, cut from the integrator by a transmission
       gate, and the servo starts about 4 us after vcm (failure note on late references).
     - servo_fast_tau and servo_slow_unity (with the excitation), late_references over 20 samples
       at every corner, servo_check_frame (open)
   * - V2
     - Ripple of the integrator node against the injector's reference reaches the output times
       0.54; a capacitor to vssa with derived references gives -11 dB.
     - serious
     - The integrator returns to vcm, the injector's reference, and vint's capacitance to a rail
       is kept under 0.1 % of it.
     - servo_vint_tracking (vint against vcm with derived references), psrr_derived
   * - V3
     - A voltage clamp on the integrator leaks about 100 nA at 70 C, which swamps the slow tail.
     - serious
     - No clamp; the injector's single 1 uA tail bounds the injection.
     - servo_held_high and servo_held_low (15 mV planted at the input; open at ss_cold and
       ff_hot, where the injector's range runs short)
   * - V4
     - A cascode biased from a diode stack leaves the injector no headroom over z2's swing at
       ss_cold.
     - moderate
     - Cascodes held 0.3 V from either rail. The sink still stops near 0.73 uA at ss_cold (failure
       note on the injector's range).
     - servo_injector_rout, servo_held_high (open), thd_shifted
   * - V5
     - A shunt compensation of DDCC2 to vdda would inject supply ripple into na, and removing the
       Miller capacitor moves Cz's balance.
     - serious
     - The shunt to vssa was built and measured: it raised THD to 1.2 to 1.9 %, so DDCC2 keeps its
       Miller capacitor and Cz was set again for xcx (failure note on DDCC2's shunt compensation).
     - pm_ddcc2, zloop_margin, peaking_ddcc2, gain, thd
   * - V7
     - The switch-over from fast to slow freezes a step of tens of mV, not a fraction of one.
     - minor
     - Measured rather than assumed; the detector's held-minus-live comparison cancels a constant
       level, and the drift across the first check frame is what moves the balance point. With
       the fast transconductor the step is the fast loop's ripple on vint frozen at the switch
       (about -26 mV on vint at tt); servo_fast falls a period before the check frames, so that
       step settles first. A tail that fades over a few periods was tried and moved the drift the
       wrong way (note on the DC servo).
     - servo_frame_drift (open)
   * - V8
     - The servo's noise budget is 1.06 pA/rtHz into z2.
     - minor
     - Injector mirrors with about 0.2 V of overdrive.
     - servo_noise (.noise at z2, an estimate, since ngspice's devices are silent in transient)
   * - S3
     - The loop rows folded the phase into 0 to 360 degrees, so a loop at -190 degrees at
       crossover read 350 degrees of margin.
     - serious
     - Each margin is 180 degrees plus the phase at crossover, unwrapped from the loop's
       low-frequency phase, the worst over every 0 dB crossing. A loop whose low-frequency phase
       is more than 30 degrees from the expected one fails, so a sign slip gives no figure. Each
       loop also gets a closed-loop peaking figure, and the Z2 loop the rise of 1/(1 - g).
     - pytest (tests/test_loops.py: a loop past -180 degrees reads negative, a folded phase would
       have read large, worst of three crossings in both orders; tests/test_xloop.py); pm_ddcc1,
       pm_ddcc2, pm_buf, zloop_margin and the peaking rows at every corner and crossing
   * - S4
     - The model's agreement row took a large-signal term from a chain transient of the same
       draw, which pinned it to the transistors.
     - moderate
     - The large-signal term and the harmonics come from a block deck of DDCC2 and the buffer
       driven at the model's own vc phasor. The model's error is reported at each corner.
     - model_match, model_match_corners, phase_cal_model; known-answer tests of the extraction
       steps and the detector's flip point (tests/test_model.py)
   * - S1
     - Supply rejection missed 30 dB at two crossings (28.8 dB at ff, 1.62 V, 70 C and 28.7 dB at
       ss, 1.62 V, 70 C, both with low passives and supply-derived references) and passed ff_hot by
       0.07 dB. Balance MIMs nulled a term at tt that moved with the corner, and out_buf's own term
       was about -37 dB.
     - serious
     - Each output-referred term was measured first with an AC deck (note on supply terms).
       out_buf is folded onto cascodes biased from its tail, so its term fell to -63 to -69 dB. The
       balance MIMs at x1 and x2 are nulled at the worst corners. DDCC2's compensation stays a
       Miller capacitor, because the shunt form raised THD to 1.2 to 1.9 % (failure note on DDCC2's
       shunt compensation). With ideal bias lines ss_cold reads 3 dB lower in the derived case, so
       one bias-line term still cancels part of the others there (open item).
     - psrr and psrr_derived at every corner, crossing_psrr at every crossing,
       psrr_mismatch over 10 samples at ss_cold; `make psrr-terms` outside CI
   * - S5
     - The calibrate measurement had no test and no fit's residual was checked; comparator,
       out_buf and sample_hold carried no wire loads; D2 and the datasheet described a removed
       MIM; the drawn core's tails and X2/Z2 sinks were not common-centroid, the P pair's wells
       differed, the input rows had no end dummies and vssa was one 0.4 um trunk; Magic's lone MIM
       extraction looked counted twice; CI took 47.5 minutes.
     - moderate
     - Tests of the calibrate measurement (cal_err after cal_done, cal_done never rising, a cut
       record) and a misfit bound on every sine fit; wire loads on the three cells; D2 rewritten.
       The core is redrawn with common-centroid tails, alike P wells, end dummies and 2 um trunks;
       the X2 and Z2 sinks are still interleaved only along their rows (open item). The double
       count is 4.4 to 5.0 % of each MIM and is tabled in the note on the drawn core; the balance
       MIMs are sized against the kit's model. The bank fault now runs a 3-sample row.
     - tests/test_calibrate.py, tests/test_sinefit.py; apf_core's configuration (DRC, LVS,
       core_gain, the layout fault); phase_cal_model_short for the bank fault
   * - S6
     - The hold capacitor, still at the last held level, was switched onto vout at its negative
       peak at every 0 degree edge: +53 mV for about 30 ns on the demodulator's reference.
     - serious
     - The detector rests once calibrated: the logic holds trk and stb low from the frame edge that
       enters DONE. In manual mode the detector keeps running, so the hold capacitor now reaches
       vout in three steps: through 200 kohm from the strobe at 270 degrees, where held and live
       levels agree at lock, through 30 kohm from the 0 degree edge, and through the main switch
       130 to 220 ns later. The kick fell from 36 to 64 mV to 1.7 to 2.2 mV in manual mode
       (failure notes on the hold's kick).
     - vout_step (after calibration, at most 2 mV) at every corner; thd_vout_step (manual mode,
       at most 2 mV; open at ss_cold and ff_hot, where the opening step at 90 degrees is the
       largest); crossing_thd; logic_sim (no track or strobe after cal_done), logic_reset
   * - V6
     - A speed decoded from the sequencer's state or count would drop for 4.7 us after reset in
       calibration mode and toggle every 8 periods in manual mode.
     - moderate
     - servo_fast is its own register, set by reset and cleared by a saturating count of frame
       edges a period before the end of the settle wait, in both modes.
     - logic_sim (one fall, exactly a period before the end of the settle wait, from reset in both modes),
       logic_reset
   * - M1
     - THD passed 1 % on a third of mismatch samples: a Z2 sink's offset met its limiter's knee.
     - serious
     - One limiter node for the X2 and Z2 sinks, 20 kohm each (failure note on THD over mismatch).
     - thd_mismatch, ten samples a corner
   * - M2
     - pm_ddcc1 read 52.3 degrees with the XS gates on x1; the gain's mean less 3 sigma read
       18.36 dB at ss_cold.
     - moderate
     - Cc 60 um; R2 and R3 as 21 and 19 units 2.85 um wide; R1 436.3 um; servo_fast a period
       earlier, since the higher K raised the check frame's drift.
     - pm_ddcc1, crossing_pm_ddcc1, gain_3sigma, gain_3sigma_slow, servo_frame_drift
