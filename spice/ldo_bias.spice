* ldo_bias
.subckt ldo_bias VIN VSS EN ib_ea ib_pass bias_ok

* ENABLE
xen_inv_p en_b EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen_inv_n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* off clamps while EN is low
xpbias_off pbias EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnbias_off nbias en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlevel_off level en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CORE
* lvt diode for headroom
xm4 pbias pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 nbias pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak inversion, 0.25 uA/finger
xm1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* K = 8 sets 0.5 uA = n UT ln(8) / R
xm2 pbias nbias m2_source VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
* 8 units, about 18 kOhm
xrcore1 m2_source core_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrcore2 core_r1 core_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrcore3 core_r2 core_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrcore4 core_r3 core_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrcore5 core_r4 core_r5 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrcore6 core_r5 core_r6 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrcore7 core_r6 core_r7 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrcore8 core_r7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=17.1

* START-UP
* L 16, kick about 2 uA
xstart pbias kick nbias VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SENSE
* half the core current
xsense_copy sense_gate nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* standard threshold leaks less than the sink while VIN is low
xsense_diode sense_gate sense_gate VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_source level sense_gate VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 3 fingers over 16 units trip at 43 to 53% of the final current
xsense_sink level nbias sense_source VSS sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
xrsense1 sense_source sense_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense2 sense_r1 sense_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense3 sense_r2 sense_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense4 sense_r3 sense_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense5 sense_r4 sense_r5 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense6 sense_r5 sense_r6 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense7 sense_r6 sense_r7 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense8 sense_r7 sense_r8 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense9 sense_r8 sense_r9 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense10 sense_r9 sense_r10 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense11 sense_r10 sense_r11 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense12 sense_r11 sense_r12 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense13 sense_r12 sense_r13 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense14 sense_r13 sense_r14 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense15 sense_r14 sense_r15 VSS sky130_fd_pr__res_high_po w=0.35 l=17.1
xrsense16 sense_r15 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=17.1

* EA READY
* This replica of the EA's tail slews 1.7 times slower than the tail, and bias_ok waits for it.
* It is pulled to VIN while EN is low, so that a short EN low pulse restarts it as well.
xready_bias replica_gate ib_ea VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eighth of the ib diode
xready_diode replica_gate replica_gate VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail diode density
xready_cap VIN replica_gate VIN VIN sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ 1.7 x the tail's area per current
xready_copy ready replica_gate VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xready_diode, so it carries the replica's current 1:1
xready_sink ready ib_ea VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xready_bias, so ready rises once the replica passes half its final current
xready_reset replica_gate EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum size, as it only pulls replica_gate to VIN while EN is low
xready_off ready en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, as it only holds ready low while EN is low

* LOGIC
* L 1 inputs for low leakage
xkick_p1 kick_stack en_b VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkick_p2 kick level kick_stack VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_n1 kick level VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_n2 kick en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_p1 ok_b level VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_p2 ok_b EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_n1 ok_b level ok_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_p3 ok_b ready VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_n3 ok_stack ready ok_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_n2 ok_stack2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak pull-up holds bias_ok low while VIN is under the thresholds
xok_inv_p bias_ok ok_b VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_inv_n bias_ok ok_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* OUTPUTS
* five units of M4 each
xout_ea ib_ea pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xout_pass ib_pass pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9

.ends ldo_bias
