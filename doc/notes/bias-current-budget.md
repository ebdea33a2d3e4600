# Bias over its current budget

The first core ran at 1 uA per branch. At ff_1v98_85c the core, the start-up and the sense alone took nearly the whole 12 uA budget, which must also feed both 2.5 uA outputs.

We halved the core to 0.5 uA per branch with eight 18 kOhm resistor units, and the outputs are mirrored five to one. The EA ready replica adds 0.4 to 0.6 uA, and the block draws 9.05 uA at ff_1v98_85c. The bias bench prints the block's current as iq_ua at each corner, and the quiescent row of the wake holds the current of the whole regulator. Its figure is in the datasheet's electrical characteristics (doc/datasheet.md).
