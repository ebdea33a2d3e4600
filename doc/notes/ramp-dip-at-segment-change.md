# Ramp dipped at each segment change

On the first wake at tt, VOUT fell back by about 6 mV at codes 4, 8 and 12, and the DAC output fell from 148.6 mV to 114.6 mV for about 0.1 us before it climbed to the code-4 level, which it reached only 0.8 us later. At a segment change both Y ends jump by one segment (0.15 V), and the inner nodes of the 2.4 MOhm string have to follow through the string's own resistance against its substrate capacitance, so the first tap of the new segment starts from its old voltage.

The fourth code of every segment is taken from the X side and does not use the Y string. The DAC now moves the Y ends to the next segment one code early, while (T1, T0) = (1, 0), with a small decoder on the DAC's own controls. The string settles during that code, and the code-4 tap rises straight to its level (wake, tt, 5 mA). Codes 3, 7 and 11 also moved closer to ideal, because the X node that they use is no longer loaded by the Y string (ldo_dac_levels: worst code error 1.14 mV at the DAC, from 1.52 mV).
