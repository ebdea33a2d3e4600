* ldo_bias start-up from EN and from a slow VIN ramp

* DEAD START FROM EN
vsupply supply 0 {vdd}
rsupply supply vin 0.5
venable enable_drive 0 pulse(0 {vdd} 5u 2n 2n 1 2)
renable enable_drive en 1k
xbias vin 0 en ib_ea ib_pass bias_ok ldo_bias
vea ib_ea ea_diode 0
xea_diode ea_diode ea_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_diode ib_pass ib_pass 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VIN RAMP WITH EN HIGH
vramp ramp_supply 0 pwl(0 0 100u {vdd})
rramp ramp_supply vin_ramp 0.5
renable_ramp vin_ramp en_ramp 1k
xbias_ramp vin_ramp 0 en_ramp ib_ea_ramp ib_pass_ramp bias_ok_ramp ldo_bias
vea_ramp ib_ea_ramp ea_diode_ramp 0
xea_diode_ramp ea_diode_ramp ea_diode_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_diode_ramp ib_pass_ramp ib_pass_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gear integration is used because trapezoidal rings on the idle logic nodes and shows a slow false drift in the supply current.
.options method=gear

.control
save v(vin) v(en) v(bias_ok) i(vsupply) i(vea) v(bias_ok_ramp) i(vea_ramp)
tran 2n 120u 0 10n

* MEASURES
* Measures start from a value they cannot return, to catch a failure below.
let vin_level = 1e30
let en_cross = 1e30
let off_current = 1e30
let ea_current = 1e30
let supply_current = 1e30
let ok_delay = 1e30
let ramp_ea_current = 1e30
let ramp_ok_level = 1e30
meas tran vin_level find v(vin) at=4u
meas tran off_current find i(vsupply) at=4.9u
meas tran ea_current find i(vea) at=15u
meas tran supply_current find i(vsupply) at=15u
meas tran ramp_ea_current find i(vea_ramp) at=120u
meas tran ramp_ok_level find v(bias_ok_ramp) at=120u
if vin_level > 1e29
  echo "error: no VIN level"
  quit 1
end
let half = vin_level / 2
meas tran en_cross when v(en)=$&half rise=1
meas tran ok_delay trig v(en) val=$&half rise=1 targ v(bias_ok) val=$&half rise=1
if en_cross > 1e29 or off_current > 1e29 or ea_current > 1e29 or supply_current > 1e29 or ok_delay > 1e29 or ramp_ea_current > 1e29 or ramp_ok_level > 1e29
  echo "error: a measure failed"
  quit 1
end
if ea_current < 0.5u
  echo "error: the bias did not start from EN"
  quit 1
end

* SETTLING
* Settling is the last sample outside the 10% band, which counts an overshoot.
let outside = abs(i(vea) - ea_current) gt 0.1 * ea_current
let window = (time gt en_cross) and (time le 15u)
let last_outside = vecmax(time * outside * window)

* FIGURES
let start_us = (last_outside - en_cross) * 1e6
let iout_ua = ea_current * 1e6
let iq_ua = -supply_current * 1e6
let off_na = -off_current * 1e9
let bias_ok_us = ok_delay * 1e6
let ramp_iout_ua = ramp_ea_current * 1e6
let ramp_bias_ok = ramp_ok_level gt half
echo "start_us = $&start_us"
echo "iout_ua = $&iout_ua"
echo "iq_ua = $&iq_ua"
echo "off_na = $&off_na"
echo "bias_ok_us = $&bias_ok_us"
echo "ramp_iout_ua = $&ramp_iout_ua"
echo "ramp_bias_ok = $&ramp_bias_ok"
.endc
.end
