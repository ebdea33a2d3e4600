# bias_ok high at zero current during a slow VIN ramp

The first sense took a PMOS copy from the mirror gate and compared it with a sink. During a slow VIN ramp with EN high, the start-up pulls that mirror gate low, so the copy won and bias_ok rose with no current in the core.

The sense now compares an active copy of the core's NMOS current (one finger of M1) against a degenerated NMOS sink, and the sense node starts low. The sink is sized to trip near half of the final current. The bias bench repeats the slow VIN ramp with EN high at every corner (ramp_iout_ua, ramp_bias_ok). No kept bench measures the trip ratio itself.
