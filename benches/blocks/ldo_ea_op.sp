ldo_ea operating points in the regulator, NM and SS codes 0 and 15
.include ../../spice/eldstep_ldo.spice
.csparam supply={vdd}

* SUPPLY, REFERENCE AND ISLAND
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p
rload vout 0 240
cload vout 0 1n

* CONTROLS, CODE 0 IN SS
ven en 0 {vdd}
vseg1 seg1 0 0
vseg0 seg0 0 0
vtap1 tap1 0 0
vtap0 tap0 0 0
vhold hold 0 0
vref_sel ref_sel 0 0
vpark park 0 0
vbleed bleed 0 {vdd}

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

.control
let worst_mv = 1e3
let four_ut = 4 * 8.617e-5 * ($temp + 273.15)
* instance and the device inside the kit's subcircuit
set devices = ( xmp_tail.msky130_fd_pr__pfet_01v8 xmp_ref.msky130_fd_pr__pfet_01v8
+ xmp_fb.msky130_fd_pr__pfet_01v8 xmp_mf.msky130_fd_pr__pfet_01v8 xmp_mr.msky130_fd_pr__pfet_01v8
+ xmp_cf.msky130_fd_pr__pfet_01v8 xmp_cr.msky130_fd_pr__pfet_01v8 xmn_sr.msky130_fd_pr__nfet_01v8
+ xmn_sf.msky130_fd_pr__nfet_01v8 xmn_cr.msky130_fd_pr__nfet_01v8 xmn_cf.msky130_fd_pr__nfet_01v8 )

* states 0, 1 and 2: SS code 0 with the bleeder, SS code 15, NM
foreach state 0 1 2
  if $state = 1
    alter vseg1 dc = $&supply
    alter vtap1 dc = $&supply
    alter vbleed dc = 0
  end
  if $state = 2
    alter vref_sel dc = $&supply
  end
  op
  let vout_v = v(vout)
  let out_v = v(xdut.xloop.gate)
  let tail_v = v(xdut.xloop.xea.tail)
  let fold_v = v(xdut.xloop.xea.fold_r)
  echo "state $state: vout $&vout_v V, out $&out_v V, tail $&tail_v V, fold_r $&fold_v V"
  foreach dev $devices
    set base = "m.xdut.xloop.xea.{$dev}"
    let vds = abs(@{$base}[vds])
    let vdsat = abs(@{$base}[vdsat])
    let id_ua = 1e6 * abs(@{$base}[id])
    let margin_mv = 1e3 * (vds - four_ut)
    echo "state $state $dev: id $&id_ua uA, vds $&vds V, vdsat $&vdsat V, vds less 4 UT $&margin_mv mV"
    if margin_mv < worst_mv
      let worst_mv = margin_mv
    end
  end
end
echo "sat_margin_mv = $&worst_mv"
.endc
.end
