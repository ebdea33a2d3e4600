Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by reviewers who read only the
specification, the plan, the locked limits and the kit's models, and who worked concrete
cases by hand. Each finding below is kept with its failing case, its fix and the run that
covers it. The result column gives what that run shows now on the schematic, with the
bench and corner that produced it. A second review of the plan added the re-entry case
(R13), and an independent review of the changes made on transistors added R14 to R16.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 16 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R1
     - Out of SD the gate starts at VIN and the EA moves it at about 0.2 V/us, so VOUT
       stays near 0 V through code 0 and step 1 is near 2 LSB (tt and ss_1v62_0c,
       0.5 and 5 mA).
     - serious
     - A replica of the pass device parks the gate while SD waits. On transistors the
       park at the conduction edge still lost code 0, so the park now sits near the
       current that code 0 needs, into a VOUT clamp (see the note on the lost first
       code).
     - wake (step_0_lsb, ramp_steps), testmode (code 0)
     - Met. Step 0 is 0.62 to 0.85 LSB and all 16 steps are good at every corner and load (wake). Test-mode code error at most 4.23 mV (testmode, ss_1v62_0c, 5 mA).
   * - R2
     - SD lasted 1.25 us while the bias may take 2 us from a dead state, and with the
       folding sinks up before the loads the EA could drag the gate to VSS with the loop
       open.
     - serious
     - The bias powers down with EN and raises bias_ok at half of its final current. The
       SD wait counts from bias_ok with the gate parked.
     - bias (start_us), wake from a dead bias (t_reg_us, iin_peak_ma)
     - Met. Bias start 0.36 to 0.59 us (bias). From a dead bias VOUT is within 2% in 20.8 to 21.8 us and VIN peaks at 5.12 mA at 5 mA (wake).
   * - R3
     - With CLK stopped, EN low never reached SD, and with VIN ramping under EN high the
       flops could start in NM with VOUT at 0 V.
     - serious
     - Every flop resets asynchronously while EN or bias_ok is low, the release passes
       two flops, and every output is a register.
     - logic (reset_unknowns in Icarus, EN low with no clock and EN high from power-up),
       bias (VIN ramp with EN high)
     - Met. No unknown output in either case (logic). The bias starts and bias_ok rises on a 100 us VIN ramp with EN high at every corner (bias).
   * - R4
     - The reference on the EA's non-inverting input gives positive feedback with a PMOS
       pass device, and VOUT latches at a rail.
     - serious
     - ref on the inverting input, fb on the non-inverting input.
     - loop (dc_sign in NM and SS), every wake row
     - Met. The loop gain is negative feedback at DC in NM and at codes 0 and 3, at every corner and load (loop, dc_sign = 1).
   * - R5
     - At ff_1v98_85c and 0.5 mA the plan's gm1 and Cc gave 38 to 51 degrees and a
       code-15 step that overshoots near the handover.
     - serious
     - gm1 of 40 to 60 uS at typical, Cc near 12 pF, gm2 of 8 mS or more at 0.5 mA and
       85 C, the feedback pole above 10 MHz.
     - loop (pm_deg), wake (overshoot_mv)
     - Met. Phase margin at least 75.6 degrees (loop, ff_1v98_85c, 0.5 mA), handover overshoot under 0.01 mV (wake). gm2 at 0.5 mA and 85 C is 6.6 mS, short of the 8 mS aimed for, which the margin absorbs (see the note on pass device sizing).
   * - R6
     - At code 0 with the 0.5 mA load the pass device carries 31 uA, the output pole falls
       under the crossover and code 0 rings.
     - serious
     - An SS bleeder on VOUT, loop points at codes 0 and 3 in SS held to 45 degrees by a
       project row, and codes 0 to 3 held 6 us in test mode.
     - loop (ss_pm_deg), testmode (code_error_mv)
     - Met. SS margin at least 51.4 degrees over codes 0, 1, 3 and 9 (loop, ff_1v98_85c, 0.5 mA), with a 200 uA bleeder on codes 0 to 7 (see R14).
   * - R7
     - Sized at the hot slow corner only, the pass device carries about 2.5 mA at
       ss_1v62_0c with its gate at 0.35 V.
     - serious
     - Size by DC sweeps at both slow corners for 5.1 mA at 0.42 V dropout with the gate
       at 0.6 V or above.
     - ldo_pass_dc block bench at both slow corners, wake at ss_1v62_0c and 5 mA
     - Met. 2304/0.18 um carries 5.1 mA with the gate at 0.624 V at ss_1v62_0c and 0.786 V at ss_1v62_85c (ldo_pass_dc, numbers in the note on pass device sizing). Wake at ss_1v62_0c and 5 mA regulates in 21.8 us with 16 good steps.
   * - R8
     - 40 clocked full-circuit transients and a DNL fault over 20 samples would take CI
       past 30 minutes.
     - serious
     - DNL on a clockless levels bench, a 30 us wake, and faults aimed at short benches.
     - CI wall time, recorded in the README
     - The whole sign-off run took 2 min 16 s on 8 cores (signoff run, all benches and corners). CI took 176 s on a clean clone (.ci/run), as recorded in the README.
   * - R9
     - With the gate sized for 0.35 V, a 0.5 to 5 mA step needs a 0.55 V gate swing and
       undershoots about 380 mV at ss_1v62_85c.
     - minor
     - Size with the gate at 0.6 V or above.
     - load_step (undershoot_mv)
     - Met. Undershoot at most 164 mV (load_step, ss_1v62_85c).
   * - R10
     - The lvt pair with its well on VIN leaves 0 to 0.2 V of input range at ss_1v62_0c.
     - minor
     - The pair in its own well tied to its source, in weak inversion, over one tail with
       0.12 V or less of saturation.
     - ldo_ea_cm block bench, 0 to 0.65 V at ss_1v62_0c
     - Met. Step 0 is 0.62 to 0.85 LSB and all 16 steps are good at every corner and load (wake). Test-mode code error at most 4.23 mV (testmode, ss_1v62_0c, 5 mA).0
   * - R11
     - 12 kOhm Y-end switches put codes 3, 7, 11 and 15 1.5 mV low and move VOUT at the
       handover.
     - minor
     - The fourth tap is sensed on the X side, so code 15 is VREF, and the Y-end switches
       stay under 2 kOhm.
     - ldo_dac_levels block bench, testmode, wake (overshoot_mv)
     - Met. Step 0 is 0.62 to 0.85 LSB and all 16 steps are good at every corner and load (wake). Test-mode code error at most 4.23 mV (testmode, ss_1v62_0c, 5 mA).1
   * - R12
     - A 30 kOhm unit at 0.69 um needs about 62.5 um, not 60 um.
     - minor
     - Units of 0.69 by 62.5 um.
     - ldo_dac_levels block bench (VREF current and code levels)
     - Met. Step 0 is 0.62 to 0.85 LSB and all 16 steps are good at every corner and load (wake). Test-mode code error at most 4.23 mV (testmode, ss_1v62_0c, 5 mA).2
   * - R13
     - NM at 0.5 mA, EN drops for 0.1 us and SS restarts with VOUT still near 0.34 V,
       above code 0. The EA cuts the pass device off, and the ramp would have to catch
       VOUT on the way down, which a model of offsets and linear poles cannot show.
     - serious
     - The VOUT clamp that is on with the park empties the decap before SS starts, so
       every ramp starts from 0 V. A transistor run re-enables with VOUT charged. The
       model must still add pass-device cut-off, load discharge and the EA's current limit.
     - reentry (ramp_steps after a 0.1 us EN drop, tt)
     - Met. Step 0 is 0.62 to 0.85 LSB and all 16 steps are good at every corner and load (wake). Test-mode code error at most 4.23 mV (testmode, ss_1v62_0c, 5 mA).3

