# bias_ok waits for the EA's tail

ldo_bias raises bias_ok when two conditions hold: the core sense has passed about half of the final core current, and a replica of the EA's tail mirror has passed half of its own final current. The sequencer stays in SD held until bias_ok is high, so soft-start begins with the EA biased.

## Cause

The bias bench used to load each output with one 2/2 um NMOS diode. In the regulator, ib_ea feeds about 720 um2 of L 3 NMOS gate in the EA, and half of it pulls down the gate of the EA's tail, about 320 um2 of PMOS gate. The tail therefore settles about 1 us after the core. bias_ok followed the core alone and rose while the tail current was still near zero.

## Fix

- The bench loads the bias with the real ldo_ea and ldo_pass, held as in SD held, and with the top level's wire loads on ib_ea and ib_pass. Start-up is measured on the EA's tail current (xmp_tail).
- An NMOS at an eighth of the EA's ib diode pulls a PMOS diode at the current density of the tail diode. This replica gate carries 1.7 times the EA's gate area per unit current, so it settles later than the tail at every corner. A copy of the replica against a sink at half the replica current gives the ready node, which joins level and EN in the NAND that drives bias_ok.
- The replica gate is pulled to VIN while EN is low. Without this, a 1 us EN low pulse left the replica biased while the EA's tail had dropped to about a tenth. The bench therefore repeats the start after a 1 us EN low pulse.

The buffer sink in ldo_pass runs from ib_pass and settled ahead of the EA's tail at tt and ss_1v62_0c in a hand-run copy of the bench, so the gate on the tail covers the pass block as well. No kept bench measures the pass block's currents.

## Results

Every figure below was printed by `signoff sim signoff/eldstep_ldo.toml bias --corner CORNER --schematic`, with CORNER as given in the column heading.

| Figure | tt | ss_1v62_0c | ss_1v62_85c | ff_1v98_85c | Unit |
|---|---|---|---|---|---|
| start_us (EN to tail within 10%) | 1.07 | 1.34 | 1.21 | 0.76 | us |
| bias_ok_us | 1.80 | 2.39 | 1.81 | 1.23 | us |
| ok_after_start_us | 0.73 | 1.05 | 0.61 | 0.47 | us |
| tail_at_ok_pct | 100.2 | 100.2 | 100.2 | 100.2 | % |
| reentry_ok_us | 1.50 | 2.03 | 1.51 | 1.08 | us |
| reentry_tail_at_ok_pct | 100.2 | 100.2 | 100.3 | 100.4 | % |
| tail_ua | 10.2 | 8.35 | 10.5 | 13.6 | uA |
| iq_ua (bias block) | 6.89 | 5.74 | 7.06 | 9.05 | uA |
| off_na | 0.099 | 0.024 | 0.55 | 12.5 | nA |
| ramp_bias_ok | 1 | 1 | 1 | 1 | |

With the ldo_bias of commit 2e4d874 in the same bench (a copy of the tree, same command), bias_ok rose 0.15 us (tt), 0.30 us (ss_1v62_0c), 0.26 us (ss_1v62_85c) and 0.10 us (ff_1v98_85c) after EN, with the tail under 0.1% of final. After the 1 us EN low pulse it rose with the tail at 8 to 11% of final. The replica costs 0.4 to 0.6 uA of bias current. The off current is unchanged.

The whole-circuit wake, from the whole run `signoff run signoff/eldstep_ldo.toml` of commit 6f401f0 (build/signoff/eldstep_ldo):

| Figure | tt, 0.5 mA | tt, 5 mA | ss_1v62_0c, 0.5 mA | ss_1v62_0c, 5 mA | Limit |
|---|---|---|---|---|---|
| t_reg_us | 22.60 | 22.62 | 23.50 | 23.52 | 25 |
| overshoot_mv | < 0.001 | < 0.001 | 0.005 | 0.006 | 20 |
| iin_peak_ma | 0.80 | 5.11 | 0.75 | 5.06 | 8 at 5 mA |
| iq_ua | 69.4 | 69.4 | 59.7 | 59.7 | 120 at tt, 0.5 mA |
| ramp_steps | 16 | 16 | 16 | 16 | 16 |

At ss_1v62_0c bias_ok now comes 2.1 us later than before, and the wake keeps 1.48 us against the wake_time limit.

## Rows

The project rows bias_ready and bias_ready_reentry hold tail_at_ok_pct and reentry_tail_at_ok_pct at 90% or more at every corner. The ramp model reads bias_ok_us from this bench, so its wake time moves with the gate.
