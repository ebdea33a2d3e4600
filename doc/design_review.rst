Design review
=============

eldstep_ldo brings a capless 1.2 V island supply up through a 16-code staircase from an X/Y
resistor DAC, then hands its error amplifier to the reference with no comparator. The plan was
reviewed before any circuit was drawn, and the first transistor cut was reviewed again against its
own netlists. Each review read the specification, the plan, the locked limits, the reference paper
and the kit's models (and, for the second, the netlists and benches), worked concrete cases at the
worst corner, and kept only faults that a failing case shows. This document keeps each finding with
its case, its fix and the run that covers it.

The "Result now" column gives what that run shows on today's netlists. Unless it names another
run, a figure comes from ``signoff run signoff/eldstep_ldo.toml``, whose whole-circuit benches
simulate the extracted DAC and mux with the other blocks as schematics, and gives the worst value
over the four corners and both loads. The README's results table holds the same figures.

Review of the plan
------------------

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
       park at the conduction edge still lost code 0, so the park sits near the current
       that code 0 needs, into a VOUT clamp (note on the lost first code).
     - wake (step_0_lsb, ramp_steps), testmode (code 0)
     - Met. Step 0 is 0.68 to 0.79 LSB and all 16 steps are good at every corner and load
       (wake, step_0_lsb, in the signoff run at commit 367ee62).
   * - R2
     - SD lasted 1.25 us while the bias may take 2 us from a dead state, and with the
       folding sinks up before the loads the EA could drag the gate to VSS with the loop
       open.
     - serious
     - The bias powers down with EN and raises bias_ok at half of its final current. The
       SD wait counts from bias_ok with the gate parked.
     - bias (start_us), wake from a dead bias (t_reg_us, iin_peak_ma)
     - Met: bias_startup, wake_time and inrush at every corner (results table).
   * - R3
     - With CLK stopped, EN low never reached SD, and with VIN ramping under EN high the
       flops could start in NM with VOUT at 0 V.
     - serious
     - Every flop resets asynchronously while EN or bias_ok is low, the release passes
       two flops, and every output is a register.
     - logic (reset_unknowns and reset_wrong in Icarus), bias (VIN ramp with EN high)
     - Met. No unknown and no wrong output in any reset case (logic). bias_ok rises on the
       slow VIN ramp with EN high at every corner (bias). That ramp still runs the staircase
       below the input range, so EN must stay low until VIN is in range (R42).
   * - R4
     - The reference on the EA's non-inverting input gives positive feedback with a PMOS
       pass device, and VOUT latches at a rail.
     - serious
     - ref on the inverting input, fb on the non-inverting input.
     - loop (dc_sign in NM and SS), every wake row
     - Met. The loop gain is negative feedback at DC in NM and at codes 0, 1, 3 and 9, at
       every corner and load (loop, dc_sign = 1).
   * - R5
     - At ff_1v98_85c and 0.5 mA the plan's gm1 and Cc gave 38 to 51 degrees and a
       code-15 step that overshoots near the handover.
     - serious
     - gm1/Cc and the output pole set for the worst corner, the feedback pole above
       10 MHz, and the step's ringing counted in the handover budget.
     - loop (pm_deg), wake (overshoot_mv)
     - Met: nm_phase_margin and handover_overshoot at every corner (results table). gm2 at
       0.5 mA and 85 C is short of the 8 mS of the plan, which the margin absorbs (note on
       pass device sizing).
   * - R6
     - At code 0 with the 0.5 mA load the pass device carries 31 uA, the output pole falls
       under the crossover and code 0 rings.
     - serious
     - A 200 uA SS bleeder on VOUT for codes 0 to 7, loop points in SS held to 45 degrees
       by a project row, and codes 0 to 3 held 6 us in test mode.
     - loop (ss_pm_deg), testmode (code_error_mv)
     - Met: ss_phase_margin over codes 0, 1, 3 and 9 at every corner (results table).
   * - R7
     - Sized at the hot slow corner only, the pass device carries about 2.5 mA at
       ss_1v62_0c with its gate at 0.35 V.
     - serious
     - Size by DC sweeps at both slow corners for 5.1 mA at 0.42 V dropout with the gate
       at 0.6 V or above.
     - ldo_pass_dc block bench at both slow corners, wake at ss_1v62_0c and 5 mA
     - Met. 2304/0.18 um needs 0.624 V of gate at ss_1v62_0c and 0.786 V at ss_1v62_85c
       for 5.1 mA (``signoff sim benches/blocks/blocks.toml ldo_pass_dc --corner CORNER``).
       The wake meets wake_time and ramp at ss_1v62_0c and 5 mA (results table).
   * - R8
     - 40 clocked full-circuit transients and a DNL fault over 20 samples would take CI
       past 30 minutes.
     - serious
     - DNL on a clockless levels bench, a 30 us wake, and faults aimed at short benches
       (the circuit fault at loop, the layout fault at LVS).
     - CI wall time, recorded in the README
     - Met. The README gives the wall time of .ci/run on a clean clone.
   * - R9
     - With the gate sized for 0.35 V, a 0.5 to 5 mA step needs a 0.55 V gate swing and
       undershoots about 380 mV at ss_1v62_85c.
     - minor
     - Size with the gate at 0.6 V or above.
     - load_step (undershoot_mv)
     - Met: load_undershoot at every corner (results table).
   * - R10
     - The lvt pair with its well on VIN leaves 0 to 0.2 V of input range at ss_1v62_0c.
     - minor
     - A standard-threshold pair in its own well tied to its source, in weak inversion,
       over one tail.
     - ldo_ea_cm block bench, 0 to 0.65 V at ss_1v62_0c
     - Met. Over 27 common-mode points from 0 to 0.65 V the gain stays within 0.68 dB
       of 68.0 dB and the offset within 0.11 to 0.12 mV
       (``make block BENCH=ldo_ea_cm CORNER=ss_1v62_0c``).
   * - R11
     - 12 kOhm Y-end switches put codes 3, 7, 11 and 15 1.5 mV low and move VOUT at the
       handover.
     - minor
     - The fourth tap is sensed on the X side, so code 15 is VREF, and the Y-end switches
       stay under 2 kOhm.
     - ldo_dac_levels block bench, testmode, wake (overshoot_mv)
     - Met. The DAC's worst code is 1.21 mV off (n+1)/16 of VREF at the mux output
       (``signoff sim benches/blocks/blocks.toml ldo_dac_levels --corner ss_1v62_85c``,
       dac_error_mv). code_error and handover_overshoot are met at every corner (results
       table).
   * - R12
     - A 30 kOhm unit at 0.69 um needs about 62.5 um, not 60 um.
     - minor
     - Units of 0.69 by 62.5 um, drawn at exactly that size.
     - ldo_dac_levels block bench (VREF current), LVS of the DAC
     - Met. The string draws 5.01 uA from VREF at tt, 119.7 kOhm
       (``signoff sim benches/blocks/blocks.toml ldo_dac_levels --corner tt``), and Magic
       extracts every unit at w 0.69 and l 62.5 (``signoff run signoff/ldo_dac.toml``).
   * - R13
     - NM at 0.5 mA, EN drops for 0.1 us and SS restarts with VOUT still near 0.34 V,
       above code 0. The EA cuts the pass device off, and the ramp would have to catch
       VOUT on the way down, which a model of offsets and linear poles cannot show.
     - serious
     - The VOUT clamp that is on with the park empties the decap before SS starts, so
       every ramp starts from 0 V. The model must still add pass-device cut-off, load
       discharge and the EA's current limit.
     - reentry (ramp_steps after a 0.1 us EN drop)
     - Met on transistors. 16 good steps at every corner at 0.5 mA (reentry). The model part
       is not built yet (model_reentry in signoff/pending).

