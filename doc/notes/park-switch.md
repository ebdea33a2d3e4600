# Gate park: series transmission gate let the gate move

The first park switched the replica onto the gate through a transmission gate. At ss_1v62_0c both halves had under 0.95 V of drive and measured about 30 kOhm, so 5 uA of EA output current moved the parked gate by 159 mV and the pass current rose to 865 uA.

The replica is now switched at its source, where the PMOS switch sees the full VIN drive, and its drain stays tied to the gate. The gate moves 13 to 19 mV for 5 uA either way (ldo_pass_dc bench, four corners). The price is about 0.1 pF of junction capacitance on the gate in NM.
