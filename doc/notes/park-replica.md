# Gate park: plain diode replica parked too deep

A diode-connected 1/8-width replica of the pass device needs about 25 uA to slew the 15 pF gate node within the 1.25 us of SD waiting. The replica sits at Vds equal to its Vsg while the pass device sits at Vds near VIN, so at the same gate voltage the pass device carried 150 to 500 uA instead of a few uA.

We put a 9.5 kOhm res_high_po between the replica's gate and the pass gate. The 25 uA drops about 0.24 V across it, so the pass gate parks that much closer to VIN. The pass device then carried 7 to 52 uA when parked (ldo_pass_dc bench, four corners, VOUT at 0 V). That park proved too far from conduction for code 0, and the shift is now 2.1 kOhm with a VOUT clamp (see the note on the lost first code). The parked pass current is 190 uA at ss_1v62_0c, 272 uA at tt and 407 uA at ff_1v98_85c (ldo_pass_dc bench).
