# Leaky logic inputs in the bias

The sense node sits about 0.1 V under VIN when the bias runs. Minimum-length PMOS inputs on that node were not fully off, and at ff_1v98_85c their leakage showed up in the block's current.

Those inputs now use L = 1 um, so their leakage no longer adds to the block's current. The bias bench prints that current as iq_ua, and ff_1v98_85c is the corner to read.