Changes made on the first transistor cut
----------------------------------------

The first transistor runs changed the plan in five places, each described in its note: the park
sits near the code-0 current with a VOUT clamp, the EA sees code 0 while the gate is parked, the
bleeder is 200 uA on codes 0 to 7, the DAC moves its Y ends one code early, and the EA pair is a
standard-threshold device. These changes were reviewed with concrete cases and short runs, and
changes 1, 2, 4 and 5 were found sound. The review added these findings:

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
       off from code 8 the margin fell under 45 degrees at ff_1v98_85c and 0.5 mA, where
       the row saw only codes 0 and 3.
     - serious
     - A 4.4 pF feed-forward capacitor across the upper divider leg, the SS row over codes
       0, 1, 3 and 9, and later a smaller input pair (R17).
     - loop (ss_pm_deg)
     - Met: ss_phase_margin at every corner (results table).
   * - R15
     - The note on the lost first code quoted step 0 against VOUT at time zero, not against
       VOUT at the end of the park, and so overstated the margin.
     - minor
     - Note corrected. Steps are counted from the end of the park.
     - wake (step_0_lsb)
     - Met. 0.68 to 0.79 LSB (wake, in the signoff run at commit 367ee62).
   * - R16
     - With EN high and CLK stopped during the park, the pass device feeds the VOUT clamp for
       as long as CLK stays stopped, a fraction of a mA.
     - minor
     - None yet. CLK must run while EN is high, as the README's port table says. A park
       limited by a timer that runs without CLK would remove the condition.
     - VIN current during the park in the reentry runs
     - Open, as a condition of use.

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R17
     - The sequencer holds each code 1.25 us and the loop did not keep up. At ss_1v62_85c
       and 0.5 mA every code ended 16 to 20 mV short, and the code-end levels of the real
       ramp had 0.29 LSB of DNL with no mismatch.
     - serious
     - EA tail raised to 10 uA and the input pair cut to 59 um2 of gate, so gm1/Cc rises
       and the Y taps settle faster (notes on ramp tracking and on the pair and the Y taps).
     - wake (track_dnl_lsb) at every corner and both loads (ramp_tracking), and under 20
       samples at ss_1v62_85c and 5 mA (ramp_tracking_mismatch)
     - Met: ramp_tracking at every corner and load and ramp_tracking_mismatch over the 20
       samples (results table).
   * - R18
     - The EA's offset under mismatch (sigma 2.2 mV at VOUT) on top of the 4.23 mV of
       systematic error left little margin on code_error.
     - serious
     - Folding sinks and bias mirrors at L 3, load mirror at 160/2, pair at 59 um2. The
       systematic part is the DAC's segment loading (a few mV across each segment's codes),
       the drop of VREF's source and the load regulation (note on the EA offset under
       mismatch).
     - testmode under 20 samples at tt and ss_1v62_0c, 5 mA (code_error_mismatch)
     - Open. code_error is met at every corner, but the current buffer of R24 added an
       offset, and code_error_mismatch misses at ss_1v62_0c and is pending (results table,
       note on buffer mismatch).
   * - R19
     - At ss_1v62_0c in NM the tail device and the load mirror had 75 and 78 mV, under the
       4 UT that weak-inversion saturation needs.
     - minor
     - A short, wide pair lowers the tail node, and a narrow cascode bias diode gives the
       mirror more drain voltage (note on EA headroom, with the operating-point table).
     - ea_op (sat_margin_mv) at every corner (ea_headroom)
     - Met: ea_headroom at every corner (results table). It misses at one crossing (R31).
   * - R20
     - The DAC's X string drew 5 uA from VREF in every state, EN low included.
     - minor
     - An 8 um switch at the foot of the X string opens while SD is held (note on the
       string foot).
     - ldo_dac_levels block bench (iref_ua, rref_kohm, iref_hold_na)
     - Met. With SD held VREF sees only tens of pA of leakage; running, 4.33 to 5.60 uA,
       107 to 139 kOhm over the corners (note on the string foot).

