# Pass device sizing at both slow corners

The pass device was first sized at ss_1v62_85c only, for its lower mobility. At ss_1v62_0c the threshold is higher, so a device sized that way could not carry 5.1 mA at 0.42 V of dropout with its gate at 0.6 V or above.

The pass device is now eight pfet_01v8 instances of 288/0.18 um (72 fingers of 4 um each), 2304 um in all. It was sized by sweeping its gate with VOUT held at 1.2 V and VIN at 1.62 V, so at 0.42 V of dropout. The ldo_pass_dc block bench makes this sweep at every corner and prints the figures sizing_vg_5m1_v and sizing_ipass_0v6_ma.

| Corner | Command | Gate voltage for 5.1 mA | Current with the gate at 0.6 V |
|---|---|---|---|
| ss_1v62_0c | `signoff sim benches/blocks/blocks.toml ldo_pass_dc --corner ss_1v62_0c` | 0.624 V | 6.93 mA |
| ss_1v62_85c | `signoff sim benches/blocks/blocks.toml ldo_pass_dc --corner ss_1v62_85c` | 0.786 V | 24.1 mA |
| ff_1v98_85c, VIN at 1.62 V | `signoff sim benches/blocks/blocks.toml ldo_pass_dc --corner ff_1v98_85c` | 0.872 V | 40.0 mA |

The cold slow corner binds, because its threshold is the highest, and the gate still sits above 0.6 V there at 5.1 mA. The hot slow corner carries more than three times the current with the gate at 0.6 V.

The same runs print gm2 at 0.5 mA and VIN at the corner's level as gm2_0m5_ms, 6.6 mS at ff_1v98_85c and 6.7 mS at ss_1v62_85c. That is short of the 8 mS that the phase-margin budget assumes (eldstep_ldo architecture, Budgets). In the kit's pfet_01v8 the gm/Id at these currents and 85 C hardly depends on width or length, so a larger device does not help. The NM margin at ff_1v98_85c and 0.5 mA is held by the phase_margin row of the loop bench, and its figure is in the datasheet's electrical characteristics (doc/datasheet.md).
