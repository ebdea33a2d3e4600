# Code error on the levels bench

The testmode bench steps the SS codes with the tester strobe through the sequencer in d_cosim. Its 12.8 MHz clock keeps the time step near 5 ns for 64 us, which makes it the slowest bench that the code_error_mismatch row runs, with 20 samples at tt and at ss_1v62_0c and 5 mA. The levels bench drives the same switch controls (seg1, seg0, tap1, tap0, hold, park, bleed) from PWL sources, in the sequencer's order of states, with the bleeder on to code 7 and the test-mode holds (6 us for codes 0 to 3, 3 us after). Both post steps read each code at its last sample with the same code, so levels.code_error_mv is the same measure as testmode.code_error_mv.

## Agreement

We ran both benches together, with and without mismatch, on the netlist of the bias_ok replica change, before the buffer's gate bias was held by a capacitor (the DAC and mux extracted, the rest schematic). Within one command both benches use the same seed for sample N, so their draws are equal. The commands, from the project root:

1. `signoff sim signoff/eldstep_ldo.toml levels testmode --corner tt,ss_1v62_0c --at iload=0.005 --samples 0 -j 2`
2. `signoff sim signoff/eldstep_ldo.toml levels testmode --corner tt --at iload=0.005 --samples 4 -j 2`
3. `signoff sim signoff/eldstep_ldo.toml levels testmode --corner ss_1v62_0c --at iload=0.005 --samples 4 -j 2`

| Command | Corner | Run | levels code_error_mv | testmode code_error_mv | Difference (mV) | Largest difference of one code (mV) |
|---|---|---|---|---|---|---|
| 1 | tt | nominal | 1.975 | 1.994 | -0.019 | +0.102 (code 5) |
| 2 | tt | sample 1 | 5.976 | 5.936 | +0.040 | +0.102 (code 9) |
| 2 | tt | sample 2 | 6.236 | 6.278 | -0.042 | +0.112 (code 9) |
| 2 | tt | sample 3 | 5.478 | 5.448 | +0.031 | +0.108 (code 7) |
| 2 | tt | sample 4 | 4.143 | 4.103 | +0.040 | +0.100 (code 10) |
| 1 | ss_1v62_0c | nominal | 2.396 | 2.383 | +0.012 | +0.182 (code 5) |
| 3 | ss_1v62_0c | sample 1 | 6.782 | 6.691 | +0.091 | +0.195 (code 9) |
| 3 | ss_1v62_0c | sample 2 | 7.762 | 7.755 | +0.007 | +0.182 (code 9) |
| 3 | ss_1v62_0c | sample 3 | 5.733 | 5.660 | +0.073 | +0.166 (code 9) |
| 3 | ss_1v62_0c | sample 4 | 4.531 | 4.441 | +0.090 | +0.164 (code 10) |

The largest difference of each code over those five runs per corner, levels less testmode, in mV:

| Code | tt | ss_1v62_0c |
|---|---|---|
| 0 | -0.002 | +0.079 |
| 1 | +0.030 | +0.037 |
| 2 | +0.009 | +0.052 |
| 3 | +0.030 | +0.018 |
| 4 | +0.037 | +0.078 |
| 5 | +0.102 | +0.182 |
| 6 | +0.062 | -0.091 |
| 7 | +0.108 | +0.177 |
| 8 | -0.046 | -0.128 |
| 9 | +0.112 | +0.195 |
| 10 | +0.100 | +0.184 |
| 11 | -0.042 | -0.137 |
| 12 | +0.032 | +0.072 |
| 13 | -0.030 | -0.080 |
| 14 | +0.070 | +0.100 |
| 15 | -0.060 | -0.140 |

The benches agree within 0.2 mV on every code and within 0.1 mV on code_error_mv. The small differences come from the sequencer's timing. Its codes change on the CLK edge after the strobe synchroniser, so its 3 us holds are 2.97 to 3.05 us long and code 0 lasts about 7 us. VOUT is still moving at the end of codes 4 to 15 (about 1.6 mV/us at tt and 3 mV/us at ss_1v62_0c), and 50 ns of hold is then worth up to 0.2 mV. Codes 0 to 3 differ by under 0.08 mV.

## Settling and run length

Codes 4 to 15 have not settled when they end after 3 us, in either bench. Their last microsecond follows a time constant of 0.6 us at tt and 0.75 to 0.93 us at ss_1v62_0c. We measured the shortfall with a copy of the levels deck that holds every code 5 us (tran 82u), run as `signoff sim signoff/eldstep_ldo.toml levels --corner tt,ss_1v62_0c --at iload=0.005 --samples 4 -j 2` on the seeds of commands 2 and 3:

- at tt, codes 4 to 15 read 0.33 to 0.88 mV higher with 5 us holds, and codes 0 to 3 move by under 0.03 mV;
- at ss_1v62_0c, codes 4 to 15 read 0.96 to 2.35 mV higher, and codes 0 to 3 read up to 0.17 mV lower after 5 us than after 6 us;
- the worst code error moves either way, because the errors of the codes have both signs (5.98 to 5.35 mV and 6.24 to 6.89 mV at tt, 6.78 to 5.00 mV and 7.76 to 8.72 mV at ss_1v62_0c).

The run therefore cannot be shortened. Codes 0 to 3 could be held shorter, since after 5 us they are within 0.03 mV (tt) and 0.17 mV (ss_1v62_0c) of their 6 us level, but every later code would need more than 3 us, not less. Even with 5 us the tail of code 7 leaves an estimated 0.6 to 0.75 mV at ss_1v62_0c. We kept the test-mode holds, so that the levels bench reads what the test-mode bench reads. The shortfall of up to 2.4 mV is the same in both benches and is part of today's figure, so the row reads the level at the end of a 3 us code rather than the final level. In one of the four samples at ss_1v62_0c this understates the worst code error by 0.96 mV.

A coarser time step (tran 40n in place of 10n) moved no code by more than 0.08 mV at tt and 0.10 mV at ss_1v62_0c, and cut a levels run at tt from about 22 to 14 s (a copy of the levels deck with tran 40n, run with the command of the settled copy). We have not adopted it, because ramp_dnl reads the same runs.

## Wall time

Each command ran two simulations at once on an 8-core machine, beside two to six simulations of other work. Times are from each run's start to the end of its post step.

| Bench | Corner | Runs | Wall time per run |
|---|---|---|---|
| levels | tt | 5 (commands 1 and 2) | 21 to 26 s |
| levels | ss_1v62_0c | 5 (commands 1 and 3) | 25 s (command 1), 40 to 52 s (command 3) |
| testmode | tt | 6 (commands 1 and 2) | 150 to 188 s |
| testmode | ss_1v62_0c | 6 (commands 1 and 3) | 178 s (command 1), 157 to 268 s (command 3) |

A levels run costs about a seventh of a testmode run. With code_error_mismatch on the levels bench, testmode keeps the 8 nominal runs of code_error and its 40 sample runs become levels runs. The levels samples at tt are those of ramp_dnl (tt, 5 mA, 20 samples), so only the 20 at ss_1v62_0c are new if signoff runs a sample that two rows share only once. We have not checked that it does.
