* eldstep_ldo
.subckt eldstep_ldo VIN VSS VOUT VREF EN seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok
xloop VIN VSS VOUT VREF EN seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok fb fb eldstep_ldo_loop
.ends eldstep_ldo

* REGULATOR WITH THE FEEDBACK NET OPEN
* fb has an EA end and a divider end, so that the loop bench can put its probe between them.
.subckt eldstep_ldo_loop VIN VSS VOUT VREF EN seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok fb_ea fb_divider

xbias VIN VSS EN ib_ea ib_pass bias_ok ldo_bias
xdac VIN VSS VREF seg1 seg0 tap1 tap0 hold dac_out ldo_dac
xmux VIN VSS VREF dac_out hold ref_sel ref_ea ldo_mux
xea VIN VSS ref_ea fb_ea gate ib_ea ldo_ea
xpass VIN VSS VOUT gate fb_divider ib_pass hold park bleed ldo_pass

* WIRE LOADS
* 0.15 fF/um of route
cw_dac dac_out VSS 15f
cw_ref ref_ea VSS 30f
cw_fb fb_ea VSS 30f
cw_ib_ea ib_ea VSS 30f
cw_ib_pass ib_pass VSS 45f
cw_vref VREF VSS 45f

.ends eldstep_ldo_loop
