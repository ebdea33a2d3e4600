eldstep_ldo test mode, codes stepped by the tester strobe
.include ../spice/eldstep_ldo.spice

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
vtest test_source 0 {vdd}
rtest test_source test 1k
* codes 0 to 3 held 6 us for the light-load loop, the rest 3 us
vstrobe strobe_source 0 pwl(0 0
+ 9.75u 0 9.752u {vdd} 10.25u {vdd} 10.252u 0
+ 15.75u 0 15.752u {vdd} 16.25u {vdd} 16.252u 0
+ 21.75u 0 21.752u {vdd} 22.25u {vdd} 22.252u 0
+ 27.75u 0 27.752u {vdd} 28.25u {vdd} 28.252u 0
+ 30.75u 0 30.752u {vdd} 31.25u {vdd} 31.252u 0
+ 33.75u 0 33.752u {vdd} 34.25u {vdd} 34.252u 0
+ 36.75u 0 36.752u {vdd} 37.25u {vdd} 37.252u 0
+ 39.75u 0 39.752u {vdd} 40.25u {vdd} 40.252u 0
+ 42.75u 0 42.752u {vdd} 43.25u {vdd} 43.252u 0
+ 45.75u 0 45.752u {vdd} 46.25u {vdd} 46.252u 0
+ 48.75u 0 48.752u {vdd} 49.25u {vdd} 49.252u 0
+ 51.75u 0 51.752u {vdd} 52.25u {vdd} 52.252u 0
+ 54.75u 0 54.752u {vdd} 55.25u {vdd} 55.252u 0
+ 57.75u 0 57.752u {vdd} 58.25u {vdd} 58.252u 0
+ 60.75u 0 60.752u {vdd} 61.25u {vdd} 61.252u 0)
rstrobe strobe_source strobe 1k

* SEQUENCER
asample [clk en bias_ok test strobe] [d_clk d_en d_bias_ok d_test d_strobe] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
asequencer [d_clk d_en d_bias_ok d_test d_strobe] [d_seg1 d_seg0 d_tap1 d_tap0 d_hold d_ref_sel d_park d_bleed d_ready] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/ldo_seq_cosim.so"
adrive [d_seg1 d_seg0 d_tap1 d_tap0 d_hold d_ref_sel d_park d_bleed d_ready] [seg1 seg0 tap1 tap0 hold ref_sel park bleed ready] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

.control
save v(vout) v(seg1) v(seg0) v(tap1) v(tap0) v(hold) v(park) v(ready)
tran 5n 64u
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata testmode.dat v(vout) v(seg1) v(seg0) v(tap1) v(tap0) v(hold) v(park) v(ready)
.endc
.end
