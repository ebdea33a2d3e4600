# Ramp dipped at each segment change

On the first wake at tt, VOUT fell back at codes 4, 8 and 12 instead of rising. At code 4 the DAC output first dropped below the code-3 level and reached its own level only late in the code. At a segment change both Y ends jump by one segment (0.15 V), and the inner nodes of the 2.4 MOhm string have to follow through the string's own resistance against its substrate capacitance, so the first tap of the new segment starts from its old voltage.

The fourth code of every segment is taken from the X side and does not use the Y string. The DAC now moves the Y ends to the next segment one code early, while (T1, T0) = (1, 0), with a small decoder on the DAC's own controls. The string settles during that code, so the first tap of the new segment starts near its level. Codes 3, 7 and 11 also moved closer to ideal, because the X node that they use is no longer loaded by the Y string. The steps at codes 4, 8 and 12 are held by the ramp row of the wake, and the ldo_dac_levels block bench prints the DAC's worst code error as dac_error_mv.

A shorter dip remains. The sequencer drives T1 as G1 xor G3 xor G2, so that each segment walks its taps upward, and at codes 4, 8 and 12 a segment line and T1 change together. At the step from code 7 to 8, ref_ea first moves the wrong way in the DAC and mux, whichever of the two lines switches first (hand runs, not kept in the project), and VOUT can dip briefly before it climbs to the new code, as the README's wake plot shows. The ramp row holds the settled steps.
