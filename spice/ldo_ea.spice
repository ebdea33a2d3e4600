* ldo_ea
.subckt ldo_ea VIN VSS ref fb out ib

* BIAS
xmn_ib ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 $ diode of ib (2.5 uA); L 3 as in the folding sinks, so their 4x copy holds its ratio
xmn_bp vbp ib VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 $ half of ib into xmp_bp, so the 8x tail copy gives 10 uA on little bias current
xmp_bp vbp vbp VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ diode of the tail mirror; L 2 as in xmp_tail, so the 8x copy holds its ratio
xmp_cn vcn vbp VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ W/L of xmp_bp, 1.25 uA into xmn_cn; little current, as vcn carries no signal
xmn_cn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=4 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ folding nodes near 0.11 V
xmn_cp vcp ib VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 $ W/L of xmn_bp, 1.25 uA into xmp_cp; little current, as vcp carries no signal
xmp_cp vcp vcp VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ narrow for mirror headroom

* INPUT PAIR
* The pair's n-well is tied to tail. Its gate area is kept near 60 um2 because the gate
* capacitance to tail loads the Y taps, which costs SS loop phase on codes 1 and 9.
xmp_tail tail vbp VIN VIN sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16 ad=37.12 as=37.12 pd=265.3 ps=265.3 $ 10 uA for gm1
xmp_ref fold_r ref tail tail sky130_fd_pr__pfet_01v8 w=168 l=0.35 nf=24 ad=48.72 as=48.72 pd=349.9 ps=349.9 $ short for tail headroom
xmp_fb fold_f fb tail tail sky130_fd_pr__pfet_01v8 w=168 l=0.35 nf=24 ad=48.72 as=48.72 pd=349.9 ps=349.9 $ same as xmp_ref, so the pair's offset is mismatch alone

* FOLDING SINKS AND CASCODES
xmn_sr fold_r ib VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=3 nf=16 ad=27.84 as=27.84 pd=201.3 ps=201.3 $ area for offset
xmn_sf fold_f ib VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=3 nf=16 ad=27.84 as=27.84 pd=201.3 ps=201.3 $ same as xmn_sr, so the two folds balance at zero input
xmn_cr out vcn fold_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, folding pole stays high
xmn_cf mir vcn fold_f VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmn_cr, so both folding nodes sit at one voltage

* CASCODE MIRROR LOAD
* Weak inversion keeps the stack near 8 UT at the top of the output range.
xmp_mf load_f mir VIN VIN sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8 ad=46.4 as=46.4 pd=324.6 ps=324.6 $ L 2 for offset
xmp_mr load_r mir VIN VIN sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8 ad=46.4 as=46.4 pd=324.6 ps=324.6 $ same as xmp_mf, so the mirror copies 1:1 and adds no systematic offset
xmp_cf mir vcp load_f VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ wide for weak inversion, so the stack keeps near 8 UT (above)
xmp_cr out vcp load_r VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=162.3 ps=162.3 $ same as xmp_cf, so load_r and load_f sit at one voltage and the mirror stays balanced
.ends
