* ldo_pass
.subckt ldo_pass VIN VSS VOUT gate fb ib hold park bleed

* PASS DEVICE
* 2304 um at L 0.18 carries 5.1 mA at 0.42 V dropout with the gate at 0.62 V at ss_1v62_0c.
* L 0.15 needs less than half the width but leaks about 200 uA at ff_1v98_85c with the gate
* at VIN - 0.15 V, which the SS bleeder cannot absorb.
xpass1 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass2 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass3 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass4 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass5 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass6 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass7 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass8 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
* gate routing across the array, about 400 um of metal 2
cw_gate gate VSS 60f

* MILLER CAPACITOR
* 4 x 2.99 pF, bottom plate on VOUT
xcc1 gate VOUT sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
xcc2 gate VOUT sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
xcc3 gate VOUT sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
xcc4 gate VOUT sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

* FEED-FORWARD CAPACITOR
* about 4.4 pF across the upper divider leg adds phase lead near the crossover. Without it the EA
* pair's gate capacitance to its tail pulled the 450 to 600 kOhm Y taps along with fb, and
* the SS loop fell to 38 degrees at ff_1v98_85c and 0.5 mA on codes 8 and 9.
xcff VOUT fb sky130_fd_pr__cap_mim_m3_1 w=47 l=47

* FEEDBACK DIVIDER
* 25 kOhm units, listed in drawing order with the upper and lower strings interleaved
xrtop1 VOUT divider_top1 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrbot1 fb divider_bot1 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrtop2 divider_top1 divider_top2 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrbot2 divider_bot1 divider_bot2 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrtop3 divider_top2 divider_top3 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrbot3 divider_bot2 divider_bot3 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrtop4 divider_top3 fb VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrbot4 divider_bot3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.2

* CONTROL INVERTERS
* minimum size, each drives two gates
xhold_p hold_bar hold VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold_n hold_bar hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08
xpark_p park_bar park VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpark_n park_bar park VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08

* GATE PULL-UP
* about 1 kOhm in all
xpullup1 pullup_mid hold_bar VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xpullup2 gate park pullup_mid VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* BIAS MIRROR
* 4 um fingers at L 0.6, near weak inversion so the bleeder keeps its current down to 0.1 V
xbias ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PARK
* The pass device is parked at about 0.3 mA (tt) into the VOUT clamp below, near what code 0
* needs, because the EA moves the gate only about 0.15 V/us for a 37.5 mV error and a park at
* the conduction edge lost code 0 (step 0 of 0.1 LSB at tt). The replica gate sits about 50 mV
* below the pass gate, across xpark_shift.
* The replica is switched at its source because a switch in series with the gate has only
* 0.7 V of drive at ss_1v62_0c and let the gate move 150 mV under 5 uA of EA current.
* drop 11 to 14 mV at 25 uA
xpark_switch park_source park_bar VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* same as one pass instance
xreplica gate park_bottom park_source VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
* 2.1 kOhm
xpark_shift gate park_bottom VSS sky130_fd_pr__res_high_po w=1.41 l=8
* sees 0.5 V or more of headroom
xpark_sink_switch park_bottom park park_sink VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 x ib
xpark_sink park_sink ib VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.6 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* VOUT CLAMP
* On with the park. It holds VOUT under about 20 mV against the parked pass current and
* empties a decap left charged by a short EN drop before SS starts.
* about 40 Ohm near 0 V, 7 to 10 mA at most into a decap charged to 1.2 V
xclamp VOUT park VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43

* BLEEDER
* about 200 uA on codes 0 to 7: with 100 uA the SS loop at code 0 and 0.5 mA had only 45 to 48
* degrees once gm1 was raised for code-0 settling
* switch drop under 10 mV at 200 uA
xbleed_switch VOUT bleed bleed_sink VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=50.6 ps=50.6
* 96 x ib, sized for 200 uA near 0.1 V where the low codes need it
xbleed_sink bleed_sink ib VSS VSS sky130_fd_pr__nfet_01v8 w=384 l=0.6 nf=96 ad=111.36 as=111.36 pd=823.6 ps=823.6

.ends ldo_pass
