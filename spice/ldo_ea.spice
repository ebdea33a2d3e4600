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
xmp_cp vcp vcp VIN VIN sky130_fd_pr__pfet_01v8 w=30 l=4 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ leaves about 90 mV across the load mirror

* INPUT PAIR
* The pair sits in its own n-well tied to tail, so it has no body effect.
xmp_tail tail vbp VIN VIN sky130_fd_pr__pfet_01v8 w=72 l=2 nf=9 ad=20.88 as=20.88 pd=149.2 ps=149.2 $ nine fingers, 5.6 uA, vdsat under 0.1 V
xmp_ref fold_r ref tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ gm/Id 18 to 19, gate under 0.25 pF
xmp_fb fold_f fb tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=40 ad=58 as=58 pd=423.2 ps=423.2 $ gm/Id 18 to 19, gate under 0.25 pF

* FOLDING SINKS AND CASCODES
* Each sink carries the whole tail current, so the output can slew at the
* full 5.6 uA of the tail.
xmn_sr fold_r ib VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ nine fingers, 5.6 uA
xmn_sf fold_f ib VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 ad=10.44 as=10.44 pd=77.22 ps=77.22 $ nine fingers, 5.6 uA
xmn_cr out vcn fold_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 2.8 uA
xmn_cf mir vcn fold_f VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 2.8 uA

* CASCODE MIRROR LOAD
* Deep weak inversion keeps the gain above 40 dB with out at VIN - 0.15 V.
xmp_mf load_f mir VIN VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
xmp_mr load_r mir VIN VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
xmp_cf mir vcp load_f VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
xmp_cr out vcp load_r VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3
.ends
