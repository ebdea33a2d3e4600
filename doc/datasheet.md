# eldstep_ldo datasheet

eldstep_ldo is a capless 1.2 V low-dropout regulator on SKY130 for a power-gated island. It runs from 1.62 to 1.98 V over 0 to 85 C and carries 0.5 to 5 mA into the island's 1 nF of decap. After EN the output climbs a 16-code staircase, one code every 1.25 us, so the decap never draws a large inrush. The staircase comes from a two-branch X/Y resistor DAC on the 0.6 V reference, stepped by a Gray counter. Code k gives (k+1)/16 of VREF at the error amplifier, and the last code is the reference node itself, so the handover to VREF moves nothing and needs no comparator.

The tables and plots in this note come from the sign-off runs, and `make datasheet` (tools/make_datasheet.py) writes them in. The whole-circuit benches simulate the drawn DAC and mux as their C-only extraction, with the bias, the error amplifier and the pass device as schematics. Every generated table and plot names the runs that made it.

## Block diagram

```
 VREF ─┬───────────────────────────────┐
       │  ┌─────────┐ dac_out  ┌───────┴┐ ref (-) ┌────────┐ gate ┌──────────┐
       └─►│ ldo_dac ├─────────►│ldo_mux ├────────►│ ldo_ea ├─────►│ ldo_pass ├──► VOUT (1 nF, 0.5 to 5 mA)
          └───▲─────┘          └───▲────┘  fb (+)►└───▲────┘      └──▲───┬───┘
     seg, tap ┘      hold, ref_sel ┘    fb = VOUT/2 ──┼──────────────┼───┘
                                                      │ ib_ea   ib_pass, park, bleed
 CLK, EN, TEST, STROBE ──► ldo_seq (SystemVerilog) ◄── bias_ok ── ldo_bias ◄── EN
```

The pass device is a PMOS with its gate driven by a PMOS-input folded-cascode amplifier. The loop is compensated by 12 pF from VOUT into a common-gate current buffer that drives the gate, so the gate follows VIN rather than VOUT at high frequency and the supply rejection holds above the loop's crossover. The feedback divider halves VOUT. A beta-multiplier bias with its own start-up feeds the amplifier, the gate park and the bleeder, and powers down with EN.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input supply, also the supply of the sequencer |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | island supply |
| VREF | input | 0.6 V | reference, loaded by the DAC string while SD is not held |
| EN | input | VIN logic | high enables, low powers the bias down and resets the sequencer at once; must stay low until VIN is within 1.62 to 1.98 V, because the part has no under-voltage lock-out (Conditions of use) |
| CLK | input | VIN logic | 12.8 MHz, must run while EN is high |
| TEST | input | VIN logic | test mode, codes advance on STROBE |
| STROBE | input | VIN logic | tester strobe, synchronised to CLK; hold it high and low for at least two CLK periods each |
| READY | output | VIN logic | high in NM |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 85 | C |
| Load current | 0.5 | | 5 | mA |
| Island decap | | 1 | | nF |
| VREF | | 0.6 | | V |
| CLK | | 12.8 | | MHz |

The benches drive VIN through 0.5 Ohm, VREF through 100 Ohm with 10 pF on the pin, and every logic input through 1 kOhm with 2 ns edges. The load is a resistor of 1.2 V over the load current beside 1 nF. The four corners are tt (1.8 V, 27 C), ss_1v62_0c and ss_1v62_85c (slow transistors with high resistors and capacitors) and ff_1v98_85c (fast transistors with low resistors and capacitors).

## Operation

The sequencer (rtl/ldo_seq.sv) moves through four states. Every output is a register with an asynchronous reset, so EN low returns the part to SD held at once, with or without a clock.

| State | Entered | Pass gate | EA reference | Bleeder | READY |
|---|---|---|---|---|---|
| SD held | EN or bias_ok low | pulled to VIN | held at VSS, DAC string open | off | 0 |
| SD waiting | two CLK edges after EN and bias_ok are both high | parked near the code-0 current, VOUT clamped | code 0 | off | 0 |
| SS | 16 CLK cycles later | driven by the EA | code k, 16 CLK cycles each | 200 uA on codes 0 to 7 | 0 |
| NM | 16 CLK cycles after code 15 starts | driven by the EA | VREF | off | 1 |

