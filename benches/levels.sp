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
* No clock, the sequencer's order: SD held until 0.9 us, SD waiting to 2 us, then SS with code 0
* until 5.5 us and one code every 2.5 us after it in Gray order, the bleeder on to code 7.
ven en_source 0 pwl(0 0 0.2u 0 0.202u {vdd})
ren en_source en 1k
vhold hold_source 0 pwl(0 {vdd} 0.9u {vdd} 0.902u 0)
rhold hold_source hold 1k
vref_sel ref_sel_source 0 0
rref_sel ref_sel_source ref_sel 1k
vpark park_source 0 pwl(0 0 0.9u 0 0.902u {vdd} 2u {vdd} 2.002u 0)
rpark park_source park 1k
vbleed bleed_source 0 pwl(0 0 2u 0 2.002u {vdd} 23u {vdd} 23.002u 0)
rbleed bleed_source bleed 1k
vseg1 seg1_source 0 pwl(0 0
+ 23.0u 0 23.002u {vdd})
rseg1 seg1_source seg1 1k
vseg0 seg0_source 0 pwl(0 0
+ 13.0u 0 13.002u {vdd}
+ 33.0u {vdd} 33.002u 0)
rseg0 seg0_source seg0 1k
vtap1 tap1_source 0 pwl(0 0
+ 8.0u 0 8.002u {vdd}
+ 13.0u {vdd} 13.002u 0
+ 18.0u 0 18.002u {vdd}
+ 23.0u {vdd} 23.002u 0
+ 28.0u 0 28.002u {vdd}
+ 33.0u {vdd} 33.002u 0
+ 38.0u 0 38.002u {vdd})
rtap1 tap1_source tap1 1k
vtap0 tap0_source 0 pwl(0 0
+ 5.5u 0 5.502u {vdd}
+ 10.5u {vdd} 10.502u 0
+ 15.5u 0 15.502u {vdd}
+ 20.5u {vdd} 20.502u 0
+ 25.5u 0 25.502u {vdd}
+ 30.5u {vdd} 30.502u 0
+ 35.5u 0 35.502u {vdd}
+ 40.5u {vdd} 40.502u 0)
rtap0 tap0_source tap0 1k

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

.control
save v(vout) v(seg1) v(seg0) v(tap1) v(tap0) v(hold) v(park)
tran 10n 43u
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata levels.dat v(vout) v(seg1) v(seg0) v(tap1) v(tap0) v(hold) v(park)
.endc
.end
