# Leaky logic inputs in the bias

The sense node sits about 0.1 V under VIN when the bias runs. Minimum-length PMOS inputs on that node were not fully off and leaked 0.2 uA at ff_1v98_85c.

Those inputs now use L = 1 um. Their leakage is no longer visible in the block's current (bias bench, ff_1v98_85c).
