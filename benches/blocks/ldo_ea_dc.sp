ldo_ea open-loop gain, transconductance, current, swing and output drive

* SUPPLY AND BIAS
vin vin 0 {vdd}
iib vin ib 2.5u
vref ref 0 0.6

* LOADED AMPLIFIER
* vdiff sets fb - ref. A DC sweep of vdiff gives the transfer curve, and the
* AC runs sit at the vdiff that puts out at 0.9 V.
vdiff fb ref dc 0 ac 1
xdut vin 0 ref fb out ib ldo_ea
cmiller out vout 12p
vvout vout 0 1.2
cgate out 0 3p

* TRANSCONDUCTANCE COPY
* Same inputs through a buffer, so fb sees one gate only, output held at
* 0.9 V, AC output current read in vhold.
vin_gm vin_gm 0 {vdd}
iib_gm vin_gm ib_gm 2.5u
efb_gm fb_gm 0 fb 0 1
xgm vin_gm 0 ref fb_gm out_gm ib_gm ldo_ea
vhold out_gm 0 0.9

* OUTPUT DRIVE COPY
* fb_drv 0.2 V above or below ref steers the whole tail to one side.
vin_drv vin_drv 0 {vdd}
iib_drv vin_drv ib_drv 2.5u
vfb_drv fb_drv 0 0.8
xdrv vin_drv 0 ref fb_drv out_drv ib_drv ldo_ea
vdrv out_drv 0 0.9

.control

* transfer curve, coarse to find the offset, then fine around it
dc vdiff -30m 30m 0.5m
let vd = v(fb) - v(ref)
meas dc offset_coarse find vd when v(out)=0.9
let sweep_lo = offset_coarse - 2.5m
let sweep_hi = offset_coarse + 2.5m
set sweep_lo_s = "$&sweep_lo"
set sweep_hi_s = "$&sweep_hi"
dc vdiff $sweep_lo_s $sweep_hi_s 5u
let vin_v = v(vin)[0]
let vhi = vin_v - 0.15
set vhi_s = "$&vhi"
let gain = deriv(v(out))
let vd = v(fb) - v(ref)
meas dc offset_v find vd when v(out)=0.9
meas dc gain_dc find gain when v(out)=0.9
meas dc gain_lo find gain when v(out)=0.35
meas dc gain_hi find gain when v(out)=$vhi_s
meas dc out_lo find v(out) when gain=100 cross=1
meas dc out_hi find v(out) when gain=100 cross=last
let offset_mv = offset_v*1e3
let gain_dc_db = db(gain_dc)
let gain_lo_db = db(gain_lo)
let gain_hi_db = db(gain_hi)
let swing_lo_v = out_lo
let swing_hi_v = out_hi
let swing_hi_below_vin_v = vin_v - out_hi
set offset_s = "$&offset_v"
echo "offset_mv = $&offset_mv"
echo "gain_dc_db = $&gain_dc_db"
echo "gain_lo_db = $&gain_lo_db"
echo "gain_hi_db = $&gain_hi_db"
echo "swing_lo_v = $&swing_lo_v"
echo "swing_hi_v = $&swing_hi_v"
echo "swing_hi_below_vin_v = $&swing_hi_below_vin_v"

* operating point and open-loop response at out = 0.9 V
alter vdiff dc = $offset_s
op
let iq_ua = -i(vin)*1e6
let iq_own_ua = iq_ua - 2.5
let out_op_v = v(out)
let vtail_v = v(xdut.tail)
let vfold_v = v(xdut.fold_r)
echo "iq_ua = $&iq_ua"
echo "iq_own_ua = $&iq_own_ua"
echo "out_op_v = $&out_op_v"
echo "vtail_v = $&vtail_v"
echo "vfold_v = $&vfold_v"
ac dec 20 0.1 100meg
let gain = db(v(out))
let gm_ac = mag(i(vhold))
let cin = abs(imag(i(vdiff)))/(2*pi*frequency)
meas ac gain0 find gain at=0.1
meas ac gm0 find gm_ac at=0.1
meas ac ugf0 when gain=0
meas ac cin0 find cin at=1e6
let phase = 180/pi*cph(v(out))
meas ac phase0 find phase when gain=0
let gain_db = gain0
let gm1_us = gm0*1e6
let ugf_mhz = ugf0*1e-6
let cin_fb_pf = cin0*1e12
let phase_margin_deg = 180 + phase0
echo "gain_db = $&gain_db"
echo "gm1_us = $&gm1_us"
echo "ugf_mhz = $&ugf_mhz"
echo "cin_fb_pf = $&cin_fb_pf"
echo "phase_margin_deg = $&phase_margin_deg"

* output current with the pair fully steered, worst over the output range
set isrc = 1e3
set isnk = 1e3
foreach vo 0.35 0.9 $vhi_s
  alter vdrv dc = $vo
  alter vfb_drv dc = 0.8
  op
  let i1 = i(vdrv)*1e6
  if i1 < $isrc
    set isrc = "$&i1"
  end
  alter vfb_drv dc = 0.4
  op
  let i2 = -i(vdrv)*1e6
  if i2 < $isnk
    set isnk = "$&i2"
  end
end
echo "isource_ua = $isrc"
echo "isink_ua = $isnk"
.endc
.end
