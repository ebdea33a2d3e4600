eldstep_ldo input current with EN low
.include ../spice/eldstep_ldo.spice

* SUPPLY, REFERENCE AND ISLAND
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p
rload vout 0 {1.2/iload}
cload vout 0 1n

* The island starts charged, as it is when EN drops after a burst.
.ic v(vout)=1.2

* SEQUENCER IN RESET
ven en_source 0 0
ren en_source en 1k
vseg1 seg1_source 0 0
rseg1 seg1_source seg1 1k
vseg0 seg0_source 0 0
rseg0 seg0_source seg0 1k
vtap1 tap1_source 0 0
rtap1 tap1_source tap1 1k
vtap0 tap0_source 0 0
rtap0 tap0_source tap0 1k
vhold hold_source 0 {vdd}
rhold hold_source hold 1k
vref_sel ref_sel_source 0 0
rref_sel ref_sel_source ref_sel 1k
vpark park_source 0 0
rpark park_source park 1k
vbleed bleed_source 0 0
rbleed bleed_source bleed 1k

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

* Gear integration, because trapezoidal rings on idle logic nodes and drifts the supply current.
.options method=gear

.control
save v(vout) i(vsupply)
tran 10n 50u

* MEASURES
* The island discharges through the load within a few us, so the last 10 us are settled.
let supply_current = 1e30
let vout_settled = 1e30
let vout_start = 1e30
meas tran supply_current avg i(vsupply) from=40u to=50u
meas tran vout_settled avg v(vout) from=40u to=50u
meas tran vout_start find v(vout) at=0
if supply_current > 1e29 or vout_settled > 1e29 or vout_start > 1e29
  echo "error: a measure failed"
  quit 1
end
if vout_start < 1.1
  echo "error: the island did not start charged"
  quit 1
end

* FIGURES
let iin_off_ua = -1e6 * supply_current
let vout_off_mv = 1000 * vout_settled
echo "iin_off_ua = $&iin_off_ua"
echo "vout_off_mv = $&vout_off_mv"
.endc
.end
