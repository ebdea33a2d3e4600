# Cascode compensation through a current buffer

The 12 pF compensation capacitor now runs from VOUT to the low-impedance node `comp` of a common-gate NMOS buffer (xbuf_cg in ldo_pass), whose drain is the pass gate. The buffer hands the capacitor's current to the gate, so the outer loop still integrates on Cc, but the gate no longer follows VOUT. Above the loop's crossover the gate is held by its own capacitance to VIN and by the buffer's PMOS source, which is referenced to VIN, so the pass device's Vsg takes a VIN step instead of passing it to VOUT.

Moving Cc onto the EA's folding node, as the EA stands, gave only 10 to 20 degrees, because the folding cascode's gm is about gm1. The buffer runs at 20 uA in weak inversion and gives about 5 gm1.

## Small-signal parameters

The loop bench prints the NM operating point that sets the poles. At tt:

| Quantity | 0.5 mA | 5 mA |
|---|---|---|
| gm2, eight pass instances | 7.94 mS | 63.9 mS |
| C1, pass gate (Cgg and route) | 1.95 pF | 2.35 pF |
| gm_c, xbuf_cg | 462 uS | 462 uS |
| gm1, one pair device | 86.3 uS | 86.4 uS |

```
signoff sim signoff/eldstep_ldo.toml loop --corner tt --at iload=0.0005,0.005 --schematic
```

CL is the 1 nF island capacitor and Cc is 12 pF in both designs. Cff (4.4 pF across the 100 kOhm upper leg) is unchanged.

## Poles and zeros

| Feature | Miller, before | Cascode, after |
|---|---|---|
| Unity-gain frequency, gm1 x 0.5 / (2 pi Cc) | 573 kHz | 573 kHz |
| Cff zero, 1 / (2 pi Rtop Cff) | 362 kHz | 362 kHz |
| Output pole | gm2 / (2 pi CL): 1.26 MHz at 0.5 mA, 10.2 MHz at 5 mA | pair at sqrt(gm2 gm_c / (C1 CL)): 6.9 MHz at 0.5 mA, 17.8 MHz at 5 mA |
| Q of the output pole pair | real poles | Cc sqrt(gm2 / (gm_c C1 CL)): 1.1 at 0.5 mA, 2.9 at 5 mA |
| Zero from Cc | right half plane, gm2 / (2 pi Cc): 105 MHz at 0.5 mA | left half plane, gm_c / (2 pi Cc): 6.1 MHz |

The figures in the table are worked from the parameters above. With the buffer, the output pole moves up by the square root of gm_c C1 over CL and becomes a complex pair whose Q grows with load current. The left-half-plane zero from the buffer adds phase near crossover, which is why the phase margin rose at every corner and load.

The measured loops, from the loop bench:

| Case | Miller, before | Cascode, after |
|---|---|---|
| NM crossover, tt, 0.5 / 5 mA | 610 / 701 kHz | 827 / 811 kHz |
| NM phase margin, tt, 0.5 / 5 mA | 75.1 / 97.2 deg | 97.5 / 105.1 deg |
| SS phase margin, tt, 0.5 / 5 mA | 61.3 / 85.3 deg | 83.7 / 93.6 deg |
| Least NM phase margin, four corners, three loads | | 89.7 deg (ff_1v98_85c, 0.5 mA) |
| Least SS phase margin, four corners, three loads | | 75.5 deg (ff_1v98_85c, 0.5 mA, code 9) |

The before column comes from the same command on a checkout of the Miller design (commit 2e4d874), and the after column from

```
signoff sim signoff/eldstep_ldo.toml loop --corner tt,ss_1v62_0c,ss_1v62_85c,ff_1v98_85c --schematic
```

## Rejection paths

Below the crossover the loop gain sets the rejection, and the two designs differ little there in loop gain. The difference is what the gate does with a VIN ripple.

