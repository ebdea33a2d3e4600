# ref_ea settling in the ramp model

The first model took each code's source at ref_ea as its DC resistance times the capacitance seen at ref_ea at 1 MHz, with the EA input included and fb held. Its real-ramp DNL came out near twice the transistors', with the pattern of the DAC itself: the first two taps of each segment short and the X-node code after them long.

Two things were wrong with that source:

- The EA input was measured with fb held, so the pair's gate capacitance counted in full. In the loop fb follows ref and the tail follows both, so most of it is bootstrapped.
- A step within a segment only moves the tap tree and the mux. The Y string's distributed capacitance already sits at its new level, so the small-signal corner of the tap, which charges the whole string, is several times slower than the step that the EA sees.

The model now takes each code's time constant from a transient of the DAC and mux stepped as the sequencer steps them, from SD held (cal_dac_steps in model/calibrate.py), and couples the EA input to ref_ea and fb through the pair's own differential and common-mode capacitances from the EA run. The worst real-ramp DNL over the gating cycles at ss_1v62_85c (at 0.5 mA), from

```
signoff sim signoff/eldstep_ldo.toml model --corner ss_1v62_85c --at iload=0.005
```

went from 0.225 LSB with the first source to 0.095 LSB, against 0.102 LSB of track_dnl_lsb for the transistor wake at that corner and load (`signoff sim signoff/eldstep_ldo.toml wake --corner ss_1v62_85c --at iload=0.0005 --samples 0`).
