# Bleeder current at low VOUT

The SS bleeder is an NMOS mirror of the bias current. It lost about 13% of its current between a drain voltage of 0.3 V and 0.1 V, for every channel length from 0.3 to 1.2 um, because of drain-induced barrier lowering and channel-length modulation rather than saturation. At code 0 VOUT is only 75 mV, where the bleeder matters most.

We raised the mirror ratio from 40 to 48, so the bleeder carried 91 to 98 uA at VOUT = 75 mV and up to 124 uA at 1.2 V (ldo_pass_dc bench, four corners). The bleeder was later doubled for the SS loop margin (96 times ib), and now carries 191 uA at 75 mV and 206 uA at 0.1 V at tt (ldo_pass_dc bench).
