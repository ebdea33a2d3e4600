# Bleeder current at low VOUT

The SS bleeder is an NMOS mirror of the bias current. Between a drain voltage of 0.3 V and 0.1 V it lost a noticeable part of its current, for every channel length from 0.3 to 1.2 um, because of drain-induced barrier lowering and channel-length modulation rather than saturation. At code 0 VOUT is only 75 mV, where the bleeder matters most.

We raised the mirror ratio from 40 to 48 so that the bleeder carried about 100 uA at 75 mV. It was later doubled for the SS loop margin, and it is now 96 times ib, sized for 200 uA near 0.1 V. The ldo_pass_dc block bench prints its current at 75 mV, 0.1 V, 0.3 V and 1.2 V (bleed_0v075_ua to bleed_1v2_ua).
