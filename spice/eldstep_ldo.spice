* eldstep_ldo
.subckt eldstep_ldo VIN VSS VOUT VREF EN seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok

xbias VIN VSS EN ib_ea ib_pass bias_ok ldo_bias
xdac VIN VSS VREF seg1 seg0 tap1 tap0 hold dac_out ldo_dac
xmux VIN VSS VREF dac_out hold ref_sel ref_ea ldo_mux
xea VIN VSS ref_ea fb gate ib_ea ldo_ea
xpass VIN VSS VOUT gate fb ib_pass hold park bleed ldo_pass

* WIRE LOADS
* Estimated at 0.15 fF/um for the route lengths of the floorplan, with the DAC and mux
* beside the EA and the pass device on the far side of the core. The pass gate route
* is counted inside ldo_pass.
cw_dac dac_out VSS 15f
cw_ref ref_ea VSS 30f
cw_fb fb VSS 30f
cw_ib_ea ib_ea VSS 30f
cw_ib_pass ib_pass VSS 45f
cw_vref VREF VSS 45f

.ends eldstep_ldo
