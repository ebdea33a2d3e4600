# Run time of the 1,000 gating cycles

The first gating run held 20 chains of 50 cycles side by side. Each model step costs a fixed number of short NumPy calls almost whatever the number of lanes, so the length of a chain, not the number of cycles, set the run time, and the long chains took minutes a load.

The cycles now run as 100 chains of 10 at each load, all 200 lanes in one integration on the same EN patterns, so a corner needs about a tenth of the steps. Each chain still starts from a dead regulator and carries its state from cycle to cycle, so short off times re-enter with VOUT charged as before. The whole model bench, calibration and transistor comparisons included, runs in:

```
signoff sim signoff/eldstep_ldo.toml model --corner tt --at iload=0.005
```

which took 5 min 4 s on one core with the first calibration sweeps, and 3 min 57 s once the EA, pass-device and DAC-step sweeps were made coarser where the model does not need the points.

With the current buffer's comp node and the split steps (see the note on cascode compensation in the ramp model) the same command took 13 min 52 s of one core at tt on a shared machine. The transistor test-mode and re-entry benches took 7.4 min of it, and the gating runs with the DNL draws and the noise 2.6 min.
