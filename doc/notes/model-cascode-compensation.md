# Cascode compensation in the ramp model

The 12 pF of Cc no longer runs from the pass gate to VOUT. It runs from VOUT to an internal node comp, and the common-gate buffer xbuf_cg carries its current into the gate. The model follows the circuit with a fifth node, so the loop is now written as these node equations:

- gate: C_gate dV_gate/dt + C_gd d(V_gate - V_out)/dt = I_src(V_gate) - I_cg(V_comp, V_gate) - I_ea + park + pull-up
- comp: C_comp,gnd dV_comp/dt + Cc d(V_comp - V_out)/dt = I_cg(V_comp, V_gate) - I_sink(V_comp)
- VOUT: the pass device, load, divider, bleeder and clamp, with Cc to comp, C_gd to the gate and Cff to fb

The old symmetric Miller term is gone. VOUT's slope reaches the gate only through xbuf_cg, up to the buffer's pole at gm_c/C_comp, and the gate's own swing reaches VOUT only through the pass device's C_gd. The buffer's currents are scaled by the bias block's start-up as the EA's are. comp is held above the foot of its table (-0.5 V), where the substrate junctions of xbuf_cg and xbuf_sink take over.

## Calibration

A new block run, cal_buffer, holds comp with a source on the subcircuit's node and sweeps comp (-0.5 to 1.0 V, 10 mV) against the gate (0 to VIN, 50 mV), with VOUT at VIN so that the pass device carries nothing. It gives the current into the gate (xbuf_src less xbuf_cg) and into comp (xbuf_cg less xbuf_sink). Their sum depends on the gate through xbuf_src and on comp through xbuf_sink only. With one anchor point, comp at 1.0 V and the gate at 1.2 V where xbuf_cg is off, the three device currents come apart. The run fails if the sum does not separate to 1% or if xbuf_cg still conducts at the anchor. xbuf_cg runs in weak inversion, so its table is interpolated in log current, as the pass device's is. A linear table on this grid gave the buffer's gm 7% high at a grid point.

cal_pass now holds comp at its rest level and vbuf at its operating point. At 100 kHz it reads the gate's capacitance, the pass device's own C_gd (from VOUT into the gate), Cc (from VOUT into comp) and comp's total capacitance. vbuf must be held, because its diode (xbuf_vbd) is a high-impedance node. xbuf_cg's gate capacitance otherwise carries comp's swing into vbuf, and comp's admittance reads as inductive (-6.6 pF) at 100 kHz. The model treats vbuf as an ideal bias, so the vbuf pole that this reveals (near 2 MHz) is not in the model.

The pass device's current is now read at VOUT, not at VIN, because xbuf_src's current also varies with the gate. The park and pull-up tables are taken less the buffer's own gate current from a sweep with both off. The pass block's noise run adds the gate's current noise with the gate held, and the model feeds it into the gate node. The values below are from the calibration of the tt run under Model figures.

| Quantity at tt (1.8 V, 27 C) | Value |
|---|---|
| Cc | 11.95 pF |
| comp to ground (C_comp less Cc) | 1.19 pF |
| C_gd of the pass device | 0.12 to 0.16 pF |
| gate to ground, with comp held | 2.1 to 3.6 pF |
| xbuf_cg gm at rest | 520 uS (492 uS at ss_1v62_0c) |
| buffer pole, gm_c/C_comp | 6.3 MHz (5.4 MHz at ss_1v62_0c) |
| xbuf_src, xbuf_sink at rest | 18.3 uA |
| comp at rest | 0.255 V |
| vbuf | 0.859 V |
| net buffer current into the gate at rest | -2.7 nA |
| replica and buffer bias from VIN | about 14 uA |

As a cross-check on the earlier netlist of the buffer, the circuit with comp free gave 12.05 pF from VOUT into a held gate at 100 kHz. The model's equations gave 12.07 pF (Cc times gm_c/(gm_c + jwC_comp), plus C_gd).

## bias_ok after a return of EN

ldo_bias holds bias_ok low until a replica of the EA's tail has slewed, and the replica is pulled to VIN whenever EN is low. The core's and the EA's bias nodes are not reset in this way. They discharge through their own diodes, slowly in weak inversion, so the EA's tail still carries 72% of its current after 0.1 us of EN low and 10% after 1 us (tt). After each return of EN the replica slews again, and bias_ok follows after a delay that grows by about 0.05 us for each factor of e in the time that EN was low. The transistor re-entry bench holds EN low for 0.1 us. The model used to wait the dead-start delay of the bias bench (1.80 us at tt) after every return of EN, so its park clamp emptied VOUT 0.37 us after the bench's.

The bias bench's own re-entry figure (reentry_ok_us, after 1 us low) cannot stand in for the 0.1 us pulse. At tt it comes 0.11 us later, which is more than a CLK period and moves the release from SD held to the next edge. A calibration run of its own, cal_bias_reentry, therefore loads ldo_bias as the bias bench does (ldo_ea and ldo_pass held as in SD held, with the top level's wire loads). EN rises from a dead start and then drops for 0.1, 0.3, 1, 3, 10 and 30 us in turn, with 8 us high between the pulses. The model interpolates the delay from EN's return to bias_ok in the log of the time that EN was low, held flat outside this range. A lane that has not been enabled yet waits the dead-start delay, bias_ok_us of the bias bench. The run fails unless bias_ok rises exactly once after each rise of EN, and unless its dead start and its start after 1 us low agree with the bias bench's bias_ok_us and reentry_ok_us to a quarter of a CLK period.

