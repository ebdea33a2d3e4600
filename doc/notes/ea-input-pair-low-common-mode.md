# EA input pair left saturation at low common mode

The first EA used a pfet_01v8_lvt pair in its own well. At ff_1v98_85c its source-gate voltage fell to 0.14 to 0.2 V, so with the folding nodes at 0.15 V the pair went into triode below about 0.15 V of common mode. Gain fell from 69 dB to 42 dB at 0 V (ldo_ea_cm block bench), which is where codes 0 and 1 work. In the wake at ff_1v98_85c, code 1 settled short and only 15 of the 16 steps were good.

Lowering the folding nodes instead cost up to 10 dB of mid-range gain, because the sinks then lost their saturation. We moved the pair to the standard-threshold pfet_01v8, still in its own well tied to the tail. Gain now stays within 0.3 dB from 0 to 0.65 V at tt and ff_1v98_85c. At ss_1v62_0c it is 65.6 dB at 0.6 V and 59.6 dB at 0.65 V, where the higher threshold starts to squeeze the tail device, which still leaves the loop over 60 dB of gain at the reference.
