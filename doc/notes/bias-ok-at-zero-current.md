# bias_ok high at zero current during a slow VIN ramp

The first sense took a PMOS copy from the mirror gate and compared it with a sink. During a slow VIN ramp with EN high, the start-up pulls that mirror gate low, so the copy won and bias_ok rose with no current in the core.

The sense now compares an active copy of the core's NMOS current (one finger of M1) against a degenerated NMOS sink, and the sense node starts low. It trips at 43 to 53% of the final current over the four corners (DC sweep of a replica of the sense).