| EN low | EN to bias_ok, tt | EN to bias_ok, ss_1v62_0c |
|---|---|---|
| 0.1 us | 1.39 us | 1.90 us |
| 0.3 us | 1.44 us | 1.95 us |
| 1 us | 1.50 us | 2.03 us |
| 3 us | 1.56 us | 2.08 us |
| 10 us | 1.62 us | 2.14 us |
| 30 us | 1.65 us | 2.18 us |
| dead start (bias bench) | 1.80 us | 2.39 us |

The bias current that scales the EA and the buffer in the model is still reset when EN falls and restarts with the bias bench's start_us. It matters little on re-entry, because the pull-up sets the gate while SD is held.

## Step splitting

When EN falls, the sequencer returns to SD held and the pull-up lifts the gate by about 0.75 V (tt, 0.5 mA). The pass device's current is linearised at the start of each 9.8 ns model step, so it swung far below zero and VOUT dropped 70 mV in that step, where the transistor bench drops 0.4 mV. The 12 pF Miller capacitor on the gate used to slow it enough to hide this. A lane whose gate would move more than 0.1 V in a step is now stepped again in equal parts of at most 0.1 V (at most 32 parts). In the gating runs this happens at each fall of EN, in about 12 parts, and in a few steps of each park, in 2 parts. A limit of 0.2 V left 7 mV of the drop against the bench, and 0.1 V leaves 4 mV.

## Comparison with the re-entry bench

The bench's sequencer outputs switch about 3 ns after its CLK edge, behind the bridges, while the model's switch on the edge. The park clamp empties VOUT by up to 8 mV per ns, so the model's CLK edges are moved by the bench's own delay, read from the fall of hold after EN returns. This took the difference at the start of park from 24 to 5 mV at tt.

The remaining difference is largest at code 8, where the bleeder is released. In the transistor bench at tt the pass current falls from 0.57 to 0.21 mA for about 100 ns and VOUT turns back by 10 mV before it steps up, while the model's VOUT rises at once. In a copy of the netlist with xbleed_sink's gate driven from ib through an ideal unity-gain buffer, the dip fell to 5 mV. About half of it is therefore the bleeder switch kicking the pass block's ib line through xbleed_sink's gate capacitance as bleed_sink falls, and the rest is the loop's answer to the 200 uA load step. The model takes ib as an ideal bias and does not show the kick. The difference is 21 mV at tt and 18 mV at ss_1v62_0c, and the next largest, 14 mV at both corners, comes at code 12.

## Model figures

| Corner | Command |
|---|---|
| tt | `signoff sim signoff/eldstep_ldo.toml model --corner tt --at iload=0.005 -j 1` |
| ss_1v62_0c | `signoff sim signoff/eldstep_ldo.toml model --corner ss_1v62_0c --at iload=0.005 -j 1` |

| Figure | Limit | tt | ss_1v62_0c |
|---|---|---|---|
| code_error_mv | 3 max | 0.64 | 1.75 |
| wake_us | 25 max | 22.60 | 23.50 |
| unsettled_cycles | 0 max | 0 | 0 |
| overshoot_mv | 20 max | 0.002 | 0.027 |
| inrush_ma | 8 max | 5.08 | 5.06 |
| missed_steps | 0 max | 0 | 0 |
| ramp_dnl_lsb | 0.25 max | 0.048 | 0.076 |
| cycles | 1000 min | 1000 | 1000 |
| full_dnl_3sigma_lsb | 0.25 max | 0.049 | 0.049 |
| reentry_difference_mv | 75 max | 21.2 | 17.9 |
| noise_uvrms | 150 max (stretch) | 125.3 | 126.7 |

model_noise is a circuit figure. With the netlist of these runs it is 125 uV at tt and 127 uV at ss_1v62_0c, against 188 uV at tt in the first run with the current buffer.

With other runs sharing the machine, the model bench took 13 min 52 s at tt and 18 min 15 s at ss_1v62_0c on one core. At tt the block calibration took 3.6 min (8 s of it cal_bias_reentry), the transistor test-mode and re-entry benches 4.1 and 3.3 min, and the gating runs, the DNL draws and the noise 2.6 min. At ss_1v62_0c the calibration alone took 9.1 min. In a timing of the tt gating runs alone, step splitting raised them from 89 s to 165 s, because each split step costs as many NumPy calls as a full one for its few lanes.

## Hot corners

At ff_1v98_85c the re-entry comparison misses its row. `signoff sim signoff/eldstep_ldo.toml model --corner ff_1v98_85c --at iload=0.005 -j 1` gave reentry_difference_mv = 451.7, with every other model row met (code_error_mv 0.195, wake_us 21.85, noise_uvrms 124.2). The waveforms agree within 3 mV until the park, but the model leaves SD held at 15.25 us and the transistors at 15.33 us, one CLK period later. The bias_ok delay after the short EN low lands within a small part of a CLK period of an edge at this corner, so the table's few nanoseconds of error pick the earlier edge, and the clamp's discharge of about 5 V/us then differs by up to 0.45 V. The whole run of `signoff run signoff/eldstep_ldo.toml` gave 451.6 mV at ff_1v98_85c and 338.1 mV at ss_1v62_85c, with 21.1 mV at tt and 17.7 mV at ss_1v62_0c, and ss_1v62_85c was not examined further. The row stays in signoff/pending until the model's release edge follows the transistors at every corner.

## Buffer sweep at 1.98 V

The first whole run failed the model bench at ff_1v98_85c with "buffer.dat: the sweep is not a whole grid". The gate sweep ran from 0 to VIN in 50 mV steps, and at 1.98 V ngspice stops at 1.95 V, while the reader expected a point at 2.0 V. The sweep now ends on the last whole step under VIN in both the deck and the reader (buffer_gates in model/calibrate.py), and a test reads a 1.98 V grid.
