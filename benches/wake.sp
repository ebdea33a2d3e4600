eldstep_ldo wake from a dead bias
.include ../spice/eldstep_ldo.spice
.csparam load_current={iload}

* SUPPLY, REFERENCE AND ISLAND
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p
rload vout 0 {1.2/iload}
cload vout 0 1n

* TESTER INPUTS
ven en_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
ren en_source en 1k
cen en 0 20f
vclock clk_source 0 pulse(0 {vdd} 0 2n 2n 37.0625n 78.125n)
rclock clk_source clk 1k
cclock clk 0 20f
vtest test_source 0 0
rtest test_source test 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 1k

* SEQUENCER
asample [clk en bias_ok test strobe] [d_clk d_en d_bias_ok d_test d_strobe] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
asequencer [d_clk d_en d_bias_ok d_test d_strobe] [d_seg1 d_seg0 d_tap1 d_tap0 d_hold d_ref_sel d_park d_bleed d_ready] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/ldo_seq_cosim.so"
adrive [d_seg1 d_seg0 d_tap1 d_tap0 d_hold d_ref_sel d_park d_bleed d_ready] [seg1 seg0 tap1 tap0 hold ref_sel park bleed ready] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

* Gear integration, because trapezoidal rings on idle logic nodes and drifts the supply current.
.options method=gear

.control
save v(en) v(vout) v(seg1) v(seg0) v(tap1) v(tap0) v(hold) v(park) v(ready) i(vsupply)
tran 5n 30u
let iin = -i(vsupply)
let iload = v(vout) * load_current / 1.2
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata wake.dat v(en) v(vout) v(seg1) v(seg0) v(tap1) v(tap0) v(hold) v(park) v(ready) iin iload
.endc
.end
