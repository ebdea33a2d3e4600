eldstep_ldo SS levels with the switch controls driven by the bench
.include ../spice/eldstep_ldo.spice

* SUPPLY, REFERENCE AND ISLAND
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p
rload vout 0 {1.2/iload}
cload vout 0 1n

* CONTROLS
* No clock, the sequencer's order: SD held until 0.9 us, SD waiting to 2 us, then SS in Gray
* order with the bleeder on to code 7. Keep the holds equal to the test-mode bench's (6 us for
* codes 0 to 3, 3 us after). Codes 4 to 15 are still up to 2.4 mV short of settled after 3 us
* at ss_1v62_0c, so another hold reads another level.
ven en_source 0 pwl(0 0 0.2u 0 0.202u {vdd})
ren en_source en 1k
vhold hold_source 0 pwl(0 {vdd} 0.9u {vdd} 0.902u 0)
rhold hold_source hold 1k
vref_sel ref_sel_source 0 0
rref_sel ref_sel_source ref_sel 1k
vpark park_source 0 pwl(0 0 0.9u 0 0.902u {vdd} 2u {vdd} 2.002u 0)
rpark park_source park 1k
vbleed bleed_source 0 pwl(0 0 2u 0 2.002u {vdd} 38u {vdd} 38.002u 0)
rbleed bleed_source bleed 1k
vseg1 seg1_source 0 pwl(0 0
+ 38.0u 0 38.002u {vdd})
rseg1 seg1_source seg1 1k
vseg0 seg0_source 0 pwl(0 0
+ 26.0u 0 26.002u {vdd}
+ 50.0u {vdd} 50.002u 0)
rseg0 seg0_source seg0 1k
vtap1 tap1_source 0 pwl(0 0
+ 14.0u 0 14.002u {vdd}
+ 26.0u {vdd} 26.002u 0
+ 32.0u 0 32.002u {vdd}
+ 38.0u {vdd} 38.002u 0
+ 44.0u 0 44.002u {vdd}
+ 50.0u {vdd} 50.002u 0
+ 56.0u 0 56.002u {vdd})
rtap1 tap1_source tap1 1k
vtap0 tap0_source 0 pwl(0 0
+ 8.0u 0 8.002u {vdd}
+ 20.0u {vdd} 20.002u 0
+ 29.0u 0 29.002u {vdd}
+ 35.0u {vdd} 35.002u 0
+ 41.0u 0 41.002u {vdd}
+ 47.0u {vdd} 47.002u 0
+ 53.0u 0 53.002u {vdd}
+ 59.0u {vdd} 59.002u 0)
rtap0 tap0_source tap0 1k

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

.control
save v(vout) v(seg1) v(seg0) v(tap1) v(tap0) v(hold) v(park)
tran 10n 62u
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata levels.dat v(vout) v(seg1) v(seg0) v(tap1) v(tap0) v(hold) v(park)
.endc
.end
