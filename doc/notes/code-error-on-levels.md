# Code error on the levels bench

The testmode bench steps the SS codes with the tester strobe through the sequencer in d_cosim. Its 12.8 MHz clock keeps the time step near 5 ns for 64 us, which makes it the slowest bench that the code_error_mismatch row runs, with 20 samples at tt and at ss_1v62_0c and 5 mA. The levels bench drives the same switch controls (seg1, seg0, tap1, tap0, hold, park, bleed) from PWL sources, in the sequencer's order of states, with the bleeder on to code 7 and the test-mode holds (6 us for codes 0 to 3, 3 us after). Both post steps read each code at its last sample with the same code, so levels.code_error_mv is the same measure as testmode.code_error_mv.

## Agreement

We ran both benches together, with and without mismatch, on the netlist of the bias_ok replica change (the DAC and mux extracted, the rest schematic). Within one command both benches use the same seed for sample N, so their draws are equal. The commands, from the project root:

1. `signoff sim signoff/eldstep_ldo.toml levels testmode --corner tt,ss_1v62_0c --at iload=0.005 --samples 0 -j 2 --out build/helper_levels/nominal`
2. `signoff sim signoff/eldstep_ldo.toml levels testmode --corner tt --at iload=0.005 --samples 4 -j 2 --out build/helper_levels/mismatch_tt`
3. `signoff sim signoff/eldstep_ldo.toml levels testmode --corner ss_1v62_0c --at iload=0.005 --samples 4 -j 2 --out build/helper_levels/mismatch_ss`

| Command | Corner | Run | levels code_error_mv | testmode code_error_mv | Difference (mV) | Largest difference of one code (mV) |
|---|---|---|---|---|---|---|
TABLE_RUNS

The largest difference of each code over those five runs per corner, levels less testmode, in mV:

| Code | tt | ss_1v62_0c |
|---|---|---|
TABLE_CODES

The benches agree within 0.2 mV on every code and within 0.05 mV on code_error_mv. The small differences come from the sequencer's timing. Its codes change on the CLK edge after the strobe synchroniser, so its 3 us holds are 2.97 to 3.05 us long and code 0 lasts about 7 us. VOUT is still moving at the end of codes 4 to 15 (about 1.6 mV/us at tt and 3 mV/us at ss_1v62_0c), and 50 ns of hold is then worth up to 0.2 mV. Codes 0 to 3 differ by under 0.05 mV.

## Settling and run length

Codes 4 to 15 have not settled when they end after 3 us, in either bench. Their last microsecond follows a time constant of 0.6 us at tt and 0.75 to 0.93 us at ss_1v62_0c. We measured the shortfall with a copy of the levels deck that holds every code 5 us (tran 82u) over the same four seeds as command 2:

- at tt, codes 4 to 15 read 0.33 to 0.88 mV higher with 5 us holds, and codes 0 to 3 move by under 0.03 mV;
- SETTLED_SS
- the worst code error moves either way (5.98 to 5.35 mV and 6.24 to 6.89 mV at tt), because the errors of the codes have both signs.

The run therefore cannot be shortened. Codes 0 to 3 settle within 0.1 mV of their 6 us value well before they end, but every later code would need more than 3 us, not less, to settle within a few tenths of a mV. We kept the test-mode holds, so that the levels bench reads exactly what the test-mode bench reads. The settling shortfall is the same in both benches and is part of today's figure.

A coarser time step (tran 40n in place of 10n) moved no code by more than 0.08 mV at tt and cut a levels run from about 22 to 14 s. We have not adopted it, because ramp_dnl reads the same runs.

## Wall time

Each command ran two simulations at once on an 8-core machine that carried two other simulations of its own. Times are from each run's start to the end of its post step.

| Bench | Corner | Runs | Wall time per run |
|---|---|---|---|
| levels | tt | 5 (commands 1 and 2) | 21 to 26 s |
| levels | ss_1v62_0c | 5 (commands 1 and 3) | LEVELS_SS |
| testmode | tt | 6 (commands 1 and 2) | 150 to 188 s |
| testmode | ss_1v62_0c | 6 (commands 1 and 3) | TESTMODE_SS |

A levels run costs about a seventh of a testmode run. With code_error_mismatch on the levels bench, testmode keeps the 8 nominal runs of code_error and its 40 sample runs become levels runs. The levels samples at tt are those of ramp_dnl (tt, 5 mA, 20 samples), so only those at ss_1v62_0c are new if signoff runs a shared sample once, as the run folders' names suggest.