Findings of the later work
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R21
     - With the EA tail doubled first, the SS loop at codes 1 and 9 fell to 35 to 40 degrees
       at the crossings with low resistors and capacitors and at ff_1v98_85c, because the
       larger gm1 met the Y-tap coupling.
     - serious
     - Tail at 10 uA instead, and the smaller pair (R17).
     - ``make crossings`` (doc/crossings.md), loop (ss_phase_margin)
     - Met at every crossing and corner (doc/crossings.md, loop).
   * - R22
     - At ss_1v62_0c the EA block bench could not measure its gain at VIN less 0.15 V,
       because the output did not reach it, and the run failed.
     - minor
     - The narrow cascode bias of R19 lifts the top of the output range. The gain there is
       now measured at every corner and crossing. The top of the range still stays a little
       under VIN less 0.15 V at this corner, which regulation never needs (note on EA headroom).
     - ldo_ea_dc block bench (gain_hi_db, swing_hi_below_vin_v)
     - Met as a run. 37.9 dB at VIN less 0.15 V at ss_1v62_0c
       (``make block BENCH=ldo_ea_dc CORNER=ss_1v62_0c``).
   * - R23
     - The DAC and mux were schematics with estimated wire loads, while ramp_dnl is judged
       on the extracted core.
     - serious
     - Both cells are drawn (layout/ldo_dac.py and layout/ldo_mux.py), pass DRC and LVS,
       and every bench simulates their C-only extraction. The DAC's units stand in a
       common-centroid row, so each string's centroid is at the array's centre.
     - ``signoff run signoff/ldo_dac.toml`` (dac_dnl, 20 samples) and
       ``signoff run signoff/ldo_mux.toml`` (handover_step)
     - Met. Both end in SIGNOFF PASS, with dac_dnl and handover_step met at every corner
       (results table).

