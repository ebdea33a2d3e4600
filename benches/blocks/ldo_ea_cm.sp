ldo_ea gain and offset over the input common mode

* SUPPLY AND BIAS
vin vin 0 {vdd}
iib vin ib 2.5u
vref ref 0 0

* DC SERVO
* A lossy integrator holds out at VIN/2 while ref is swept. Its gain at
* 0.1 Hz is below 1e-5 of the amplifier's, and its reach is limited to
* 0.2 V so that Newton cannot wander off to a false solution.
vtgt tgt 0 {vdd/2}
bservo 0 nint i = 1e-3*(v(tgt)-v(out))
cint nint 0 1e6
rint nint 0 1e9
bfb fbdc 0 v = v(ref) + 0.2*tanh(5*v(nint))
vac fb fbdc dc 0 ac 1

* LOADED AMPLIFIER
xdut vin 0 ref fb out ib ldo_ea
cmiller out vout 12p
vvout vout 0 1.2
cgate out 0 3p

.control
* cm_points counts the common modes where the servo held out within 5 mV of
* its target, 27 when every point was good.
set points = 0
set gain_min = 1e3
set gain_max = -1e3
set offset_min = 1e3
set offset_max = -1e3
set vcm = 0
while $vcm < 0.6501
  alter vref dc = $vcm
  op
  let offset = (v(fb) - v(ref))*1e3
  let miss = abs(v(out) - v(tgt))
  set offset_s = "$&offset"
  set miss_s = "$&miss"
  ac lin 1 0.1 0.1
  let g = db(v(out)/(v(fb)-v(ref)))
  echo "at $vcm V: gain $&g dB, offset $offset_s mV, out off target by $miss_s V"
  if $miss_s < 0.005
    let count = $points + 1
    set points = "$&count"
    if g < $gain_min
      set gain_min = "$&g"
    end
    if g > $gain_max
      set gain_max = "$&g"
    end
    if $offset_s < $offset_min
      set offset_min = $offset_s
    end
    if $offset_s > $offset_max
      set offset_max = $offset_s
    end
  end
  let next = $vcm + 0.025
  set vcm = "$&next"
end
let drop = $gain_max - $gain_min
echo "cm_points = $points"
echo "gain_cm_min_db = $gain_min"
echo "gain_cm_max_db = $gain_max"
echo "gain_cm_drop_db = $&drop"
echo "offset_cm_min_mv = $offset_min"
echo "offset_cm_max_mv = $offset_max"
.endc
.end
