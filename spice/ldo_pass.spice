* ldo_pass
.subckt ldo_pass VIN VSS VOUT gate fb ib hold park bleed

* PASS DEVICE
* L is 0.18 because the 0.15 device leaks more at ff_1v98_85c than the bleeder takes.
xpass1 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8 $ 5.1 mA at 0.42 V dropout, both slow corners
xpass2 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass3 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass4 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass5 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass6 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass7 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
xpass8 VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8
cw_gate gate VSS 60f $ 400 um gate route

* COMPENSATION CAPACITOR
xcc1 comp VOUT sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 12 pF, crossover with gm1
xcc2 comp VOUT sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
xcc3 comp VOUT sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
xcc4 comp VOUT sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

* CURRENT BUFFER
xbuf_cg gate vbuf comp VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3 $ gm 4.3 to 5.7 gm1
xbuf_sink comp ib sink_degen VSS sky130_fd_pr__nfet_01v8 w=150 l=3 nf=20 ad=43.5 as=43.5 pd=311.5 ps=311.5 $ 19 uA at tt
xbuf_degen sink_degen VSS VSS sky130_fd_pr__res_high_po w=5.73 l=38.6 $ about 2.4 kOhm, less sink noise; wide for matching
xbuf_src bufs rep_top VIN VIN sky130_fd_pr__pfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ returns the buffer current
xbuf_cas gate vbc bufs VIN sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ weak inversion for headroom

* BUFFER REPLICA
xrep_cg rep_top vbuf rep_x VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ half of xbuf_cg at half the current, so rep_x sits where comp sits
xrep_sink rep_x ib rep_degen VSS sky130_fd_pr__nfet_01v8 w=75 l=3 nf=10 ad=21.75 as=21.75 pd=155.8 ps=155.8 $ half of xbuf_sink, so the replica costs half the buffer's current
xrep_degen1 rep_degen rep_degen_mid VSS sky130_fd_pr__res_high_po w=5.73 l=38.6 $ with xrep_degen2 twice xbuf_degen at half the current, so the same drop
xrep_degen2 rep_degen_mid VSS VSS sky130_fd_pr__res_high_po w=5.73 l=38.6 $ the two units in series give the drop of xbuf_degen
xrep_cas rep_top vbc rep_mid VIN sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ half of xbuf_cas at half the current, so rep_mid sits where bufs sits
xrep_pd rep_mid rep_top VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ half of xbuf_src, so xbuf_src returns twice the replica's current, the sink's

* BUFFER BIAS
xbuf_bcn vbc ib VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 2.5 uA
xbuf_bcd vbc vbc VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, xbuf_src keeps 0.25 V
xbuf_vbp vbuf vbc VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L of xbuf_bcd, so xbuf_vbd carries xbuf_bcn's current
xbuf_vbd vbuf vbuf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets comp near 0.25 V
xbuf_byp VSS vbuf VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ about 5 pF, holds vbuf against comp

* FEED-FORWARD CAPACITOR
xcff VOUT fb sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pF phase lead

* FEEDBACK DIVIDER
* interleaved in drawing order
xrtop1 VOUT divider_top1 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2 $ 25 kOhm units, 6 uA
xrbot1 fb divider_bot1 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrtop2 divider_top1 divider_top2 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrbot2 divider_bot1 divider_bot2 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrtop3 divider_top2 divider_top3 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrbot3 divider_bot2 divider_bot3 VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrtop4 divider_top3 fb VSS sky130_fd_pr__res_high_po w=1.41 l=107.2
xrbot4 divider_bot3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107.2

* CONTROL INVERTERS
xhold_p hold_bar hold VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ near minimum, as it drives only xpullup1's gate
xhold_n hold_bar hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08
xpark_p park_bar park VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ near minimum, as it drives only xpark_switch's gate
xpark_n park_bar park VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08

* GATE PULL-UP
xpullup1 pullup_mid hold_bar VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ about 1 kOhm with xpullup2
xpullup2 gate park pullup_mid VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ opens while parked

* BIAS MIRROR
xbias ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 0.6 for low VOUT

* PARK
* While SD waits, the replica sets the gate near the current that code 0 needs (about 0.3 mA
* at tt) into the VOUT clamp.
xpark_switch park_source park_bar VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ switched at the source
xreplica gate park_bottom park_source VIN sky130_fd_pr__pfet_01v8 w=288 l=0.18 nf=72 ad=83.52 as=83.52 pd=617.8 ps=617.8 $ one pass instance, so the parked gate gives the pass device 8 times its current
xpark_shift gate park_bottom VSS sky130_fd_pr__res_high_po w=1.41 l=8 $ 2.1 kOhm, above conduction edge
xpark_sink_switch park_bottom park park_sink VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the sink headroom
xpark_sink park_sink ib VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.6 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ 10 x ib, about 25 uA, slews the gate within SD waiting (note on the park replica)

* VOUT CLAMP
xclamp VOUT park VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43 $ about 40 Ohm on

* BLEEDER
* codes 0 to 7 only
xbleed_switch VOUT bleed bleed_sink VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=50.6 ps=50.6 $ drop under 10 mV
xbleed_sink bleed_sink ib VSS VSS sky130_fd_pr__nfet_01v8 w=384 l=0.6 nf=96 ad=111.36 as=111.36 pd=823.6 ps=823.6 $ 96 x ib, 200 uA

.ends ldo_pass
