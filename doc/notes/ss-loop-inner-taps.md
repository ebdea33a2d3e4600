# SS loop margin on the inner Y taps

The SS loop row first measured codes 0 and 3 only, and it passed at ff_1v98_85c and 0.5 mA. Code 3 is an X node, and code 0 has a low crossover. Codes 1, 2, 5, 8, 9, 10, 12 and 13 take the EA reference from a Y tap with 450 to 600 kOhm of source impedance. The input pair's gate capacitance to its tail couples fb to the tail and the tail to that high-impedance ref node, which costs phase near the crossover. Codes 8 and 9, which run without the bleeder, fell under 45 degrees at ff_1v98_85c and 0.5 mA, and a 20 uA load step at code 9 rang.

A cap_mim_m3_1 of about 4.4 pF across the upper divider leg now adds phase lead at the crossover. The loop bench measures codes 0, 1 and 3 with the bleeder and code 9 without it, and the ss_phase_margin row holds the worst of the four at every corner. Its figure is in the datasheet's electrical characteristics (doc/datasheet.md).

The capacitor also slows the last part of each step, because the feedback factor rises towards one above its zero, so step 0 came out smaller, most of all at ss_1v62_0c and 5 mA. The ramp row of the wake holds it. A smaller input pair was not taken at first, because it left the tail device too little headroom at ss_1v62_0c. The later EA resize did take a smaller, shorter pair with a 10 uA tail (see the note on the EA input pair against the Y taps).
