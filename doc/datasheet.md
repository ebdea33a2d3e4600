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
| EN | input | VIN logic | high enables, low powers the bias down and resets the sequencer at once |
| CLK | input | VIN logic | 12.8 MHz, must run while EN is high |
| TEST | input | VIN logic | test mode, codes advance on STROBE |
| STROBE | input | VIN logic | tester strobe, synchronised to CLK |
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

In test mode (TEST high) the synchronised rising edge of STROBE replaces the 16-cycle tick for the codes, so a tester can hold each code as long as it needs. The SD wait is still counted on CLK.

## Conditions of use

CLK must run while EN is high. The sequencer only moves on CLK, so a stopped clock freezes it in its state:

- Stopped in SD waiting, the park and the VOUT clamp stay on. The pass device feeds the clamp from VIN for as long as the clock is stopped, VOUT stays near VSS and READY stays low.
- Stopped in SS, the loop holds VOUT on the current code, with the bleeder on if the code is below 8, and READY stays low.
- Once the clock returns, the sequence goes on from where it stopped and reaches NM.

We measure this with benches/clock_stop.sp. It stops CLK for 6 us in SD waiting and again for 6 us in the middle of code 3, then lets the ramp finish, and it fails unless each stop is in the intended state and READY is high at the end. Each figure is the mean over the last 3 us of its stop. The row clock_stop_current holds the VIN current of the first stop, and its limit is in the electrical characteristics below. The current at the held code includes the 200 uA bleeder. The clock_stop runs at 5 mA give:

<!-- begin clock stop, generated by tools/make_datasheet.py -->
| Figure (5 mA load) | tt | ss_1v62_0c | ss_1v62_85c | ff_1v98_85c |
|---|---|---|---|---|
| VIN current, CLK stopped in SD waiting (uA) | 356 | 248 | 300 | 563 |
| VOUT, CLK stopped in SD waiting (mV) | 9.9 | 7.4 | 10.6 | 19.1 |
| code held, CLK stopped in SS | 3 | 3 | 3 | 3 |
| VOUT at the held code (V) | 0.302 | 0.301 | 0.301 | 0.301 |
| VIN current less the load at the held code (uA) | 260 | 223 | 275 | 332 |
| VOUT after the clock returns and the ramp ends (V) | 1.199 | 1.199 | 1.199 | 1.198 |
<!-- end clock stop -->

EN low needs no clock. It resets the sequencer, pulls the pass gate to VIN, powers the bias down and opens the DAC string, so VREF sees only leakage. The VIN current in that state is the en_low_current row.

VREF is loaded by the DAC string while SD is not held. The vref_load row gives the largest VREF current of any state, and a reference with output resistance moves VOUT by twice that current times the resistance.

## Electrical characteristics

Each row holds at the four corners and at every load in its conditions. A row with mismatch samples runs at tt unless its conditions name corners, and a 3sigma row gives mean plus three sigma of its samples at each corner. Typ is the tt figure, the worst of its loads where the row has several. Min and max are over every corner, load and sample of the row, and a row that runs once gives Typ only. Worst at names the bench, corner, load and sample of the figure nearest the limit. Extracted means the C-only extraction of the drawn cells named, with every other block as its schematic. A row listed in signoff/pending shows as pending. A row with no figure in the runs shows as not run, and one with only some of its runs as incomplete.

<!-- begin results, generated by tools/make_datasheet.py -->
Generated by `make datasheet` from build/signoff/eldstep_ldo (signoff run, SIGNOFF PASS), build/signoff/ldo_dac (signoff run, SIGNOFF PASS), build/signoff/ldo_mux (signoff run, SIGNOFF PASS).

