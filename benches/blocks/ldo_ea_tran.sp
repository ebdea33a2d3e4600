ldo_ea power-down, start-up from ib and slew as a follower

* SUPPLY AND BIAS
* ib is zero until 2 us, as while EN is low, then rises in 100 ns.
vin vin 0 {vdd}
iib vin ib pwl(0 0 2u 0 2.1u 2.5u)

* FOLLOWER
* ref is the inverting input, so tying it to out makes a unity-gain buffer
* of fb. fb steps 0.6 V to 0.35 V and back to show both slew directions.
vfb fb 0 pwl(0 0.6 20u 0.6 20.01u 0.35 30u 0.35 30.01u 0.6)
xdut vin 0 out fb out ib ldo_ea
cmiller out vout 12p
vvout vout 0 1.2
cgate out 0 3p

.control
tran 5n 40u
let iin = -i(vin)
meas tran iq_off avg iin from=1u to=2u
meas tran iq_on avg iin from=18u to=20u
let iq_off_na = iq_off*1e9
let iq_ua = iq_on*1e6
echo "iq_off_na = $&iq_off_na"
echo "iq_ua = $&iq_ua"

* start-up: out within 5 mV of fb after ib turns on
let err = abs(v(out) - v(fb))
meas tran t_settle when err=0.005 fall=last from=2u to=20u
meas tran out_before find v(out) at=2u
meas tran out_min min v(out) from=2u to=20u
meas tran out_max max v(out) from=2u to=20u
let start_us = (t_settle - 2e-6)*1e6
echo "start_us = $&start_us"
echo "out_before_start_v = $&out_before"
echo "start_out_min_v = $&out_min"
echo "start_out_max_v = $&out_max"

* slew over the first 100 mV of each edge, where the pair is fully steered,
* and the current it implies in 15 pF
meas tran t_fall_a when v(out)=0.57 fall=1 from=20u
meas tran t_fall_b when v(out)=0.47 fall=1 from=20u
meas tran t_rise_a when v(out)=0.38 rise=1 from=30u
meas tran t_rise_b when v(out)=0.48 rise=1 from=30u
let slew_fall = 0.1/(t_fall_b - t_fall_a)
let slew_rise = 0.1/(t_rise_b - t_rise_a)
let slew_fall_v_per_us = slew_fall*1e-6
let slew_rise_v_per_us = slew_rise*1e-6
let isink_slew_ua = slew_fall*15e-12*1e6
let isource_slew_ua = slew_rise*15e-12*1e6
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "isink_slew_ua = $&isink_slew_ua"
echo "isource_slew_ua = $&isource_slew_ua"
.endc
.end
