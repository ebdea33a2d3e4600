# SS loop margin on the inner Y taps

The SS loop row first measured codes 0 and 3 only. Code 3 is an X node, and code 0 has a low crossover, so the row read 53.8 degrees at ff_1v98_85c and 0.5 mA. Codes 1, 2, 5, 8, 9, 10, 12 and 13 take the EA reference from a Y tap with 450 to 600 kOhm of source impedance. The input pair's gate capacitance to its tail couples fb to the tail and the tail to that high-impedance ref node, which costs phase near the 0.35 to 0.4 MHz crossover. Codes 8 and 9, which run without the bleeder, fell to 38 degrees at ff_1v98_85c and 0.5 mA, and a 20 uA load step at code 9 rebounded by 38%.

A cap_mim_m3_1 of about 4.4 pF across the upper divider leg now adds phase lead at the crossover. The loop bench measures codes 0, 1 and 3 with the bleeder and code 9 without it, and the worst SS margin is 51.4 degrees (loop, ff_1v98_85c, 0.5 mA), with 75.6 degrees in NM. The capacitor also slows the last part of each step, because the feedback factor rises towards one above its zero, so step 0 fell to 0.62 LSB at ss_1v62_0c and 5 mA (wake). A smaller input pair was not taken, because it left the tail only 28 mV at ss_1v62_0c.
