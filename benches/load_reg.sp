eldstep_ldo load regulation in NM between 0.5 and 5 mA
.include ../spice/eldstep_ldo.spice

* SUPPLY, REFERENCE AND ISLAND
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p
rload vout 0 2400
cload vout 0 1n

* NM, STATIC CONTROLS
ven en_source 0 {vdd}
ren en_source en 1k
vseg1 seg1_source 0 {vdd}
rseg1 seg1_source seg1 1k
vseg0 seg0_source 0 0
rseg0 seg0_source seg0 1k
vtap1 tap1_source 0 {vdd}
rtap1 tap1_source tap1 1k
vtap0 tap0_source 0 0
rtap0 tap0_source tap0 1k
vhold hold_source 0 0
rhold hold_source hold 1k
vref_sel ref_sel_source 0 {vdd}
rref_sel ref_sel_source ref_sel 1k
vpark park_source 0 0
rpark park_source park 1k
vbleed bleed_source 0 0
rbleed bleed_source bleed 1k

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

.options itl1=1000
.csparam supply={vdd}

.control
save v(vout) v(bias_ok)

* 0.5 MA
op
let vout_light = v(vout)
let ok_light = v(bias_ok)
set light_plot = $curplot

* 5 MA
alter rload resistance = 240
op
let vout_heavy = v(vout)
let ok_heavy = v(bias_ok)
let vout_light = {$light_plot}.vout_light
let ok_light = {$light_plot}.ok_light

* CHECKS
if ok_light < supply / 2 or ok_heavy < supply / 2
  echo "error: the bias is not up at one of the loads"
  quit 1
end
if vout_light < 1.1 or vout_light > 1.3 or vout_heavy < 1.1 or vout_heavy > 1.3
  echo "error: VOUT is out of regulation"
  quit 1
end

* FIGURES
* mV per mA equals volts per ampere, and the step is taken from the load's own currents
let current_step = vout_heavy / 240 - vout_light / 2400
let load_reg_mv_per_ma = (vout_light - vout_heavy) / current_step
echo "vout_0m5_v = $&vout_light"
echo "vout_5m_v = $&vout_heavy"
echo "load_reg_mv_per_ma = $&load_reg_mv_per_ma"
.endc
.end
