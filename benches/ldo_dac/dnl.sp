ldo_dac static levels over the 16 codes, the DAC alone
.csparam supply={vdd}

* SUPPLY AND REFERENCE
vin vin 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 100
cref vref 0 10p

* CONTROLS
vseg1 seg1_source 0 0
rseg1 seg1_source seg1 1k
vseg0 seg0_source 0 0
rseg0 seg0_source seg0 1k
vtap1 tap1_source 0 0
rtap1 tap1_source tap1 1k
vtap0 tap0_source 0 0
rtap0 tap0_source tap0 1k
vhold hold_source 0 0
rhold hold_source hold 1k

xdac vin 0 vref seg1 seg0 tap1 tap0 hold dac_out ldo_dac
* mux and EA input
cout dac_out 0 0.3p

.control
let iref_max = 0
let iref_min = 1
let rref_min = 1e12

* CODES IN GRAY ORDER
* Each code's values are copied to the constant plot before its op plot is destroyed.
echo "code level" > dac_levels.dat
let k = 0
while k < 16
  let b3 = floor(k / 8)
  let b2 = floor(k / 4) - 2 * floor(k / 8)
  let b1 = floor(k / 2) - 2 * floor(k / 4)
  let b0 = k - 2 * floor(k / 2)
  let s1 = b3 * supply
  let s0 = abs(b3 - b2) * supply
  let t1 = abs(abs(abs(b2 - b1) - b3) - abs(b3 - b2)) * supply
  let t0 = abs(b1 - b0) * supply
  alter vseg1 dc = $&s1
  alter vseg0 dc = $&s0
  alter vtap1 dc = $&t1
  alter vtap0 dc = $&t0
  op
  let level = v(dac_out)
  let iref = -i(vref)
  let rref = v(vref) / iref
  setplot const
  echo "$&k $&op1.level" >> dac_levels.dat
  if op1.iref > iref_max
    let iref_max = op1.iref
  end
  if op1.iref < iref_min
    let iref_min = op1.iref
  end
  if op1.rref < rref_min
    let rref_min = op1.rref
  end
  destroy op1
  let k = k + 1
end

* FOOT SWITCH OPEN
alter vhold dc = $&supply
op
let iref = -i(vref)
setplot const
let iref_hold = op1.iref
destroy op1

* VREF LOAD
let iref_max_ua = 1e6 * iref_max
let iref_min_ua = 1e6 * iref_min
let rref_kohm = 1e-3 * rref_min
let iref_hold_na = 1e9 * iref_hold
echo "iref_max_ua = $&iref_max_ua"
echo "iref_min_ua = $&iref_min_ua"
echo "rref_kohm = $&rref_kohm"
echo "iref_hold_na = $&iref_hold_na"
.endc
.end
