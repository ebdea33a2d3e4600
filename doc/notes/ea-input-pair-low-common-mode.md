# EA input pair left saturation at low common mode

The first EA used a pfet_01v8_lvt pair in its own well. At ff_1v98_85c its source-gate voltage was so small that, with the folding nodes near 0.15 V, the pair went into triode at the lowest common modes. The gain collapsed towards 0 V (ldo_ea_cm block bench), which is where codes 0 and 1 work. In the wake at ff_1v98_85c, code 1 settled short and the ramp row missed a good step.

Lowering the folding nodes of that EA instead cost mid-range gain, because its sinks then lost their saturation. We moved the pair to the standard-threshold pfet_01v8, still in its own well tied to the tail. The ldo_ea_cm block bench sweeps the gain from 0 to 0.65 V of common mode (gain_cm_min_db, gain_cm_drop_db), and the ramp row of the wake holds codes 0 and 1 at every corner.