In SD waiting a replica of one pass instance parks the gate near the current that code 0 needs, and a clamp on VOUT takes that current and empties a charged decap, so the first code starts from a settled output. The bleeder keeps the pass device's current up on the low codes, where the loop would otherwise be slow and the pass device's leakage at ff_1v98_85c could lift VOUT. It is released at code 8 rather than at the handover, because a 200 uA release at the handover is a large load step at 0.5 mA and lifted VOUT past the overshoot limit (doc/notes/handover-bleeder-step.md).

In test mode (TEST high) the synchronised rising edge of STROBE replaces the 16-cycle tick for the codes, so a tester can hold each code as long as it needs. The SD wait is still counted on CLK. STROBE passes a two-flop synchroniser and an edge detector on CLK, so a pulse shorter than a CLK period can be missed and its code never advances. Hold STROBE high and low for at least two CLK periods each.

## Conditions of use

EN must stay low until VIN is within 1.62 to 1.98 V. The part has no under-voltage lock-out, so with EN high while VIN rises the staircase runs below the input range, READY can rise before VOUT is regulated, and VOUT can rise above 1.2 V.

Below the input range the error amplifier's input pair runs out of headroom before the pass device does. As VIN falls, VOUT first rises above 1.2 V and only falls once VIN nears 1.2 V. The dropout row of the electrical characteristics is therefore not the least VIN at which the part regulates.

CLK must run while EN is high. The sequencer only moves on CLK, so a stopped clock freezes it in its state:

- Stopped in SD waiting, the park and the VOUT clamp stay on. The pass device feeds the clamp from VIN for as long as the clock is stopped, VOUT stays near VSS and READY stays low.
- Stopped in SS, the loop holds VOUT on the current code, with the bleeder on if the code is below 8, and READY stays low.
- Once the clock returns, the sequence goes on from where it stopped and reaches NM.

We measure this with benches/clock_stop.sp. It stops CLK for 6 us in SD waiting and again for 6 us in the middle of code 3, then lets the ramp finish, and it fails unless each stop is in the intended state and READY is high at the end. Each figure is the mean over the last 3 us of its stop. The row clock_stop_current holds the VIN current of the first stop, and its limit is in the electrical characteristics below. The current at the held code includes the 200 uA bleeder. The clock_stop runs at 5 mA give:

<!-- begin clock stop, generated by tools/make_datasheet.py -->
| Figure (5 mA load) | tt | ss_1v62_0c | ss_1v62_85c | ff_1v98_85c |
|---|---|---|---|---|
| VIN current, CLK stopped in SD waiting (uA) | 391 | 278 | 334 | 605 |
| VOUT, CLK stopped in SD waiting (mV) | 9.9 | 7.4 | 10.6 | 19.1 |
| code held, CLK stopped in SS | 3 | 3 | 3 | 3 |
| VOUT at the held code (V) | 0.302 | 0.301 | 0.301 | 0.301 |
| VIN current less the load at the held code (uA) | 294 | 254 | 309 | 374 |
| VOUT after the clock returns and the ramp ends (V) | 1.199 | 1.199 | 1.199 | 1.198 |
<!-- end clock stop -->

EN low needs no clock. It resets the sequencer, pulls the pass gate to VIN, powers the bias down and opens the DAC string, so VREF sees only leakage. The VIN current in that state is the en_low_current row.

VREF is loaded by the DAC string while SD is not held. The vref_load row gives the largest VREF current of any state, and a reference with output resistance moves VOUT by twice that current times the resistance.

## Electrical characteristics

Each row holds at the four corners and at every load in its conditions. A row with mismatch samples runs at tt unless its conditions name corners, and a 3sigma row gives mean plus three sigma of its samples at each corner. Typ is the tt figure, the worst of its loads where the row has several. Min and max are over every corner, load and sample of the row, and a row that runs once gives Typ only. Worst at names the bench, corner, load and sample of the figure nearest the limit. Extracted means the C-only extraction of the drawn cells named, with every other block as its schematic. A row listed in signoff/pending shows as pending. A row with no figure in the runs shows as not run, and one with only some of its runs as incomplete.

The dropout row is VIN - VOUT at the point of a falling VIN sweep in NM, with static controls and the 5 mA load, where VOUT has fallen 2% below its value at the corner's VIN (benches/dropout.sp). The bench looks only for that fall and not for VOUT above its nominal value, which VOUT can pass through first (Conditions of use).

