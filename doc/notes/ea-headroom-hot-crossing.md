# EA folding sinks at the fast, hot, low-supply crossing

At ff_highrc_1v62_85c (fast transistors, high resistors and capacitors, 1.62 V, 85 C) the folding sinks xmn_sf and xmn_sr of ldo_ea fall just under the 4 UT that the ea_headroom row asks of every EA device. Their drains sit near 120 mV, set by the NMOS cascode bias, while 4 UT is 123 mV at 85 C. The worst was xmn_sf at -3.04 mV in SS at code 15 and in NM, and -2.48 mV at code 0, on the netlists before the current buffer. With the buffer the row's figure is -3.12 mV (doc/crossings.md, from `make crossings` at commit d8f829f, before the buffer's degeneration resistors were widened; doc/crossings.md has not been rerun since). The row holds at the four corners, and the same bench gives 6.5 to 43.1 mV at the other five crossings. Each figure comes from

```
signoff sim benches/crossings/crossings.toml ea_op --corner CROSSING
```

The crossings pass before this one printed nearly the same figure (-3.09 mV), but its script ran ldo_ea_op as a block bench with no row, so nothing judged it. The crossings configuration now holds ea_headroom as a row, and `make crossings` reports it as missed until it is mended.

The same sinks had the least margin at ss_1v62_0c (ea-headroom-cold.md), where 4 UT is smaller and they keep about 17 mV. A fix is to raise the NMOS cascode gate bias by about 20 mV, so that the sink drains keep 4 UT at 85 C. Note that this takes the same from the bottom of the EA's output range. The fix is not in spice/ldo_ea.spice yet, so the miss stands.
