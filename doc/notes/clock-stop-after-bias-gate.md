# Clock-stop bench after the bias gate

The clock_stop bench stopped CLK after a fixed 22 cycles (1.72 us), which used to fall inside SD waiting at every corner. Once bias_ok waited for the EA's tail (note on bias_ok waiting for the EA's tail), bias_ok came 1.2 to 2.4 us after EN, and SD waiting then starts between about 1.9 us (ff_1v98_85c) and 3.05 us (ss_1v62_0c) after the bench's start. No fixed count lands in SD waiting at all four corners. The whole run `signoff run signoff/eldstep_ldo.toml` failed every clock_stop run with "the first stop is not in SD waiting".

The bench now stops the clock from the sequencer's own park output. A copy of park, delayed by about 57 ns through 10 kOhm and 8.2 pF in the bench, gates CLK until 7.72 us. Park rises about 3 ns after a rising CLK edge, so the stop falls near the middle of the following low phase and no high pulse is cut short. The second stop stays at fixed times, 72 cycles after the restart, in the middle of code 3. With this, `signoff sim signoff/eldstep_ldo.toml clock_stop` reads SD waiting in the first stop and code 3 in the second at all four corners.
