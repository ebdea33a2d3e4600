# VIN steps and load release reach VOUT

The 12 pF Miller capacitor from the pass gate to VOUT makes the gate follow VOUT, not VIN, above about 1 kHz. The pass device then acts as a diode from VIN to VOUT, so a fast VIN step reaches VOUT almost whole until the loop catches it. A load release is slow to recover for a related reason, because only the EA's output current lifts the 3 to 4 pF of gate.

The line_step, load_release and psrr benches show this on the schematic in NM. The line step is 1.62 to 1.98 V and back with 1 us edges, and the release is 5 to 0.5 mA in 100 ns.

| Row | Corner | Load | Measured | Limit |
|---|---|---|---|---|
| line_step | tt | 5 mA | +94.6 mV up, -108.5 mV down, settled in 2.74 us | 40 mV |
| line_step | tt | 0.5 mA | +96.8 mV up, -114.3 mV down | 40 mV |
| line_step | ss_1v62_0c | 5 mA | +109.2 mV up, -128.6 mV down, settled in 3.31 us | 40 mV |
| line_step | ss_1v62_0c | 0.5 mA | +111.8 mV up, -135.5 mV down | 40 mV |
| load_release | tt | 5 mA | 118.3 mV | 100 mV |
| load_release | ss_1v62_0c | 5 mA | 116.5 mV | 100 mV |
| psrr_high_band | tt | 5 mA | -0.14 dB, near 2.8 MHz | 10 dB |
| psrr_high_band | ss_1v62_0c | 5 mA | -0.09 dB | 10 dB |
| psrr_100k | tt | 5 mA | 14.5 dB | 30 dB |
| psrr_100k | ss_1v62_0c | 5 mA | 12.5 dB | 30 dB |

Each figure comes from `signoff sim signoff/eldstep_ldo.toml BENCH --corner CORNER --at iload=LOAD --samples 0` on the circuit with the Miller capacitor. The downward step moves VOUT more than the upward one at every corner and load.

The fix moved the compensation off the pass gate, into a common-gate current buffer (note on cascode compensation), so that the gate follows VIN at high frequency and the pass device's Vsg takes the step. On a release the buffer's source lifts the gate with its whole current at once, so no separate pull-up was needed (note on the release pull-up). With the buffer, on the same benches at all four corners:

| Row | Worst | Where | Limit |
|---|---|---|---|
| line_step | 8.11 mV | ss_1v62_0c, 5 mA | 40 mV |
| load_release | 39.7 mV | ff_1v98_85c, 5 mA | 100 mV |
| psrr_100k | 36.4 dB | ss_1v62_0c, 5 mA | 30 dB |
| psrr_high_band | 16.8 dB | ss_1v62_85c, 5 mA | 10 dB |

These come from `signoff sim signoff/eldstep_ldo.toml line_step load_release psrr --schematic`.
