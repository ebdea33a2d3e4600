eldstep_ldo line step from 1.62 to 1.98 V and back in 1 us
.include ../spice/eldstep_ldo.spice
.include logic_buffer.spice

* SUPPLY, REFERENCE AND ISLAND
* The levels are the input range's ends at every corner, so the corner sets only process and temperature.
vsupply vin_source 0 pwl(0 1.62 20u 1.62 21u 1.98 30u 1.98 31u 1.62)
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p
rload vout 0 {1.2/iload}
cload vout 0 1n

* NM FROM THE START, NO RAMP
ven en_source 0 pwl(0 0 0.2u 0 0.202u 1.62)
ren en_source en_in 1k
xen vin 0 en_in en logic_buffer
rseg1 vin seg1_in 1k
xseg1 vin 0 seg1_in seg1 logic_buffer
rseg0 seg0_in 0 1k
xseg0 vin 0 seg0_in seg0 logic_buffer
rtap1 vin tap1_in 1k
xtap1 vin 0 tap1_in tap1 logic_buffer
rtap0 tap0_in 0 1k
xtap0 vin 0 tap0_in tap0 logic_buffer
rhold hold_in 0 1k
xhold vin 0 hold_in hold logic_buffer
rref_sel vin ref_sel_in 1k
xref_sel vin 0 ref_sel_in ref_sel logic_buffer
rpark park_in 0 1k
xpark vin 0 park_in park logic_buffer
rbleed bleed_in 0 1k
xbleed vin 0 bleed_in bleed logic_buffer

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

.control
save v(vin) v(vout)
tran 5n 40u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata line_step.dat v(vin) v(vout)
.endc
.end
