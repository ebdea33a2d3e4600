# Self-extinguishing start-up was too slow

A start-up with a series PMOS gated by the core's NMOS gate switched itself off as soon as a little current flowed. A weak-inversion loop regenerates slowly from a small current, so at ss_1v62_0c the bias missed the 2 us start-up limit.

The start-up is now gated by the sense, so it injects until the core passes about half of its final current. The price is a short current overshoot above final. The bias_startup row counts settling into a 10% band, so any overshoot is included. The row is now measured on the EA's tail current with the real EA and pass block as loads, which settle about 1 us after the core (see the note on the bias_ok ready gate). Its figure is in the datasheet's electrical characteristics (doc/datasheet.md).
