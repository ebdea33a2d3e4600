# Cascode compensation in the ramp model

The 12 pF of Cc no longer runs from the pass gate to VOUT. It runs from VOUT to an internal node comp, and the common-gate buffer xbuf_cg carries its current into the gate. The model follows the circuit with a fifth node, so the loop is now written as these node equations:

- gate: C_gate dV_gate/dt + C_gd d(V_gate - V_out)/dt = I_src(V_gate) - I_cg(V_comp, V_gate) - I_ea + park + pull-up
- comp: C_comp,gnd dV_comp/dt + Cc d(V_comp - V_out)/dt = I_cg(V_comp, V_gate) - I_sink(V_comp)
- VOUT: the pass device, load, divider, bleeder and clamp, with Cc to comp, C_gd to the gate and Cff to fb

The old symmetric Miller term is gone. VOUT's slope reaches the gate only through xbuf_cg, up to the buffer's pole at gm_c/C_comp, and the gate's own swing reaches VOUT only through the pass device's C_gd. The buffer's currents are scaled by the bias block's start-up as the EA's are. comp is held above the foot of its table (-0.5 V), where the substrate junctions of xbuf_cg and xbuf_sink take over.

## Calibration

A new block run, cal_buffer, holds comp with a source on the subcircuit's node and sweeps comp (-0.5 to 1.0 V, 10 mV) against the gate (0 to VIN, 50 mV), with VOUT at VIN so that the pass device carries nothing. It gives the current into the gate (xbuf_src less xbuf_cg) and into comp (xbuf_cg less xbuf_sink). Their sum depends on the gate through xbuf_src and on comp through xbuf_sink only. With one anchor point, comp at 1.0 V and the gate at 1.2 V where xbuf_cg is off, the three device currents come apart. The run fails if the sum does not separate to 1% or if xbuf_cg still conducts at the anchor. xbuf_cg runs in weak inversion, so its table is interpolated in log current, as the pass device's is. A linear table on this grid gave the buffer's gm 7% high at a grid point.

cal_pass now holds comp at its rest level and vbuf at its operating point. At 100 kHz it reads the gate's capacitance, the pass device's own C_gd (from VOUT into the gate), Cc (from VOUT into comp) and comp's total capacitance. vbuf must be held, because its diode (xbuf_vbd) is a high-impedance node. xbuf_cg's gate capacitance otherwise carries comp's swing into vbuf, and comp's admittance reads as inductive (-6.6 pF) at 100 kHz. The model treats vbuf as an ideal bias, so the vbuf pole that this reveals (near 2 MHz) is not in the model.

The pass device's current is now read at VOUT, not at VIN, because xbuf_src's current also varies with the gate. The park and pull-up tables are taken less the buffer's own gate current from a sweep with both off. The pass block's noise run adds the gate's current noise with the gate held, and the model feeds it into the gate node.

| Quantity at tt (1.8 V, 27 C) | Value |
|---|---|
| Cc | 11.95 pF |
| comp to ground (C_comp less Cc) | 0.89 pF |
| C_gd of the pass device | 0.12 to 0.16 pF |
| gate to ground, with comp held | 2.2 to 3.8 pF |
| xbuf_cg gm at rest | 569 uS (497 uS at ss_1v62_85c) |
| buffer pole, gm_c/C_comp | 7.0 MHz (5.5 MHz at ss_1v62_85c) |
| xbuf_src, xbuf_sink at rest | 20.1 uA |
| comp at rest | 0.251 V |
| vbuf | 0.859 V |
| net buffer current into the gate at rest | -4.5 nA |
| replica and buffer bias from VIN | about 15 uA |

As a cross-check, the circuit with comp free gives 12.05 pF from VOUT into a held gate at 100 kHz. The model's equations give 12.07 pF (Cc times gm_c/(gm_c + jwC_comp), plus C_gd).

## Model figures

Each figure comes from `signoff sim signoff/eldstep_ldo.toml model --corner CORNER --at iload=0.005 -j 1 --out build/helper_model/CORNER`. The tt column is from the final model and the bias bench with bias_ok on the EA tail replica. The ss_1v62_85c column is from the run before both, in which the buffer's supply current entered inrush_ma with the wrong sign (about 70 uA low).

| Figure | Limit | tt | ss_1v62_85c |
|---|---|---|---|
| code_error_mv | 3 max | 0.639 | 1.646 |
| wake_us | 25 max | 22.63 | 23.51 |
| unsettled_cycles | 0 max | 0 | 0 |
| overshoot_mv | 20 max | 0.003 | 0.032 |
| inrush_ma | 8 max | 5.07 | 5.00 |
| missed_steps | 0 max | 0 | 0 |
| ramp_dnl_lsb | 0.25 max | 0.048 | 0.077 |
| cycles | 1000 min | 1000 | 1000 |
| full_dnl_3sigma_lsb | 0.25 max | 0.049 | 0.049 |
| reentry_difference_mv | 75 max | 487.6 | 356.7 |
| noise_uvrms | 150 max (stretch) | 188.4 | 187.8 |

The settled levels agree with the transistor test-mode bench (code_error_mv). model_reentry misses its limit for two reasons, neither of them in the loop's small-signal behaviour:

- In the transistor re-entry bench at tt the park clamp empties VOUT 1.86 us after EN falls. In the model it does so 0.37 us later, because the model waits the cold-start bias_ok delay from the bias block's own bench (1.80 us at tt) after every return of EN, while a bias block that was off for only 0.1 us is ready sooner. The worst difference is VOUT's while one clamp has acted and the other has not.
- When EN falls, the model's VOUT drops 70 mV in its first step. The pull-up lifts the gate by 0.9 V within one 9.8 ns step, and the linearized pass current then overshoots far below zero. The 12 pF Miller capacitor used to slow the gate enough to hide this.

The noise figure rises from 77 uV without the buffer's gate noise to 188 uV with it. The buffer's current noise into the gate is 0.29 nA/rtHz at 10 Hz, mostly flicker of the long xbuf_src and its replica. Over gm1 (80 uS) it is 3.6 uV/rtHz at the EA input, above the EA's own 1.5 uV/rtHz.

The model bench now takes about 9 to 11 minutes a corner on one core, against about 4 before. The fifth node and the buffer's tables make each step of the gating runs more costly.
