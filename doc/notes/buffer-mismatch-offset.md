# Buffer mismatch as an EA offset

The current buffer's source (xbuf_src, a mirror of the replica xrep_pd) and its sink (xbuf_sink) carry about 18 uA each into and out of the pass gate. Any difference between them flows into the gate at DC, and the EA must sink or source it. That sets an input offset of the difference over gm1, which VOUT doubles through the divider. At ss_1v62_0c gm1 is 73 uS, so 0.37 uA, 2% of the buffer current, moves VOUT by 10 mV. Before the buffer, the code_error_mismatch row read at most 7.32 mV, all of it the EA's own offset.

Under mismatch the row now misses its 12 mV at ss_1v62_0c. In the worst sample (19) every code sits 7 to 13 mV low, so the error is an offset and not a DAC step. We tried these, each with

```
signoff sim signoff/eldstep_ldo.toml levels --corner ss_1v62_0c --at iload=0.005 --samples 20
```

on a copy of the tree with the change:

| Attempt | Change | Worst code error | Samples over 12 mV |
|---|---|---|---|
| buffer without degeneration | sinks 56/3 and 28/3 | 18.1 mV | 3 |
| degeneration, 1.41 um resistors | 2.5 and 5 kOhm, sinks at 150/3 and 75/3 | 15.3 mV | 6 over both corners, in the whole run of `signoff run signoff/eldstep_ldo.toml` |
| R1, 5.73 um resistors | as above, resistors 5.73/38.6 | 12.9 mV | 2 |
| R1 with larger sinks | sinks at 300/6 and 150/6 | 13.1 mV | 3 |
| R1 with larger PMOS mirror | xbuf_src 160/8, xrep_pd 80/8 | 12.9 mV | 1 |
| as above, PMOS degenerated | 1.2 and 2.4 kOhm in the PMOS sources | 13.5 mV | 1 |

R1 is the design. The same command at tt gives 11.7 mV in sample 19. Sizing alone does not reach the row, because no single pair dominates the difference. A cure needs the gate's DC balance held by the loop rather than by matching (a slow servo of the replica against the gate's current, or a larger gm1 at the cost of the quiescent budget), and is not made yet. The row stays in signoff/pending with its best figure, 12.89 mV at ss_1v62_0c.
