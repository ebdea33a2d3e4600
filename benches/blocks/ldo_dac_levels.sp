DAC and mux static levels, every code
.csparam supply={vdd}

* SUPPLIES AND REFERENCE
vin vin 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 100
cref vref 0 10p

* CONTROLS
vseg1 seg1 0 0
vseg0 seg0 0 0
vtap1 tap1 0 0
vtap0 tap0 0 0
vhold hold 0 0
vrefsel ref_sel 0 0

xdac vin 0 vref seg1 seg0 tap1 tap0 hold dac_out ldo_dac
xmux vin 0 vref dac_out hold ref_sel ref_ea ldo_mux
* EA input and wiring
cload ref_ea 0 0.3p

.control
let worst_mv = 0
let iref_min = 1
let iref_max = 0
let levels = vector(16)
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
  let level = v(ref_ea)
  let iref = -i(vref)
  let levels[k] = level
  let err_mv = 1000 * abs(level - (k + 1) * 0.6 / 16)
  echo "code $&k: ref_ea = $&level V, error $&err_mv mV, VREF current $&iref A"
  if err_mv > worst_mv
    let worst_mv = err_mv
  end
  if iref < iref_min
    let iref_min = iref
  end
  if iref > iref_max
    let iref_max = iref
  end
  destroy op1
  let k = k + 1
end
let iref_ua = 1e6 * iref_max
let iref_spread_na = 1e9 * (iref_max - iref_min)
let rref_kohm = 1e-3 * 0.6 / iref_max

* SD held: the string foot opens
alter vhold dc = $&supply
op
let iref_hold_na = -1e9 * i(vref)
echo "dac_error_mv = $&worst_mv"
echo "iref_ua = $&iref_ua"
echo "iref_spread_na = $&iref_spread_na"
echo "rref_kohm = $&rref_kohm"
echo "iref_hold_na = $&iref_hold_na"
.endc
.end
