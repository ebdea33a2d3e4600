eldstep_ldo load step from 0.5 to 5 mA in 100 ns
.include ../spice/eldstep_ldo.spice

* SUPPLY AND REFERENCE
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p

* ISLAND
* The load conductance ramps from 0.5 mA to 5 mA at 1.2 V in 100 ns, starting at 20 us.
vramp ramp 0 pwl(0 0 20u 0 20.1u 1)
bload vout 0 i = v(vout) * (0.5m + 4.5m * v(ramp)) / 1.2
cload vout 0 1n

* NM FROM THE START, NO RAMP
ven en_source 0 pwl(0 0 0.2u 0 0.202u {vdd})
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

.control
save v(vout) v(ramp)
tran 5n 30u

* MEASURES
let vout_before = 1e30
let vout_min = 1e30
let vout_after = 1e30
meas tran vout_before avg v(vout) from=19u to=20u
meas tran vout_min min v(vout) from=20u to=30u
meas tran vout_after avg v(vout) from=29u to=30u
if vout_before > 1e29 or vout_min > 1e29 or vout_after > 1e29
  echo "error: a measure failed"
  quit 1
end

* FIGURES
let undershoot_mv = 1000 * (vout_before - vout_min)
let load_regulation_mv = 1000 * (vout_before - vout_after)
echo "undershoot_mv = $&undershoot_mv"
echo "load_regulation_mv = $&load_regulation_mv"
echo "vout_before_v = $&vout_before"

* CURVE
let iload = v(vout) * (0.5m + 4.5m * v(ramp)) / 1.2
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata load_step.dat v(vout) iload
.endc
.end
