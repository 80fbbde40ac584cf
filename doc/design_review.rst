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
       degrees at ff_hot, so the plan's fallback was taken: the bank's fixed part is 6.0 pF and R1
       was centred again.
     - sweep (trim_range_low, trim_range_high) at every corner; the crossing runs come with the
       corner step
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
     - The synchroniser and preset are in the sequencer now. The check frames and the logic bench
       with reset in every quadrant come with the calibration logic.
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
     - The model takes the detector's flip point and the lag against code from short benches of
       the same circuit.
     - model_check, with the model step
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
     - Held: the derived case read 28.5 dB at ss_cold. The cause was unequal vssa-referred
       capacitance on the X and Z sides of each DDCC, whose ripple current Z copies. Two MIM
       capacitors to vssa (60 fF at DDCC1's X node, 190 fF at vz) null it. They are the only
       passives that return to vssa.
     - psrr and its own row psrr_derived at every corner
   * - D3
     - phase_cal passes at the slow and fast corners with a dead comparator, since the search
       then ends at code 0 or 31 near 90 degrees.
     - serious
     - Not built yet. The calibrate bench will fail unless cal_done is high and cal_err low when
       the lag is measured, and a planted fault will hold the decision constant.
     - the open items (calibration logic, phase_cal, the logic fault)
   * - D4
     - Odd harmonics of the output move the comparator's balance point, which the phase budget and
       the detector bench left out.
     - moderate
     - Held: a 1 % third harmonic in quadrature moves the flip point by 0.57 degrees at every
       corner. The budget and the model take it in with the calibration logic, which centres the
       code step to make room.
     - detector (flip_lag_h3_deg against flip_lag_deg); the rest stands in the open items
