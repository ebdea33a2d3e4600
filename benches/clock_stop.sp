eldstep_ldo with CLK stopped in SD waiting and in SS
.include ../spice/eldstep_ldo.spice
.csparam supply={vdd}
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
vtest test_source 0 0
rtest test_source test 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 1k

* CLOCK WITH TWO STOPS
* The first stop holds CLK from the cycle after park rises until 7.72 us, so it lands in SD
* waiting at every corner, however long bias_ok takes. The clock then runs 72 cycles, into the
* middle of code 3, and stops again until 18.88 us. Park is delayed by about 57 ns before it
* gates the clock, so that every stop and restart falls in the clock's low phase and no high
* pulse is cut short.
vclock clk_raw 0 pulse(0 {vdd} 0 2n 2n 37.0625n 78.125n)
rpark_delay park park_late 10k
cpark_delay park_late 0 8.2p
bclock clk_source 0 v = ((v(park_late) > {vdd/2} && time < 7.72u) || (time > 13.345u && time < 18.88u)) ? 0 : v(clk_raw)
rclock clk_source clk 1k
cclock clk 0 20f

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
save v(vout) v(seg1) v(seg0) v(tap1) v(tap0) v(hold) v(park) v(bleed) v(ready) i(vsupply)
tran 5n 40u
let iin = -i(vsupply)

* STATES WHILE STOPPED
* The states are read near the end of each stop, and the currents further down are averaged
* over its last 3 us, once the park or the code has settled.
let sd_park = 1e30
let sd_hold = 1e30
let ss_park = 1e30
let ss_ready = 1e30
let ss_seg1 = 1e30
let ss_seg0 = 1e30
let ss_tap1 = 1e30
let ss_tap0 = 1e30
let end_ready = 1e30
meas tran sd_park find v(park) at=7.5u
meas tran sd_hold find v(hold) at=7.5u
meas tran ss_park find v(park) at=18.7u
meas tran ss_ready find v(ready) at=18.7u
meas tran ss_seg1 find v(seg1) at=18.7u
meas tran ss_seg0 find v(seg0) at=18.7u
meas tran ss_tap1 find v(tap1) at=18.7u
meas tran ss_tap0 find v(tap0) at=18.7u
meas tran end_ready find v(ready) at=40u
if sd_park > 1e29 or ss_seg1 > 1e29 or ss_tap0 > 1e29 or end_ready > 1e29
  echo "error: a state measure failed"
  quit 1
end
if sd_park < supply / 2 or sd_hold > supply / 2
  echo "error: the first stop is not in SD waiting"
  quit 1
end
if ss_park > supply / 2 or ss_ready > supply / 2
  echo "error: the second stop is not in SS"
  quit 1
end
if end_ready < supply / 2
  echo "error: the sequencer did not reach NM once the clock returned"
  quit 1
end

* CODE HELD IN SS
* Gray decode of seg = G3 G2 and tap = T1 T0, where T1 = G1 ^ G3 ^ G2.
let g3 = ss_seg1 gt supply / 2
let g2 = ss_seg0 gt supply / 2
let t1 = ss_tap1 gt supply / 2
let g0 = ss_tap0 gt supply / 2
let b3 = g3
let b2 = (b3 + g2) % 2
let b1 = (b2 + t1 + g3 + g2) % 2
let b0 = (b1 + g0) % 2
let ss_code = 8 * b3 + 4 * b2 + 2 * b1 + b0

* CURRENTS AND VOUT
let sd_current = 1e30
let sd_vout = 1e30
let ss_current = 1e30
let ss_vout = 1e30
let end_vout = 1e30
meas tran sd_current avg iin from=4.7u to=7.7u
meas tran sd_vout avg v(vout) from=4.7u to=7.7u
meas tran ss_current avg iin from=15.8u to=18.8u
meas tran ss_vout avg v(vout) from=15.8u to=18.8u
meas tran end_vout avg v(vout) from=39u to=40u
if sd_current > 1e29 or sd_vout > 1e29 or ss_current > 1e29 or ss_vout > 1e29 or end_vout > 1e29
  echo "error: a current or voltage measure failed"
  quit 1
end

* FIGURES
let sd_iin_ua = 1e6 * sd_current
let sd_vout_mv = 1e3 * sd_vout
let ss_iq_ua = 1e6 * (ss_current - ss_vout * load_current / 1.2)
echo "sd_iin_ua = $&sd_iin_ua"
echo "sd_vout_mv = $&sd_vout_mv"
echo "ss_code = $&ss_code"
echo "ss_vout_v = $&ss_vout"
echo "ss_iq_ua = $&ss_iq_ua"
echo "end_vout_v = $&end_vout"
.endc
.end
