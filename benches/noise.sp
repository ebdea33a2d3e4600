eldstep_ldo output noise in NM, noiseless reference
.include ../spice/eldstep_ldo.spice

* SUPPLY, REFERENCE AND ISLAND
vsupply vin_source 0 {vdd}
rsupply vin_source vin 0.5
vreference vref_source 0 dc 0.6 ac 1
rreference vref_source vref 100 noisy=0
creference vref 0 10p
rload vout 0 {1.2/iload}
cload vout 0 1n

* NM, STATIC CONTROLS
ven en_source 0 {vdd}
ren en_source en 1k
vseg1 seg1_source 0 {vdd}
rseg1 seg1_source seg1 1k
vseg0 seg0_source 0 0
rseg0 seg0_source seg0 1k
vtap1 tap1_source 0 {vdd}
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

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

.options itl1=1000

.control
op
let vout_op = v(vout)
echo "vout_v = $&vout_op"
noise v(vout) vreference dec 20 10 1meg
setplot noise2
let vout_uvrms = 1e6 * onoise_total
echo "vout_uvrms = $&vout_uvrms"

* DENSITY
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata noise.dat onoise_spectrum
.endc
.end
