# The real ramp lagged its codes

The levels bench holds each code for 2.5 us and showed an even staircase, but the sequencer holds each code for 1.25 us. On the real ramp VOUT ended every code 16 to 20 mV short of its settled level at ss_1v62_85c and 0.5 mA. Code 0 starts settled from the park, so the whole lag came out of step 1, and the bleeder release at code 8 gave a second uneven step. On the first-cut netlists (an EA with a 6.9 uA tail and a 200/1 pair), the wake gave this DNL of the code-end levels:

```
signoff sim signoff/eldstep_ldo.toml wake --corner ss_1v62_85c --at iload=0.0005
track_dnl_lsb = 0.291
```

The cause is the loop's speed in SS. The closed loop follows the reference with a time constant near 2 Cc / gm1, about 0.5 to 0.7 us at the slow corners, and the DAC tap itself settles through 450 to 600 kOhm into the EA's input capacitance.

We raised the EA tail to 10 uA and cut the input pair's gate area from 200 to 59 um2, which raises gm1/Cc by about 1.5 and shortens the tap's settling. The tracking DNL is now held by the project row ramp_tracking at every corner and both loads, and by ramp_tracking_mismatch under 20 samples at ss_1v62_85c. Its figures are in the datasheet's electrical characteristics (doc/datasheet.md).

Doubling the tail instead, with the first cut's 200/1 pair, took the SS loop at codes 1 and 9 under 45 degrees at ff_1v98_85c and 0.5 mA, because the pair's gate capacitance to its tail pulls the Y tap along with fb (see the note on the pair and the Y taps).
