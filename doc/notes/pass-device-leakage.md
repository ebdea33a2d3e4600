# Pass device leakage at L 0.15 um

The first pass device was 1120 um of pfet_01v8 at L 0.15 um. At ff_1v98_85c, with the gate at VIN - 0.15 V (the highest the EA drives) and VOUT at 0 V, it leaked more into the island than the SS bleeder takes, so the low codes would float high.

The leakage is drain-induced barrier lowering at a 1.98 V drain. We moved to L 0.18 um, which leaks far less per um, and doubled the width to 2304 um to keep 5.1 mA at 0.42 V dropout at ss_1v62_0c. The ldo_pass_dc block bench prints the leakage at ff_1v98_85c as leak_max_ua, and the ramp and code_error rows would show low codes floating high. Note that L 0.18 falls in the kit's 0.18 to 0.25 um bin, and a length just under it (0.1795 um) falls in the shorter bin and leaks noticeably more.
