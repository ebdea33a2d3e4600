# The DAC loaded VREF with EN low

The X string has no switch, so the reference fed its 120 kOhm in every state, EN low included, and a reference with some output resistance moved VOUT in NM by twice the string current times that resistance.

We put an 8 um NMOS switch (xfoot) at the foot of the X string, driven from hold through an inverter, so the string opens while SD is held. The Y string returns through the same foot, because the bottom Y-end tree takes x0, the switch side of the string, as its lowest node. The switch shifts every node by nearly the same amount, so it adds no DNL, and code 15 is still VREF itself. Its width of 8 um keeps that shift small at ss_1v62_0c, where the switch is weakest.

The DAC's block bench prints the load on VREF at every code and with hold high:

```
signoff sim benches/blocks/blocks.toml ldo_dac_levels --corner CORNER
```

| Corner | iref_ua (every code) | iref_spread_na over the codes | rref_kohm | iref_hold_na (SD held) |
|---|---|---|---|---|
| tt | 5.01 | 0.014 | 119.7 | -0.029 |
| ss_1v62_0c | 4.53 | 0.017 | 132.4 | -0.020 |
| ss_1v62_85c | 4.33 | 0.016 | 138.5 | 0.008 |
| ff_1v98_85c | 5.60 | 0.054 | 107.1 | 0.007 |

With SD held the reference sees only leakage, tens of pA either way.