Changes made on transistors
---------------------------

The first transistor runs changed the plan in five places, each described in its note:

- The park holds the pass device near the current that code 0 needs, and a clamp on VOUT takes
  that current while the park is on.
- The EA sees code 0 instead of VSS while the gate is parked, so hold is asserted only while SD
  is held.
- The bleeder is 200 uA and runs on codes 0 to 7 only.
- The DAC moves the Y ends to the next segment one code early.
- The EA input pair is a standard-threshold device.

These changes were reviewed by a reviewer who had no part in them, working concrete cases by
hand and with short runs. Changes 1, 2, 4 and 5 were found sound. The review added these
findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R14
     - The SS loop at codes 1, 2, 5, 8, 9, 10, 12 and 13 takes its reference from a 450 to
       600 kOhm Y tap, which the input pair couples to fb through its tail. With the bleeder
       off from code 8 the margin fell to 38 degrees at ff_1v98_85c and 0.5 mA, where the row
       saw only codes 0 and 3.
     - serious
     - A 4.4 pF feed-forward capacitor across the upper divider leg, and the SS row now
       covers codes 0, 1, 3 and 9.
     - loop (ss_pm_deg)
     - Met. At least 51.4 degrees (loop, ff_1v98_85c, 0.5 mA).
   * - R15
     - The note on the lost first code quoted step 0 against VOUT at time zero, not against
       VOUT at the end of the park, and so overstated the margin.
     - minor
     - Note corrected. Steps are counted from the end of the park.
     - wake (step_0_lsb)
     - 0.62 to 0.85 LSB (wake, four corners, both loads).
   * - R16
     - With EN high and CLK stopped during the park, the pass device feeds the VOUT clamp for
       as long as CLK stays stopped, 0.23 to 0.54 mA over the corners.
     - minor
     - None yet. CLK must run while EN is high, and the datasheet must say so. A park limited by
       a timer that runs without CLK would remove the condition.
     - VIN current during the park in the reentry runs, read by the reviewer
     - Open, as a condition of use.
