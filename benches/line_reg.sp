eldstep_ldo line regulation in NM over the input range
.include ../spice/eldstep_ldo.spice

* SUPPLY, REFERENCE AND ISLAND
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p
rload vout 0 {1.2/iload}
cload vout 0 1n

* NM, STATIC CONTROLS
* The high controls hang on the supply source, so they follow VIN as the sequencer's outputs do.
ren vin_source en 1k
rseg1 vin_source seg1 1k
rseg0 seg0 0 1k
rtap1 vin_source tap1 1k
rtap0 tap0 0 1k
rhold hold 0 1k
rref_sel vin_source ref_sel 1k
rpark park 0 1k
rbleed bleed 0 1k

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

.options itl1=1000

.control
save v(vin) v(vout) v(bias_ok)

* 1.62 V
alter vsupply dc = 1.62
op
let vin_low = v(vin)
let vout_low = v(vout)
let ok_low = v(bias_ok)
set low_plot = $curplot

* 1.98 V
alter vsupply dc = 1.98
op
let vin_high = v(vin)
let vout_high = v(vout)
let ok_high = v(bias_ok)
let vin_low = {$low_plot}.vin_low
let vout_low = {$low_plot}.vout_low
let ok_low = {$low_plot}.ok_low

* CHECKS
if ok_low < vin_low / 2 or ok_high < vin_high / 2
  echo "error: the bias is not up at one end of the range"
  quit 1
end
if vout_low < 1.1 or vout_low > 1.3 or vout_high < 1.1 or vout_high > 1.3
  echo "error: VOUT is out of regulation"
  quit 1
end

* FIGURES
let line_reg_mv_per_v = 1000 * (vout_high - vout_low) / (vin_high - vin_low)
echo "vout_1v62_v = $&vout_low"
echo "vout_1v98_v = $&vout_high"
echo "line_reg_mv_per_v = $&line_reg_mv_per_v"
.endc
.end
