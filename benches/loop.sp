eldstep_ldo loop gain by Tian's injection at the feedback input
.include ../spice/eldstep_ldo.spice
.csparam supply={vdd}

* SUPPLY, REFERENCE AND ISLAND
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p
rload vout 0 {1.2/iload}
cload vout 0 1n

* STATIC CONTROLS
ven en_source 0 {vdd}
ren en_source en 1k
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
vref_sel ref_sel_source 0 {vdd}
rref_sel ref_sel_source ref_sel 1k
vpark park_source 0 0
rpark park_source park 1k
vbleed bleed_source 0 0
rbleed bleed_source bleed 1k

* REGULATOR, WITH THE FEEDBACK NET BROKEN FOR THE PROBE
xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok fb_ea fb_divider eldstep_ldo_loop

* TIAN PROBE
vinject fb_ea fb_divider dc 0 ac 1
iinject 0 fb_divider dc 0 ac 0

.control
* Each state: voltage injection, then current injection at the same operating point. The
* probe's two ratios go to loop_STATE.dat, and benches/post/figures.py forms the loop gain.
* Tv = -v(fb_divider) / v(fb_ea), Ti = (1 - ir) / ir, ir = -i(vinject), the injected current
* that flows on into the EA side.
set wr_singlescale
set wr_vecnames
option numdgt=8
* States: NM, then SS at codes 0, 1 and 3 with the bleeder and code 9 without it, as the
* sequencer runs them. Codes 1 and 9 take the reference from Y taps of 450 to 600 kOhm.
let state = 0
while state < 5
  if state = 0
    set table_name = loop_nm.dat
    set vout_name = nm_vout_v
  end
  if state = 1
    alter vref_sel dc = 0
    alter vbleed dc = supply
    set table_name = loop_ss0.dat
    set vout_name = ss0_vout_v
  end
  if state = 2
    alter vtap0 dc = supply
    set table_name = loop_ss1.dat
    set vout_name = ss1_vout_v
  end
  if state = 3
    alter vtap0 dc = 0
    alter vtap1 dc = supply
    set table_name = loop_ss3.dat
    set vout_name = ss3_vout_v
  end
  if state = 4
    alter vseg1 dc = supply
    alter vseg0 dc = supply
    alter vtap1 dc = 0
    alter vtap0 dc = supply
    alter vbleed dc = 0
    set table_name = loop_ss9.dat
    set vout_name = ss9_vout_v
  end
  op
  let vout_op = v(vout)
  echo "$vout_name = $&vout_op"
  * NM small-signal parameters
  if state = 0
    let gm_pass = 8 * @m.xdut.xpass.xpass1.msky130_fd_pr__pfet_01v8[gm]
    let c_gate = 8 * @m.xdut.xpass.xpass1.msky130_fd_pr__pfet_01v8[cgg] + 60f
    let gm_pass_ms = gm_pass * 1e3
    let c_gate_pf = c_gate * 1e12
    let gm_buffer_us = @m.xdut.xpass.xbuf_cg.msky130_fd_pr__nfet_01v8[gm] * 1e6
    let buffer_ua = @m.xdut.xpass.xbuf_cg.msky130_fd_pr__nfet_01v8[id] * 1e6
    let gm_pair_us = @m.xdut.xea.xmp_fb.msky130_fd_pr__pfet_01v8[gm] * 1e6
    echo "gm_pass_ms = $&gm_pass_ms"
    echo "c_gate_pf = $&c_gate_pf"
    echo "gm_buffer_us = $&gm_buffer_us"
    echo "buffer_ua = $&buffer_ua"
    echo "gm_pair_us = $&gm_pair_us"
  end
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 20 10 100meg
  let tv = -v(fb_divider) / v(fb_ea)
  set voltage_plot = $curplot
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 20 10 100meg
  let tv = {$voltage_plot}.tv
  let ir = -i(vinject)
  let ti = (1 - ir) / ir
  wrdata $table_name tv ti
  let state = state + 1
end
.endc
.end
