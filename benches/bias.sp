* ldo_bias start-up from EN and from a slow VIN ramp, loaded by the EA and the pass block

* DEAD START FROM EN, THEN A SHORT EN LOW
* The EA and the pass block are held as in SD held (hold high, park, bleed and the EA's ref low).
* EN then drops for 1 us, in which the EA's tail falls to about a tenth of final.
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vbias_supply vin bias_vin 0
venable enable_drive 0 pwl(0 0 5u 0 5.002u {vdd} 25u {vdd} 25.002u 0 26u 0 26.002u {vdd})
renable enable_drive en 1k
xbias bias_vin 0 en ib_ea ib_pass bias_ok ldo_bias
vea ib_ea ea_bias 0
cw_ib_ea ea_bias 0 30f
cw_ib_pass ib_pass 0 45f
xea vin 0 ea_ref fb gate ea_bias ldo_ea
xpass vin 0 vout gate fb ib_pass hold park bleed ldo_pass
rload vout 0 240
cload vout 0 1n
vref_hold ref_drive 0 0
rref_hold ref_drive ea_ref 1k
vhold hold_drive 0 {vdd}
rhold hold_drive hold 1k
vpark park_drive 0 0
rpark park_drive park 1k
vbleed bleed_drive 0 0
rbleed bleed_drive bleed 1k

* VIN RAMP WITH EN HIGH
vramp ramp_supply 0 pwl(0 0 100u {vdd})
rramp ramp_supply vin_ramp 0.5
renable_ramp vin_ramp en_ramp 1k
xbias_ramp vin_ramp 0 en_ramp ib_ea_ramp ib_pass_ramp bias_ok_ramp ldo_bias
vea_ramp ib_ea_ramp ea_bias_ramp 0
cw_ib_ea_ramp ea_bias_ramp 0 30f
cw_ib_pass_ramp ib_pass_ramp 0 45f
xea_ramp vin_ramp 0 ea_ref_ramp fb_ramp gate_ramp ea_bias_ramp ldo_ea
xpass_ramp vin_ramp 0 vout_ramp gate_ramp fb_ramp ib_pass_ramp hold_ramp park_ramp bleed_ramp ldo_pass
rload_ramp vout_ramp 0 240
cload_ramp vout_ramp 0 1n
rref_hold_ramp ea_ref_ramp 0 1k
rhold_ramp vin_ramp hold_ramp 1k
rpark_ramp park_ramp 0 1k
rbleed_ramp bleed_ramp 0 1k

* Gear integration is used because trapezoidal rings on the idle logic nodes and shows a slow false drift in the supply current.
.options method=gear

.control
save v(vin) v(en) v(bias_ok) i(vbias_supply) i(vea) v(bias_ok_ramp) i(vea_ramp)
save @m.xea.xmp_tail.msky130_fd_pr__pfet_01v8[id]
tran 2n 120u 0 10n

* MEASURES
* Measures start from a value they cannot return, to catch a failure below.
let tail_current = abs(@m.xea.xmp_tail.msky130_fd_pr__pfet_01v8[id])
let vin_level = 1e30
let en_cross = 1e30
let off_current = 1e30
let ea_current = 1e30
let tail_final = 1e30
let supply_current = 1e30
let ok_delay = 1e30
let ok_cross = 1e30
let tail_at_ok = 1e30
let ramp_ea_current = 1e30
let ramp_ok_level = 1e30
let reentry_en_cross = 1e30
let reentry_ok_cross = 1e30
let reentry_tail_at_ok = 1e30
meas tran vin_level find v(vin) at=4u
meas tran off_current find i(vbias_supply) at=4.9u
meas tran ea_current find i(vea) at=20u
meas tran tail_final find tail_current at=20u
meas tran supply_current find i(vbias_supply) at=20u
meas tran ramp_ea_current find i(vea_ramp) at=120u
meas tran ramp_ok_level find v(bias_ok_ramp) at=120u
if vin_level > 1e29
  echo "error: no VIN level"
  quit 1
end
let half = vin_level / 2
meas tran en_cross when v(en)=$&half rise=1
meas tran ok_cross when v(bias_ok)=$&half rise=1
meas tran ok_delay trig v(en) val=$&half rise=1 targ v(bias_ok) val=$&half rise=1
meas tran reentry_en_cross when v(en)=$&half rise=2
meas tran reentry_ok_cross when v(bias_ok)=$&half rise=2
if ok_cross < 1e29
  meas tran tail_at_ok find tail_current at=$&ok_cross
end
if reentry_ok_cross < 1e29
  meas tran reentry_tail_at_ok find tail_current at=$&reentry_ok_cross
end
if en_cross > 1e29 or off_current > 1e29 or ea_current > 1e29 or tail_final > 1e29 or supply_current > 1e29 or ok_delay > 1e29 or tail_at_ok > 1e29 or ramp_ea_current > 1e29 or ramp_ok_level > 1e29 or reentry_en_cross > 1e29 or reentry_tail_at_ok > 1e29
  echo "error: a measure failed"
  quit 1
end
if reentry_ok_cross < reentry_en_cross
  echo "error: bias_ok rose twice from the dead start"
  quit 1
end
if ea_current < 0.5u or tail_final < 1u
  echo "error: the bias did not start from EN"
  quit 1
end

* SETTLING
* Settling is the last sample outside the 10% band, which counts an overshoot.
let outside = abs(tail_current - tail_final) gt 0.1 * tail_final
let window = (time gt en_cross) and (time le 20u)
let last_outside = vecmax(time * outside * window)
if last_outside <= en_cross
  echo "error: the EA's tail was never outside the band"
  quit 1
end

* FIGURES
let start_us = (last_outside - en_cross) * 1e6
let bias_ok_us = ok_delay * 1e6
let tail_ua = tail_final * 1e6
let tail_at_ok_ua = tail_at_ok * 1e6
let tail_at_ok_pct = 100 * tail_at_ok / tail_final
let ok_after_start_us = bias_ok_us - start_us
let reentry_ok_us = (reentry_ok_cross - reentry_en_cross) * 1e6
let reentry_tail_at_ok_pct = 100 * reentry_tail_at_ok / tail_final
let iout_ua = ea_current * 1e6
let iq_ua = supply_current * 1e6
let off_na = off_current * 1e9
let ramp_iout_ua = ramp_ea_current * 1e6
let ramp_bias_ok = ramp_ok_level gt half
echo "start_us = $&start_us"
echo "bias_ok_us = $&bias_ok_us"
echo "tail_ua = $&tail_ua"
echo "tail_at_ok_ua = $&tail_at_ok_ua"
echo "tail_at_ok_pct = $&tail_at_ok_pct"
echo "ok_after_start_us = $&ok_after_start_us"
echo "reentry_ok_us = $&reentry_ok_us"
echo "reentry_tail_at_ok_pct = $&reentry_tail_at_ok_pct"
echo "iout_ua = $&iout_ua"
echo "iq_ua = $&iq_ua"
echo "off_na = $&off_na"
echo "ramp_iout_ua = $&ramp_iout_ua"
echo "ramp_bias_ok = $&ramp_bias_ok"
.endc
.end
