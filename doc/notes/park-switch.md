# Gate park: series transmission gate let the gate move

The first park switched the replica onto the gate through a transmission gate. At ss_1v62_0c neither half of that gate had much drive at the parked gate voltage, so the switch was a large resistance. An EA output current of 5 uA then moved the parked gate far enough to raise the pass current several times over.

The replica is now switched at its source, where the PMOS switch sees the full VIN drive, and its drain stays tied to the gate. The ldo_pass_dc block bench prints the gate shift for 5 uA of EA current either way (park_shift_ea_source5u_mv, park_shift_ea_sink5u_mv). The price is the replica's drain junction, which stays on the gate in NM.
