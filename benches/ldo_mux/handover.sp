ldo_mux handover from the last DAC code to VREF

* SUPPLY AND REFERENCE
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p

* DAC OUTPUT AT CODE 15
* Code 15 is VREF itself seen through four 1 um transmission gates. Its output
* impedance came from an ngspice .ac run of spice/ldo_dac.spice alone at code 15
* (seg1 and tap1 high, seg0, tap0 and hold low, VREF behind 100 Ohm and 10 pF)
* with a 1 A AC current into dac_out: |v(dac_out)| at 1 kHz gave 6.9 kOhm at tt,
* 25.3 kOhm at ss_1v62_0c, 23.6 kOhm at ss_1v62_85c and 4.3 kOhm at ff_1v98_85c,
* and Im(1/Z)/omega at 10 MHz gave 8 to 13 fF. The slowest figure is used at every
* corner, because a weaker source lets the switching charge move ref_ea further.
rdac vref dac_out 25.3k
cdac dac_out 0 10f

* SEQUENCER CONTROLS
vhold hold_source 0 0
rhold hold_source hold 1k
chold hold 0 20f
vselect select_source 0 pwl(0 0 200n 0 202n {vdd})
rselect select_source ref_sel 1k
cselect ref_sel 0 20f

xmux vin 0 vref dac_out hold ref_sel ref_ea ldo_mux

* EA INPUT
* the input pair's gate (under 0.25 pF) plus 30 fF of wiring
cea ref_ea 0 0.28p

.control
save v(vin) v(ref_ea) v(ref_sel) v(xmux.dac_on) v(dac_out) v(vref)
tran 0.05n 700n 0 0.05n

* MEASURES
* Measures start from a value they cannot return, to catch a failure below.
let before = 1e30
let highest = 1e30
let lowest = 1e30
let select_end = 1e30
let enable_end = 1e30
meas tran before find v(ref_ea) at=199n
meas tran highest max v(ref_ea) from=199n to=700n
meas tran lowest min v(ref_ea) from=199n to=700n
meas tran select_end find v(ref_sel) at=700n
meas tran enable_end find v(xmux.dac_on) at=700n
if before > 1e29 or highest > 1e29 or lowest > 1e29 or select_end > 1e29 or enable_end > 1e29
  echo "error: a measure failed"
  quit 1
end
let supply = v(vin)[0]
if select_end < 0.9 * supply or enable_end > 0.1 * supply
  echo "error: the mux did not hand over to VREF"
  quit 1
end
if before < 0.55 or before > 0.65
  echo "error: ref_ea is not at VREF before the handover"
  quit 1
end

let rise_mv = 1000 * (highest - before)
let fall_mv = 1000 * (before - lowest)
let step_mv = rise_mv
if fall_mv > rise_mv
  let step_mv = fall_mv
end
echo "ref_ea before the handover: $&before V, rise $&rise_mv mV, fall $&fall_mv mV"
echo "step_mv = $&step_mv"
.endc
.end