- With Miller compensation, Cc ties the gate to VOUT above about 1 kHz, so the ripple reaches the pass device's Vsg whole and VOUT follows it through gm2 against CL. Rejection was 33.9 dB at 10 kHz, 14.5 dB at 100 kHz and 2.6 dB at 1 MHz, and it fell to -0.14 dB near 2.8 MHz (tt, 5 mA).
- With the buffer, the gate rides on VIN through Cgs and through xbuf_src and xbuf_cas, whose sources are at VIN. Only the drain conductance of the pass device and the gate's residual Vsg ripple reach VOUT. Rejection is 59.0 dB at 10 kHz, 39.1 dB at 100 kHz and 20.2 dB at 1 MHz (tt, 5 mA).
- Near the output pole pair, between 7 and 18 MHz, the pair's Q peaks the output impedance, so rejection falls again toward 10 MHz. The least figure from 1 to 10 MHz is 8.36 dB at tt and 3.00 dB at ss_1v62_85c, at 10 MHz in both.

```
signoff sim signoff/eldstep_ldo.toml psrr --corner tt,ss_1v62_0c,ss_1v62_85c,ff_1v98_85c --schematic
```

| Corner | 10 kHz | 100 kHz | 1 MHz | least, 1 to 10 MHz |
|---|---|---|---|---|
| tt | 59.0 dB | 39.1 dB | 20.2 dB | 8.36 dB |
| ss_1v62_0c | 54.4 dB | 36.3 dB | 18.3 dB | 7.96 dB |
| ss_1v62_85c | 57.0 dB | 37.6 dB | 19.2 dB | 3.00 dB |
| ff_1v98_85c | 61.5 dB | 41.6 dB | 22.1 dB | 7.11 dB |

## The high band stays open

The psrr_high_band row (10 dB from 1 to 10 MHz) is missed at every corner. Its cause is the Q of the output pole pair, which is set by Cc sqrt(gm2 / (gm_c C1 CL)). Lowering Q takes more gm_c, more C1 or less Cc, and each of these costs another row. The attempts, each run at ss_1v62_85c and 5 mA with the netlist change named and then reverted:

| Attempt | Change in ldo_pass or ldo_ea | least rejection | Cost |
|---|---|---|---|
| A | Cc 12 pF plus 1.46 pF Miller from gate to VOUT | 0.2 dB | psrr_100k 28.5 dB |
| B | Cc 9 pF | 3.9 dB | NM / SS phase margin 73.9 / 64.7 deg |
| C | Cc 9 pF plus a small Miller capacitor | 1.6 dB | worse than B in the high band |
| D | Cc 6 pF | 6.1 dB | NM phase margin 50.6 deg |
| E | EA currents halved, Cc 6 pF | 7.5 dB | psrr_100k 34.8 dB, load undershoot 78 mV |
| F | EA currents halved, Cc 5 pF | 8.6 dB | NM phase margin 60.4 deg |
| G | EA currents halved, Cc 9 pF | 5.0 dB | load undershoot 66 mV |
| H1 | 1 kOhm and 10 pF in series from gate to VIN | 10.9 dB | load_release 137 mV, load undershoot 151 mV |
| H2 | 500 Ohm and 20 pF in series from gate to VIN | 13.0 dB | load_release 209 mV |
| H3 | 2 kOhm and 3 pF in series from gate to VIN | 5.8 dB | load_release 75.6 mV |
| H4 | 1.5 kOhm and 5 pF in series from gate to VIN | 8.0 dB | load_release 95.2 mV |
| H5 | 700 Ohm and 5 pF in series from gate to VIN | 6.0 dB | load_release 97.8 mV |

Each row came from

```
signoff sim signoff/eldstep_ldo.toml psrr load_release loop --corner ss_1v62_85c --schematic
```

on a copy of the tree with that change. The H series used a plain resistor and capacitor to find the trade before any device was drawn. They damp the pair but add gate capacitance that the 20 uA of xbuf_src must slew on a release, so the overshoot passes 100 mV before the high band reaches 10 dB.

The way out is a buffer with two to three times the gm and a pull-up of 40 uA or more, about 25 to 40 uA more supply current. That is over the 80 uA quiescent target at tt, where the design draws 70.4 uA. The row stays in signoff/pending with the best figure of the design as built, 3.00 dB at ss_1v62_85c.