Review of the finished design
-----------------------------

The finished design was reviewed against the specification, and the plan for the work beyond it
was then reviewed by reading and hand calculation. R34 to R37 and R40 concern the brown-out
supervisor and the step count, which are not built yet, and R41 concerns the drawn regulator.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R24
     - The 12 pF Miller capacitor tied the pass gate to VOUT, so above about 1 kHz the pass
       device acted as a diode. Rejection was 14.5 dB at 100 kHz and 0 dB near 3 MHz (tt,
       5 mA).
     - serious
     - Cc runs from VOUT to the source of a common-gate buffer (xbuf_cg, 17 to 24 uA,
       4.3 to 5.7 gm1) whose drain is the pass gate. A 5 pF capacitor holds the buffer's
       gate bias, and its sinks are degenerated against their noise (note on cascode
       compensation).
     - psrr (psrr_100k, psrr_high_band), loop (nm_phase_margin, ss_phase_margin), noise
       (output_noise)
     - Met: psrr_100k, psrr_high_band, nm_phase_margin, ss_phase_margin and
       output_noise at every corner (results table). The buffer's mismatch now adds an EA
       offset, so code_error_mismatch misses at ss_1v62_0c and is pending (note on buffer
       mismatch).
   * - R25
     - A VIN step from 1.62 to 1.98 V in 1 us lifted VOUT by 94 mV (tt, 5 mA), and a dip to
       1.2 V overshot to 1.37 V on its return.
     - serious
     - The compensation of R24. Brown-out re-entry comes with the supervisor.
     - line_step (line_step) at every corner and both loads
     - line_step met at every corner and load (results table). The brown-out return is not built.
   * - R26
     - The model's one dynamic comparison, the re-entry at 0.5 mA, differed by 46.9 mV and
       passed a 75 mV limit, looser than the rows that the model signs.
     - serious
     - Planned with the step count: the wake compared at both loads (R37).
     - model bench
     - Open. The model follows the new loop and its other rows hold, but model_reentry
       misses at ss_1v62_85c and ff_1v98_85c, where the model parks one CLK period early,
       and is pending. The wider comparison is not built.
   * - R27
     - The bias bench loaded each output with one small diode, and bias_ok rose before the
       EA's tail was biased (tail at 90% 1.34 us after EN at ss_1v62_0c).
     - serious
     - The bench loads the bias with the real EA and pass block and measures the EA's tail
       current. A replica of the tail's slew in ldo_bias holds bias_ok until the EA is
       biased (note on the bias ready gate).
     - bias (bias_startup, bias_ready, bias_ready_reentry)
     - Met: bias_startup, bias_ready and bias_ready_reentry at every corner (results
       table).
   * - R28
     - A 5 to 0.5 mA release overshot by 118 mV (tt), and load_step's measures had no
       sentinel.
     - serious
     - The buffer of R24 lifts the gate with its full 20 uA on a release. The sentinels are
       in. A separate fast pull-up was tried three times and is not built (note on the
       release pull-up).
     - load_release (load_release) at every corner
     - Met at every corner (results table).
   * - R29
     - ``make wake`` failed on a fresh clone, because it did not build the layout that it
       simulates.
     - serious
     - Every target builds what it simulates, and .ci/run runs ``make wake`` from a clean
       tree before the tests.
     - .ci/run
     - Met. ``make wake`` runs on a fresh clone with an empty HOME.
   * - R30
     - The README held no results and no views of the blocks.
     - minor
     - ``make datasheet`` writes one results table into the README and the datasheet from
       the same runs, and the README gains a views table for each block.
     - ``make datasheet``
     - Met.
   * - R31
     - tools/run_crossings.py compared figures with limits.
     - minor
     - ``signoff run`` on benches/crossings/crossings.toml, and tools/crossings_report.py
       writes doc/crossings.md from its report.json.
     - ``make crossings``
     - Met as a run. ea_headroom is missed at ff_highrc_1v62_85c and pending
       (note on the hot crossing).
   * - R32
     - A held-out line step (1.8 to 1.98 to 1.62 to 1.8 V, tt, 5 mA) moved VOUT by up to
       109 mV, and a load step during code 8 of the wake left step 8 at 0.64 LSB.
     - minor
     - R24 and R25.
     - none
     - Not rerun, so still held out.
   * - R33
     - Bare-label comments were 32 to 41% in spice/ and rtl/, ten notes cited a README
       table that no longer existed, benches/loop.sp copied the top's instances, and the
       layout plots had no scale.
     - minor
     - Comments rewritten as labels with the reasons beside the devices, notes cite the
       datasheet, benches/loop.sp includes the top, and the plots gain a scale bar, a layer
       legend and labels that do not overlap.
     - reading
     - Met.
   * - R34
     - In the 8-step and 4-step modes the bleeder would stay on in NM.
     - serious
     - The bleeder drops at the first visited code at or above 8, and NM clears it.
     - wake and loop in each mode
     - Open, with the step count.
   * - R35
     - The 4-step mode's 300 mV last step had no overshoot budget, and 50 degrees in NM
       would ring by about 18%.
     - serious
     - nm_phase_margin at 65 degrees from 0.5 to 5 mA, and ss_phase_margin raised to 50.
     - loop (nm_phase_margin, ss_phase_margin)
     - Met at every corner and load (results table). The mode itself is open, with the step count.
   * - R36
     - A brown-out threshold near 1.62 V would hold the slow corners in reset.
     - serious
     - Both thresholds between 1.45 and 1.59 V as the mean plus and minus 4 sigma.
     - ldo_bod block bench
     - Open, with the supervisor.
   * - R37
     - A 10 mV waveform agreement cannot sign a 0.25 LSB DNL row.
     - serious
     - Each code's end level within 3 mV and each step within 0.05 LSB of the transistor
       wake, and each model row signing its limit less the agreement.
     - model bench
     - Open, with the step count.
   * - R38
     - The last whole run took 23 minutes on 8 cores, 79 core-minutes of it in testmode.
     - serious
     - code_error_mismatch moves to the static levels bench, and the README records the
       wall time on 8 cores and with JOBS=2.
     - .ci/run, ``make test JOBS=2``
     - Open. code_error_mismatch runs on the levels bench, but the model bench grew to 10 to
       20 minutes a corner, and .ci/run is over its 25-minute budget on 8 cores (README).
   * - R39
     - The buffer, the supervisor and the release path would take the quiescent current
       over 70 uA.
     - minor
     - An 80 uA budget at tt, under the 120 uA limit.
     - wake (quiescent)
     - Met (results table).
   * - R40
     - The 8-step mode moves two or three control lines per step.
     - minor
     - Each step walks its intermediate Gray code one CLK apart.
     - logic bench in each mode
     - Open, with the step count.
   * - R41
     - The EA's gates and a 1 MOhm divider need more area than the plan held.
     - minor
     - 0.006 mm2 for the EA, bias and supervisor, 0.04 mm2 in all.
     - layout of the whole regulator
     - Open, with the drawn regulator.
   * - R42
     - Documents misstated dropout, one DAC line per step and the STROBE width, and
       omitted EN high while VIN rises (its note).
     - minor
     - README and datasheet corrected; EN low until VIN is in range.
     - reading
     - Met.