<!-- begin results, generated by tools/make_datasheet.py -->
Generated by `make datasheet` from build/signoff/eldstep_ldo (signoff run, SIGNOFF OPEN), build/signoff/ldo_dac (signoff run, SIGNOFF PASS), build/signoff/ldo_mux (signoff run, SIGNOFF PASS).

| Row | Limit | Min | Typ | Max | Unit | Worst at | Netlist |
|---|---|---|---|---|---|---|---|
| **Specification rows** | | | | | | | |
| wake_time (0.5, 5 mA) | max 25 | 21.8 | 22.6 | 23.5 | us | wake, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| handover_overshoot (0.5, 5 mA) | max 20 | 0 | < 0.001 | 0.00600 | mV | wake, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| ramp_dnl (5 mA; 3sigma of 20 samples) | max 0.25 |  | 0.0479 |  | LSB | levels, tt, 5 mA | extracted ldo_dac and ldo_mux |
| code_error (0.5, 5 mA) | max 12 | 1.80 | 2.15 | 2.22 | mV | testmode, ff_1v98_85c, 0.5 mA | extracted ldo_dac and ldo_mux |
| inrush (5 mA) | max 8 | 5.06 | 5.11 | 5.20 | mA | wake, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| phase_margin (0.5, 1.6, 5 mA) | min 45 | 89.0 | 97.8 | 107 | deg | loop, ff_1v98_85c, 0.5 mA | extracted ldo_dac and ldo_mux |
| quiescent (0.5 mA; tt) | max 120 |  | 69.4 |  | uA | wake, tt, 0.5 mA | extracted ldo_dac and ldo_mux |
| ramp_typical (0.5, 5 mA; tt) | = 16 | 16 | 16 | 16 |  | wake, both runs | extracted ldo_dac and ldo_mux |
| ramp (0.5, 5 mA) | = 16 | 16 | 16 | 16 |  | wake, all 8 runs | extracted ldo_dac and ldo_mux |
| bias_startup | max 2 | 0.764 | 1.07 | 1.34 | us | bias, ss_1v62_0c | schematic |
| logic_bench (tt) | max 0 |  | 0 |  |  | logic, tt | RTL |
| logic_reset (tt) | max 0 |  | 0 |  |  | logic, tt | RTL |
| flow_violations (tt) | max 0 |  | 0 |  |  | flow, tt | routed sequencer |
| flow_setup_slack (tt) | min 0 |  | 9.39 |  | ns | flow, tt | routed sequencer |
| flow_hold_slack (tt) | min 0 |  | 0.219 |  | ns | flow, tt | routed sequencer |
| **Stretch rows** | | | | | | | |
| load_undershoot | max 300 | 36.3 | 39.2 | 45.3 | mV | load_step, ff_1v98_85c | extracted ldo_dac and ldo_mux |
| output_noise (5 mA) | max 150 | 127 | 128 | 130 | uV | noise, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| **Project rows** | | | | | | | |
| ss_phase_margin (0.5, 1.6, 5 mA) | min 50 | 76.5 | 83.3 | 96.9 | deg | loop, ff_1v98_85c, 0.5 mA | extracted ldo_dac and ldo_mux |
| nm_phase_margin (0.5, 1.6, 5 mA) | min 65 | 89.0 | 97.8 | 107 | deg | loop, ff_1v98_85c, 0.5 mA | extracted ldo_dac and ldo_mux |
| loop_polarity (0.5, 1.6, 5 mA) | min 1 | 1 | 1 | 1 |  | loop, all 12 runs | extracted ldo_dac and ldo_mux |
| reentry_ramp (0.5 mA) | = 16 | 16 | 16 | 16 |  | reentry, all 4 runs | extracted ldo_dac and ldo_mux |
| reset_state (tt) | max 0 |  | 0 |  |  | logic, tt | RTL |
| bias_ready | min 90 | 100 | 100 | 100 | % | bias, ss_1v62_0c | schematic |
| bias_ready_reentry | min 90 | 100 | 100 | 100 | % | bias, ss_1v62_0c | schematic |
| ea_headroom | min 0 | 16.8 | 19.5 | 25.1 | mV | ea_op, ss_1v62_0c | extracted ldo_dac and ldo_mux |
| ramp_tracking (0.5, 5 mA) | max 0.25 | 0.0344 | 0.0522 | 0.0898 | LSB | wake, ss_1v62_85c, 0.5 mA | extracted ldo_dac and ldo_mux |
| ramp_tracking_mismatch (5 mA; ss_1v62_85c; 20 samples) | max 0.25 | 0.0766 |  | 0.106 | LSB | wake, ss_1v62_85c, 5 mA, sample 19 | extracted ldo_dac and ldo_mux |
| code_error_mismatch (5 mA; tt, ss_1v62_0c; 20 samples) | max 12 |  | pending |  | mV | listed in signoff/pending |  |
| line_step (0.5, 5 mA) | max 40 | 5.61 | 7.00 | 8.12 | mV | line_step, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| load_release (5 mA) | max 100 | 33.8 | 35.8 | 39.7 | mV | load_release, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| psrr_high_band (5 mA) | min 10 | 16.8 | 19.1 | 19.1 | dB | psrr, ss_1v62_85c, 5 mA | extracted ldo_dac and ldo_mux |
| **Model** | | | | | | | |
| model_wake_time (5 mA) | max 25 | 21.9 | 22.6 | 23.5 | us | model, ss_1v62_0c, 5 mA | model |
| model_unsettled (5 mA) | max 0 | 0 | 0 | 0 |  | model, all 4 runs | model |
| model_overshoot (5 mA) | max 20 | < 0.001 | 0.00220 | 0.0270 | mV | model, ss_1v62_0c, 5 mA | model |
| model_inrush (5 mA) | max 8 | 5.06 | 5.08 | 5.19 | mA | model, ff_1v98_85c, 5 mA | model |
| model_missed_steps (5 mA) | max 0 | 0 | 0 | 0 |  | model, all 4 runs | model |
| model_ramp_dnl (5 mA) | max 0.25 | 0.0352 | 0.0478 | 0.0867 | LSB | model, ss_1v62_85c, 5 mA | model |
| model_cycles (5 mA) | min 1000 | 1000 | 1000 | 1000 |  | model, all 4 runs | model |
| model_full_dnl (5 mA) | max 0.25 | 0.0486 | 0.0486 | 0.0488 | LSB | model, ss_1v62_85c, 5 mA | model |
| model_reentry (5 mA) | max 75 |  | pending |  | mV | listed in signoff/pending |  |
| model_noise (5 mA) | max 150 | 126 | 127 | 129 | uV | model, ss_1v62_0c, 5 mA | model |
| model_agreement (5 mA) | max 3 | 0.197 | 0.666 | 1.79 | mV | model, ss_1v62_0c, 5 mA | model |
| **Datasheet characteristics** | | | | | | | |
| load_regulation | max 0.15 | 0.0388 | 0.0388 | 0.0916 | mV/mA | load_reg, ff_1v98_85c | extracted ldo_dac and ldo_mux |
| line_regulation (5 mA) | -0.35 to 0.35 | -0.158 | -0.158 | 0.0737 | mV/V | line_reg, tt, 5 mA | extracted ldo_dac and ldo_mux |
| psrr_10k (5 mA) | min 28 | 55.8 | 59.1 | 61.6 | dB | psrr, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| psrr_100k (5 mA) | min 30 | 36.4 | 39.1 | 41.6 | dB | psrr, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| psrr_1m (5 mA) | min 0 | 25.4 | 26.2 | 27.4 | dB | psrr, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| dropout (5 mA) | max 75 | 20.7 | 25.0 | 31.2 | mV | dropout, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| en_low_current (5 mA) | max 1.5 | 0.00907 | 0.0123 | 0.814 | uA | shutdown, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| vref_load (5 mA) | max 6 | 4.33 | 5.01 | 5.60 | uA | vref_load, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| clock_stop_current (5 mA) | max 1100 | 278 | 391 | 605 | uA | clock_stop, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| **Drawn cells alone** | | | | | | | |
| dac_dnl (3sigma of 20 samples) | max 0.25 | 0.0483 | 0.0483 | 0.0485 | LSB | dnl, ss_1v62_85c | extracted ldo_dac |
| handover_step | max 10 | 3.06 | 4.93 | 6.40 | mV | handover, ff_1v98_85c | extracted ldo_mux |

