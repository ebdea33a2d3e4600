# Release pull-up

A load release from 5 to 0.5 mA in 100 ns leaves the pass device carrying 4.5 mA too much until the gate rises by about 100 mV. With the Miller design the EA's output current alone lifted the gate, and the overshoot was 118 mV at tt. With the current buffer the release couples through Cc into `comp`, which turns xbuf_cg off, so xbuf_src lifts the gate with its whole 20 uA at once. The overshoot is now 35.8 mV at tt and at most 39.7 mV over the four corners.

```
signoff sim signoff/eldstep_ldo.toml load_release --corner tt,ss_1v62_0c,ss_1v62_85c,ff_1v98_85c --schematic
```

We tried a detector in ldo_pass that senses VOUT rising about 2% over its level and then pulls the gate toward VIN. Each attempt was run with `signoff sim signoff/eldstep_ldo.toml load_release line_step --corner tt,ss_1v62_0c --schematic` on a copy of the tree with the detector added.

- A plain switched pull-up. The overshoot stayed at 36.4 mV at tt, so the peak came before the pull-up could act, and after the peak the pull-up drove the gate up against the loop.
- The same pull-up capped at 7.5 uA. The overshoot was 36.3 mV at tt.
- A faster detector biased at 2.5 uA. It fired on the downward line step at ss_1v62_0c and pulled VOUT 29 mV under its level.

The buffer already gives the release its fast path, so we left the detector out. The load_release row holds with more than half of its margin, and the detector stays in signoff/pending as not built.
