* logic_buffer
* Sized as the kit's sky130_fd_sc_hd__buf_2, with the kit's standard-Vt pfet in place of the hvt one.
.subckt logic_buffer VIN VSS A X

* INPUT INVERTER
xin_n mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_p mid A VIN VIN sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* OUTPUT STAGE
xout_n1 X mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout_n2 X mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout_p1 X mid VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p2 X mid VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends logic_buffer
