# Pass device sizing at both slow corners

The pass device is eight pfet_01v8 instances of 288/0.18 um (72 fingers of 4 um each), 2304 um in all. It was sized by sweeping its gate with VOUT held at 1.2 V and VIN at 1.62 V, so at 0.42 V of dropout (ldo_pass_dc block bench).

| Corner | Gate voltage for 5.1 mA | Current with the gate at 0.6 V |
|---|---|---|
| ss_1v62_0c | 0.624 V | 6.93 mA |
| ss_1v62_85c | 0.786 V | 24.1 mA |
| tt, VIN at 1.62 V | 0.716 V | 16.8 mA |
| ff_1v98_85c, VIN at 1.62 V | 0.872 V | 40.0 mA |

The cold slow corner binds, because its threshold is the highest, and the gate still sits above 0.6 V there at 5.1 mA. The hot slow corner, which the first plan sized for, has more than three times the margin.

With the gate at VIN - 0.15 V the device leaks at most 5.6 uA at ff_1v98_85c with VOUT from 0 to 0.3 V, well under the bleeder. gm2 at 0.5 mA is 7.8 mS at tt and 6.6 to 6.7 mS at the two 85 C corners, short of the 8 mS that the plan asked for. The kit's pfet_01v8 holds a gm/Id of about 13.5 /V from 50 uA to 1 mA at 85 C whatever the width or length, so a larger device does not help. The loop bench shows 61 degrees or more in NM at ff_1v98_85c and 0.5 mA, so the shortfall costs no margin that a row needs.
