eldstep_ldo dropout in NM at 5 mA
.include ../spice/eldstep_ldo.spice

* SUPPLY, REFERENCE AND ISLAND
* The load is a resistor, so at the dropout point, with VOUT 2% low, it carries about
* 2% less than the nominal 5 mA.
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
.csparam supply={vdd}

.control
save v(vin) v(vout) v(bias_ok)
dc vsupply $&supply 1.1 -0.005

* NOMINAL VIN
let vout_nominal = v(vout)[0]
let ok_nominal = v(bias_ok)[0]
if ok_nominal < supply / 2
  echo "error: the bias is not up"
  quit 1
end
if vout_nominal < 1.1 or vout_nominal > 1.3
  echo "error: VOUT is out of regulation at the nominal supply"
  quit 1
end

* 2% DROP
let vout_dropout = 0.98 * vout_nominal
let vin_at_dropout_v = 1e30
meas dc vin_at_dropout_v find v(vin) when v(vout)=$&vout_dropout cross=1
if vin_at_dropout_v > 1e29
  echo "error: VOUT did not fall 2% within the sweep"
  quit 1
end

* FIGURES
let dropout_mv = 1000 * (vin_at_dropout_v - vout_dropout)
echo "vout_nominal_v = $&vout_nominal"
echo "dropout_mv = $&dropout_mv"
.endc
.end