| Row | Limit | Min | Typ | Max | Unit | Worst at | Netlist |
|---|---|---|---|---|---|---|---|
| **Specification rows** | | | | | | | |
| wake_time (0.5, 5 mA) | max 25 | 20.6 | 21.0 | 21.5 | us | wake, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| handover_overshoot (0.5, 5 mA) | max 20 | 0 | < 0.001 | < 0.001 | mV | wake, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| ramp_dnl (5 mA; 3sigma of 20 samples) | max 0.25 |  | 0.0446 |  | LSB | levels, tt, 5 mA | extracted ldo_dac and ldo_mux |
| code_error (0.5, 5 mA) | max 12 | 1.71 | 2.10 | 2.49 | mV | testmode, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| inrush (5 mA) | max 8 | 5.03 | 5.07 | 5.12 | mA | wake, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| phase_margin (0.5, 1.6, 5 mA) | min 45 | 65.2 | 75.1 | 99.7 | deg | loop, ff_1v98_85c, 0.5 mA | extracted ldo_dac and ldo_mux |
| quiescent (0.5 mA; tt) | max 120 |  | 35.1 |  | uA | wake, tt, 0.5 mA | extracted ldo_dac and ldo_mux |
| ramp_typical (0.5, 5 mA; tt) | = 16 | 16 | 16 | 16 |  | wake, both runs | extracted ldo_dac and ldo_mux |
| ramp (0.5, 5 mA) | = 16 | 16 | 16 | 16 |  | wake, all 8 runs | extracted ldo_dac and ldo_mux |
| bias_startup | max 2 | 0.359 | 0.448 | 0.588 | us | bias, ss_1v62_0c | schematic |
| logic_bench (tt) | max 0 |  | 0 |  |  | logic, tt | RTL |
| logic_reset (tt) | max 0 |  | 0 |  |  | logic, tt | RTL |
| flow_violations (tt) | max 0 |  | 0 |  |  | flow, tt | routed sequencer |
| flow_setup_slack (tt) | min 0 |  | 9.39 |  | ns | flow, tt | routed sequencer |
| flow_hold_slack (tt) | min 0 |  | 0.219 |  | ns | flow, tt | routed sequencer |
| **Stretch rows** | | | | | | | |
| load_undershoot | max 300 | 134 | 141 | 160 | mV | load_step, ss_1v62_85c | extracted ldo_dac and ldo_mux |
| output_noise (5 mA) | max 150 | 74.3 | 76.2 | 79.8 | uV | noise, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| **Project rows** | | | | | | | |
| ss_phase_margin (0.5 mA) | min 45 | 54.3 | 63.2 | 68.4 | deg | loop, ff_1v98_85c, 0.5 mA | extracted ldo_dac and ldo_mux |
| loop_polarity (0.5, 1.6, 5 mA) | min 1 | 1 | 1 | 1 |  | loop, all 12 runs | extracted ldo_dac and ldo_mux |
| reentry_ramp (0.5 mA) | = 16 | 16 | 16 | 16 |  | reentry, all 4 runs | extracted ldo_dac and ldo_mux |
| reset_state (tt) | max 0 |  | 0 |  |  | logic, tt | RTL |
| ea_headroom | min 0 | 16.8 | 19.6 | 25.1 | mV | ea_op, ss_1v62_0c | extracted ldo_dac and ldo_mux |
| ramp_tracking (0.5, 5 mA) | max 0.25 | 0.0358 | 0.0575 | 0.105 | LSB | wake, ss_1v62_85c, 5 mA | extracted ldo_dac and ldo_mux |
| ramp_tracking_mismatch (5 mA; ss_1v62_85c; 20 samples) | max 0.25 | 0.0914 |  | 0.122 | LSB | wake, ss_1v62_85c, 5 mA, sample 8 | extracted ldo_dac and ldo_mux |
| code_error_mismatch (5 mA; tt, ss_1v62_0c; 20 samples) | max 12 | 1.89 |  | 7.32 | mV | testmode, ss_1v62_0c, 5 mA, sample 8 | extracted ldo_dac and ldo_mux |
| **Model** | | | | | | | |
| model_wake_time (5 mA) | max 25 | 20.7 | 21.0 | 21.5 | us | model, ss_1v62_0c, 5 mA | model |
| model_unsettled (5 mA) | max 0 | 0 | 0 | 0 |  | model, all 4 runs | model |
| model_overshoot (5 mA) | max 20 | 0 | < 0.001 | 0.00355 | mV | model, ss_1v62_0c, 5 mA | model |
| model_inrush (5 mA) | max 8 | 5.03 | 5.03 | 5.04 | mA | model, ff_1v98_85c, 5 mA | model |
| model_missed_steps (5 mA) | max 0 | 0 | 0 | 0 |  | model, all 4 runs | model |
| model_ramp_dnl (5 mA) | max 0.25 | 0.0426 | 0.0481 | 0.0950 | LSB | model, ss_1v62_85c, 5 mA | model |
| model_cycles (5 mA) | min 1000 | 1000 | 1000 | 1000 |  | model, all 4 runs | model |
| model_full_dnl (5 mA) | max 0.25 | 0.0486 | 0.0486 | 0.0488 | LSB | model, ss_1v62_85c, 5 mA | model |
| model_reentry (5 mA) | max 75 | 29.8 | 46.9 | 46.9 | mV | model, tt, 5 mA | model |
| model_noise (5 mA) | max 150 | 74.8 | 76.9 | 80.7 | uV | model, ff_1v98_85c, 5 mA | model |
| model_agreement (5 mA) | max 3 | 0.741 | 0.775 | 2.08 | mV | model, ss_1v62_0c, 5 mA | model |
| **Datasheet characteristics** | | | | | | | |
| load_regulation | max 0.15 | 0.0268 | 0.0268 | 0.0748 | mV/mA | load_reg, ff_1v98_85c | extracted ldo_dac and ldo_mux |
| line_regulation (5 mA) | -0.35 to 0.35 | -0.0593 | -0.0593 | 0.164 | mV/V | line_reg, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| psrr_10k (5 mA) | min 28 | 31.5 | 33.9 | 36.8 | dB | psrr, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| psrr_100k (5 mA) | min 9 | 12.5 | 14.5 | 17.2 | dB | psrr, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| psrr_1m (5 mA) | min 0 | 1.76 | 2.59 | 3.87 | dB | psrr, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| dropout (5 mA) | max 75 | 26.0 | 39.0 | 50.0 | mV | dropout, ss_1v62_0c, 5 mA | extracted ldo_dac and ldo_mux |
| en_low_current (5 mA) | max 1.5 | < 0.001 | 0.00362 | 0.736 | uA | shutdown, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| vref_load (5 mA) | max 6 | 4.33 | 5.01 | 5.60 | uA | vref_load, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| clock_stop_current (5 mA) | max 1100 | 248 | 356 | 563 | uA | clock_stop, ff_1v98_85c, 5 mA | extracted ldo_dac and ldo_mux |
| **Drawn cells alone** | | | | | | | |
| dac_dnl (3sigma of 20 samples) | max 0.25 | 0.0483 | 0.0483 | 0.0485 | LSB | dnl, ss_1v62_85c | extracted ldo_dac |
| handover_step | max 10 | 3.06 | 4.93 | 6.40 | mV | handover, ff_1v98_85c | extracted ldo_mux |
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
| least supply rejection from 1 to 10 MHz (dB) | -0.14 | -0.09 | -0.02 | -0.11 |
| frequency of the least rejection (MHz) | 2.82 | 2.51 | 2.51 | 3.16 |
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
