# EA offset under mismatch

The code_error row runs with no mismatch. Under 20 fixed-seed samples the EA's input offset, doubled by the divider, dominates the settled test-mode error, and one draw in which the pair, the load mirror and the folding sinks all erred the same way took a code past the 12 mV limit.

We measured the offset in the regulator rather than on the EA alone, because the EA bench's samples gave a sigma near 1.2 to 1.6 mV while the in-circuit offset was near 2 mV. Printing each device's threshold in the worst sample showed the pair, the load mirror and the sinks contributing about equally. The fixes, each tried against the SS loop and the ramp's tracking because larger devices add capacitance where the loop is slow:

- the pair at 59 um2 of gate (168/0.35); more area took the SS loop under 46 degrees (note on the pair and the Y taps);
- the load mirror at 160/2, twice the area at the same current density; at 240/3 the mirror node slowed each code;
- the folding sinks and every NMOS mirror from ib at L 3, 2.25 times the area; at L 4 the folding nodes slowed each code.

Each attempt was held to the project row code_error_mismatch with
`signoff sim signoff/eldstep_ldo.toml testmode --corner tt,ss_1v62_0c --samples 20`:

| EA | Worst code error over the 20 samples |
|---|---|
| 13.8 uA tail, 60/0.5 pair, first-cut mirrors, schematic DAC | 14.4 mV (tt) |
| 10 uA tail, 120/0.5 pair, first-cut mirrors, schematic DAC | 16.1 mV (ss_1v62_0c) |
| today's EA, schematic DAC | 13.1 mV (ss_1v62_0c) |

The same seeds draw different values once the netlist changes, and with the extracted DAC and mux in today's run the row is met. Its figure is in the datasheet's electrical characteristics (doc/datasheet.md). The margin rests on a sigma near 1.8 mV of input offset, so a few of the 20 samples reach half the limit.

The systematic part of the error is the DAC's loading of the selected X segment by the Y string, which swings each code by a few mV around the ideal within a segment, plus the drop of the 5 uA string current in the 100 Ohm reference source and the loop's load regulation. At ss_1v62_0c and 5 mA, on the nominal testmode run of `signoff run signoff/eldstep_ldo.toml`, the errors of codes 0 to 15 in mV are 0.39, -0.51, -1.36, 1.52, -1.12, -1.78, -2.49, -0.03, -0.86, -1.30, -2.20, 0.59, -0.06, -0.74, -1.84 and -2.47. The pattern repeats in each segment of four codes, as the loading does.
