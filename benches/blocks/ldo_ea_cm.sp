ldo_ea gain and offset over the input common mode

* SUPPLY AND BIAS
vin vin 0 {vdd}
iib vin ib 2.5u
vref ref 0 0

* AMPLIFIER
* For each common mode a DC sweep of vdiff (fb - ref) gives the transfer
* curve, read at out = VIN/2.
vdiff fb ref dc 0
xdut vin 0 ref fb out ib ldo_ea
cgate out 0 3p

.control
set gain_min = 1e3
set gain_max = -1e3
set offset_min = 1e3
set offset_max = -1e3
set vcm = 0
while $vcm < 0.6501
  alter vref dc = $vcm
  dc vdiff -10m 10m 5u
  let half = v(vin)[0]/2
  set half_s = "$&half"
  let gain = db(deriv(v(out)))
  let vd = (v(fb) - v(ref))*1e3
  meas dc g find gain when v(out)=$half_s
  meas dc offset find vd when v(out)=$half_s
  echo "at $vcm V: gain $&g dB, offset $&offset mV"
  if g < $gain_min
    set gain_min = "$&g"
  end
  if g > $gain_max
    set gain_max = "$&g"
  end
  if offset < $offset_min
    set offset_min = "$&offset"
  end
  if offset > $offset_max
    set offset_max = "$&offset"
  end
  let next = $vcm + 0.025
  set vcm = "$&next"
end
let drop = $gain_max - $gain_min
echo "gain_cm_min_db = $gain_min"
echo "gain_cm_max_db = $gain_max"
echo "gain_cm_drop_db = $&drop"
echo "offset_cm_min_mv = $offset_min"
echo "offset_cm_max_mv = $offset_max"
.endc
.end
