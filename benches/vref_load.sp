eldstep_ldo VREF current in SD, SS and NM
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
* SD held to 10 us, SS at code 0 with the bleeder to 20 us, SS at code 15 (Gray 1010) to 30 us,
* then NM to 40 us.
ven en_source 0 {vdd}
ren en_source en 1k
vhold hold_source 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rhold hold_source hold 1k
vbleed bleed_source 0 pwl(0 0 10u 0 10.002u {vdd} 20u {vdd} 20.002u 0)
rbleed bleed_source bleed 1k
vseg1 seg1_source 0 pwl(0 0 20u 0 20.002u {vdd})
rseg1 seg1_source seg1 1k
vseg0 seg0_source 0 0
rseg0 seg0_source seg0 1k
vtap1 tap1_source 0 pwl(0 0 20u 0 20.002u {vdd})
rtap1 tap1_source tap1 1k
vtap0 tap0_source 0 0
rtap0 tap0_source tap0 1k
vref_sel ref_sel_source 0 pwl(0 0 30u 0 30.002u {vdd})
rref_sel ref_sel_source ref_sel 1k
vpark park_source 0 0
rpark park_source park 1k

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

* Gear integration, because trapezoidal rings on idle logic nodes and drifts the supply current.
.options method=gear

.control
save v(vout) i(vreference)
tran 10n 40u

* MEASURES
* Each state is averaged over its last 2 us.
let current_held = 1e30
let current_code0 = 1e30
let current_code15 = 1e30
let current_nm = 1e30
let vout_code0 = 1e30
let vout_nm = 1e30
meas tran current_held avg i(vreference) from=8u to=10u
meas tran current_code0 avg i(vreference) from=18u to=20u
meas tran current_code15 avg i(vreference) from=28u to=30u
meas tran current_nm avg i(vreference) from=38u to=40u
meas tran vout_code0 avg v(vout) from=18u to=20u
meas tran vout_nm avg v(vout) from=38u to=40u
if current_held > 1e29 or current_code0 > 1e29 or current_code15 > 1e29 or current_nm > 1e29 or vout_code0 > 1e29 or vout_nm > 1e29
  echo "error: a measure failed"
  quit 1
end

* CHECKS
if vout_code0 < 0.05 or vout_code0 > 0.1 or vout_nm < 1.1 or vout_nm > 1.3
  echo "error: VOUT did not reach code 0 or NM"
  quit 1
end

* FIGURES
let vref_ua_held = -1e6 * current_held
let vref_ua_code0 = -1e6 * current_code0
let vref_ua_code15 = -1e6 * current_code15
let vref_ua_nm = -1e6 * current_nm
let vref_ua_max = vref_ua_held
if vref_ua_code0 > vref_ua_max
  let vref_ua_max = vref_ua_code0
end
if vref_ua_code15 > vref_ua_max
  let vref_ua_max = vref_ua_code15
end
if vref_ua_nm > vref_ua_max
  let vref_ua_max = vref_ua_nm
end
echo "vref_ua_held = $&vref_ua_held"
echo "vref_ua_code0 = $&vref_ua_code0"
echo "vref_ua_code15 = $&vref_ua_code15"
echo "vref_ua_nm = $&vref_ua_nm"
echo "vref_ua_max = $&vref_ua_max"
.endc
.end
