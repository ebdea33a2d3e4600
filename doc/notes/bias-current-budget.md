# Bias over its current budget

The first core ran at 1 uA per branch and drew 10.8 uA at ff_1v98_85c, with only the start-up and sense on top of it, against a 12 uA budget that must also feed both 2.5 uA outputs.

The core was halved to 0.5 uA per branch with eight 18 kOhm resistor units, and the outputs are mirrored five to one. The whole block now draws 5.4 to 8.5 uA over the four corners (bias bench, iq_ua).