Parts not built yet, from signoff/pending:

- release_pull_up: the fast gate pull-up for a VOUT rise of 2% is not built; three recorded attempts did not lower the release overshoot (35.8 mV at tt without it, limit 100 mV) or broke a downward line step (note "Release pull-up")
- ci_wall_time: .ci/run took 2040 s (34 min) on 8 cores at commit 367ee62 against 25 min; the model bench runs for its rows and again in the fault check, 10 to 20 min a corner, and is the longest path (README, Set-up)
<!-- end results -->

The output noise is a .noise estimate in NM with static controls and a noiseless reference. ngspice has no periodic noise analysis, so the clocked states have no noise figure.

## Curves

![Wake at the four corners](plots/datasheet_wake.png)

VOUT from EN at the four corners, 5 mA solid and 0.5 mA dashed (wake runs).

![Loop gain and phase](plots/datasheet_loop.png)

Loop gain by Tian's injection at the feedback input, in NM and in SS at codes 0, 1, 3 and 9, at tt and 0.5 mA (loop run).

![Code levels and DNL](plots/datasheet_levels.png)

Settled VOUT against (k+1)/16 x 1.2 V and the DNL of each step, in test mode at 5 mA (testmode runs). These runs have no mismatch. The ramp_dnl and code_error_mismatch rows hold the same levels under 20 samples.

