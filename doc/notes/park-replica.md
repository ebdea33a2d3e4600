# Gate park: plain diode replica parked too deep

A diode-connected replica of one pass instance (one eighth of its width) needs about 25 uA to slew the 15 pF gate node within the 1.25 us of SD waiting. The replica sits at a drain-source voltage equal to its Vsg, while the pass device sits near VIN, so at the same gate voltage the pass device carried far more than the few uA that the park aimed for.

We put a 9.5 kOhm res_high_po between the replica's gate and the pass gate. The 25 uA drops about 0.24 V across it, so the pass gate parks that much closer to VIN. That park proved too far from conduction for code 0, and the shift is now 2.1 kOhm with a VOUT clamp (see the note on the lost first code). The ldo_pass_dc block bench prints the parked pass current with VOUT at 0 V as park_ipass_ua.
