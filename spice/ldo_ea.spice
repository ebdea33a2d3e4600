* ldo_ea
.subckt ldo_ea VIN VSS ref fb out ib

* BIAS
* NMOS finger 4/2 and PMOS finger 8/2 each carry 0.625 uA
xmn_ib ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ four fingers at 2.5 uA
xmn_bp vbp ib VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two fingers, 1.25 uA
xmp_bp vbp vbp VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ two fingers, 1.25 uA
xmp_cn vcn vbp VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ two fingers, 1.25 uA
xmn_cn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=4 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ puts the folding nodes near 0.15 V
xmn_cp vcp ib VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two fingers, 1.25 uA
xmp_cp vcp vcp VIN VIN sky130_fd_pr__pfet_01v8 w=30 l=4 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ leaves 90 to 115 mV across the load mirror

* INPUT PAIR
* The pair sits in its own n-well tied to tail, so it has no body effect. It is a standard-threshold
* device: an lvt pair sat only 0.14 to 0.2 V under tail at ff_1v98_85c and left saturation below
* 0.15 V of common mode, where codes 0 and 1 work, and the EA there lost up to 27 dB of gain.
xmp_tail tail vbp VIN VIN sky130_fd_pr__pfet_01v8 w=88 l=2 nf=11 ad=25.52 as=25.52 pd=182.3 ps=182.3 $ eleven fingers, 6.9 uA, vdsat under 0.1 V
xmp_ref fold_r ref tail tail sky130_fd_pr__pfet_01v8 w=200 l=1 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ gm1 about 58 uS at tt, under 0.25 pF on the input
xmp_fb fold_f fb tail tail sky130_fd_pr__pfet_01v8 w=200 l=1 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ gm1 about 58 uS at tt, under 0.25 pF on the input

* FOLDING SINKS AND CASCODES
* Each sink is sized for the whole tail current, so the output drives about
* 5.5 uA both ways (0.37 V/us into 15 pF).
xmn_sr fold_r ib VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=2 nf=11 ad=12.76 as=12.76 pd=94.3 ps=94.3 $ eleven fingers, 6.9 uA
xmn_sf fold_f ib VSS VSS sky130_fd_pr__nfet_01v8 w=44 l=2 nf=11 ad=12.76 as=12.76 pd=94.3 ps=94.3 $ eleven fingers, 6.9 uA
xmn_cr out vcn fold_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 3.5 uA
xmn_cf mir vcn fold_f VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 3.5 uA

* CASCODE MIRROR LOAD
* All four run in deep weak inversion so that the stack needs only about
* 0.15 V at the top of the output range.
xmp_mf load_f mir VIN VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
xmp_mr load_r mir VIN VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
xmp_cf mir vcp load_f VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
xmp_cr out vcp load_r VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
.ends
