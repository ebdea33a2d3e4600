# Self-extinguishing start-up was too slow

A start-up with a series PMOS gated by the core's NMOS gate switched itself off as soon as a little current flowed. A weak-inversion loop regenerates slowly from a small current, so the bias took 7.5 us to settle at ss_1v62_0c against the 2 us limit.

The start-up is now gated by the sense, so it injects until the core passes about half of its final current. Start-up takes 0.36 to 0.59 us over the four corners (bias bench, start_us). The price is a current overshoot of 1.7 to 2.1 times final for about 0.2 us, which the 10% settling figure includes.
