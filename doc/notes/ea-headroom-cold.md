# EA headroom at ss_1v62_0c

At 1.62 V and 0 C the standard-threshold pair needs about 0.93 V of source-gate voltage, so with 0.6 V on its gates in NM the tail node sat 75 mV under VIN. The tail device and the load mirror then ran under the 4 UT (94 mV at 0 C) that weak-inversion saturation needs. Regulation still held, but a VIN droop would have put the tail into triode.

We made three changes:

- the pair is short and wide (168/0.35), which lowers its source-gate voltage at the same current and moves the tail down;
- the PMOS cascode bias diode xmp_cp is narrow (6/4), so the cascode gates sit lower and the load mirror gets more drain voltage;
- the load mirror is twice as wide and long (160/2), which keeps its current density while cutting its share of the offset.

The bench ldo_ea_op drives the regulator's controls to SS code 0 with the bleeder, SS code 15 and NM, at 5 mA, and prints every EA device's operating point and the least drain-source voltage above 4 UT. The project row ea_headroom holds that margin at zero or more at every corner. At ss_1v62_0c:

```
signoff sim benches/blocks/blocks.toml ldo_ea_op --corner ss_1v62_0c
```

| Device | Code 0: Id (uA), Vds (mV), above 4 UT (mV) | Code 15 | NM |
|---|---|---|---|
| xmp_tail | 8.35, 710, 616 | 8.13, 156, 61 | 8.13, 156, 61 |
| xmp_ref | 4.18, 796, 702 | 4.07, 1351, 1256 | 4.07, 1351, 1256 |
| xmp_fb | 4.17, 798, 703 | 4.07, 1351, 1257 | 4.07, 1351, 1257 |
| xmp_mf | 3.69, 144, 49 | 3.78, 142, 48 | 3.78, 142, 48 |
| xmp_mr | 3.69, 143, 49 | 3.78, 142, 48 | 3.78, 142, 48 |
| xmp_cf | 3.69, 904, 810 | 3.78, 906, 812 | 3.78, 906, 812 |
| xmp_cr | 3.69, 657, 563 | 3.78, 852, 758 | 3.78, 852, 758 |
| xmn_sr | 7.86, 114, 19 | 7.85, 111, 17 | 7.85, 111, 17 |
| xmn_sf | 7.86, 112, 18 | 7.85, 111, 17 | 7.85, 111, 17 |
| xmn_cr | 3.69, 706, 612 | 3.78, 512, 418 | 3.78, 512, 418 |
| xmn_cf | 3.69, 460, 366 | 3.78, 457, 363 | 3.78, 457, 363 |

The folding sinks have the least margin (17 mV). Their drains sit near 0.11 V, set by the cascode bias, and raising them would take the same from the bottom of the output range. The bias block gives the EA less current at this corner, so the tail carries 8.1 uA, not 10 uA.

The top of the output range at this corner is a little lower than the plan's VIN less 0.15 V (figure swing_hi_below_vin_v of `make block BENCH=ldo_ea_dc CORNER=ss_1v62_0c`). The gate never needs to go that high while regulating, because even the park and the lightest load hold it several hundred mV under VIN.
