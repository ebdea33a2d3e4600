* ldo_mux
.subckt ldo_mux VIN VSS VREF dac_out hold ref_sel ref_ea

* DAC ENABLE, NOR OF HOLD AND REF_SEL
* minimum size
xnor_n1 dac_on hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_n2 dac_on ref_sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series PMOS, twice as wide
xnor_p1 nor_mid hold VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_p2 dac_on ref_sel nor_mid VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdac_inv_n dac_on_b dac_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac_inv_p dac_on_b dac_on VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REFERENCE ENABLE
xref_inv_n ref_on_b ref_sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_inv_p ref_on_b ref_sel VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DAC GATE
* The DAC gate opens one gate delay after the reference gate closes, so the handover is
* make-before-break. Both sides sit at VREF then, so nothing moves.
* 1 um, little injection
xdac_n dac_out dac_on ref_ea VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_p dac_out dac_on_b ref_ea VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE GATE
* 1 um, little injection
xref_n VREF ref_sel ref_ea VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p VREF ref_on_b ref_ea VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD SWITCH
* clears ref_ea in a few ns
xhold ref_ea hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ldo_mux