![Load step](plots/datasheet_load_step.png)

VOUT and the load current for a 0.5 to 5 mA step in 100 ns, in NM (load_step runs).

![Output noise](plots/datasheet_noise.png)

Output noise density in NM at 5 mA with a noiseless reference (noise runs).

![Supply rejection](plots/datasheet_psrr.png)

Supply rejection from VIN to VOUT in NM at 5 mA (psrr runs).

Above the loop's crossover the gate follows VIN, so the rejection falls only slowly, and it dips toward 10 MHz near the output pole pair. The psrr bench sweeps 200 points per decade and prints its figures at 10 kHz, 100 kHz and 1 MHz, and psrr_min_db, the least rejection from 1 to 10 MHz, which the psrr_high_band row holds. The least rejection on its curve between 1 and 10 MHz is:

<!-- begin curves, generated by tools/make_datasheet.py -->
| Curve | tt | ss_1v62_0c | ss_1v62_85c | ff_1v98_85c |
|---|---|---|---|---|
| least supply rejection from 1 to 10 MHz (dB) | 18.91 | 18.54 | 16.54 | 18.80 |
| frequency of the least rejection (MHz) | 10.00 | 10.00 | 10.00 | 10.00 |
<!-- end curves -->


## Drawn core

The DAC and the mux are drawn by layout/ldo_dac.py and layout/ldo_mux.py with klayout.db. The 84 DAC units and two dummies at each end stand in one row, with the X string in the middle and each Y quarter mirrored about it, so every string has its centroid at the array's centre. Each cell has its own configuration (signoff/ldo_dac.toml, signoff/ldo_mux.toml), which runs DRC, LVS and a C-only extraction and holds the cell alone to one row.

<!-- begin cells, generated by tools/make_datasheet.py -->
| Cell | Area (um2) | Extracted wiring capacitance (fF) | Run |
|---|---|---|---|
| ldo_dac | 14,311 | 828.9 | signoff run signoff/ldo_dac.toml |
| ldo_mux | 188 | 31.6 | signoff run signoff/ldo_mux.toml |
<!-- end cells -->

![DAC layout](plots/ldo_dac_layout.png)

![Mux layout](plots/ldo_mux_layout.png)

## Model

We keep a ramp model (model/) in Python with NumPy for the records that are too long for transistor runs. It takes the DAC's levels and settling, the error amplifier's offset, gain and current limit, the pass device's sweep, the compensation capacitor with the current buffer's tables, the feed-forward capacitor and the noise densities from block runs at the same corner, and predicts each code's settled VOUT, the ramp waveform and the output noise. The model bench compares it with the transistor levels and re-entry benches, then runs 1,000 seeded gating cycles at each load, with re-entry while VOUT is still charged, and draws the DAC's string units 1,000 times from the kit's mismatch coefficient. Its figures are the Model rows of the electrical characteristics, and model_agreement holds its settled levels to the transistors.
