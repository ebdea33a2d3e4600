* ldo_bias output current against VIN and output voltage

* SUPPLY STEPS
* VIN starts at the corner's level, then holds 1.62 V and 1.98 V for 8 us each. EN follows VIN, because a high EN below VIN leaks into the mirror gate.
vsupply supply 0 pwl(0 0 1u {vdd} 10u {vdd} 12u 1.62 20u 1.62 22u 1.98 30u 1.98)
rsupply supply vin 0.5
venable enable_drive 0 pwl(0 0 2u 0 2.002u {vdd} 10u {vdd} 12u 1.62 20u 1.62 22u 1.98 30u 1.98)
renable enable_drive en 1k

* LOADS
* ib_pass sits at about the diode voltage, then at 0.9 V for the second half of the 1.62 V step.
xbias vin 0 en ib_ea ib_pass bias_ok ldo_bias
vea ib_ea ea_diode 0
xea_diode ea_diode ea_diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpass ib_pass 0 pwl(0 0.7 16u 0.7 16.2u 0.9 30u 0.9)

.options method=gear

.control
save i(vea) i(vpass) v(vin)
tran 5n 30u 0 20n

* MEASURES
let ea_nominal = 1e30
let ea_low = 1e30
let ea_high = 1e30
let pass_diode_level = 1e30
let pass_held = 1e30
meas tran ea_nominal find i(vea) at=10u
meas tran ea_low find i(vea) at=20u
meas tran ea_high find i(vea) at=30u
meas tran pass_diode_level find i(vpass) at=16u
meas tran pass_held find i(vpass) at=20u
if ea_nominal > 1e29 or ea_low > 1e29 or ea_high > 1e29 or pass_diode_level > 1e29 or pass_held > 1e29
  echo "error: a measure failed"
  quit 1
end
if ea_nominal < 0.5u
  echo "error: the bias did not start"
  quit 1
end

* FIGURES
let iout_ua = ea_nominal * 1e6
let iout_1v62_ua = ea_low * 1e6
let iout_1v98_ua = ea_high * 1e6
let line_pct = 100 * (ea_high - ea_low) / ea_nominal
let held_pct = 100 * (pass_held - pass_diode_level) / pass_diode_level
echo "iout_ua = $&iout_ua"
echo "iout_1v62_ua = $&iout_1v62_ua"
echo "iout_1v98_ua = $&iout_1v98_ua"
echo "line_pct = $&line_pct"
echo "held_pct = $&held_pct"
.endc
.end
