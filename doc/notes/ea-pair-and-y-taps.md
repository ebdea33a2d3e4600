# The EA input pair against the Y taps

On the inner codes the EA's ref input hangs on a 450 to 600 kOhm Y tap. The pair's gate capacitance goes to its tail, which follows fb, so a larger pair drags the tap along with fb. That costs phase in the SS loop at codes 1 and 9, and it slows each code's settling, because the tap charges the same capacitance through the same resistance.

The pair also sets most of the EA's offset, so matching asks for the opposite. We tried these pairs with a 13.8 uA tail and the loop bench at ff_1v98_85c and 0.5 mA (`signoff sim signoff/eldstep_ldo.toml loop --corner ff_1v98_85c --at iload=0.0005`, figure ss_pm_deg, with the pair changed by hand in spice/ldo_ea.spice):

| Pair W/L (um) | Gate area (um2) | ss_pm_deg |
|---|---|---|
| 200/1 | 200 | 35.9 |
| 100/1 | 100 | 42.6 |
| 100/0.5 | 50 | 47.5 |
| 60/0.5 | 30 | 50.7 |

Tying the pair's well to VIN instead of to its tail made things worse: the gate-to-body capacitance then loads the tap directly, and the code-end DNL at ss_1v62_85c and 5 mA rose to 0.24 LSB with a 240/1 pair.

The same coupling showed at the crossings with low resistors and capacitors, where a first pass with the tail doubled gave 35 to 40 degrees on codes 1 and 9 (doc/crossings.md now holds the pass on today's netlists, with every row met).

We settled on a 168/0.35 pair (59 um2) and a 10 uA tail. The short, wide device also lowers the tail node, which the headroom at ss_1v62_0c needs (see the note on EA headroom). The SS loop's margin is held by the ss_phase_margin row at every corner.
