eldstep_ldo supply rejection in NM
.include ../spice/eldstep_ldo.spice
.include logic_buffer.spice

* SUPPLY, REFERENCE AND ISLAND
vsupply vin_source 0 dc {vdd} ac 1
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p
rload vout 0 {1.2/iload}
cload vout 0 1n

* NM, STATIC CONTROLS
ren vin en_in 1k
xen vin 0 en_in en logic_buffer
rseg1 vin seg1_in 1k
xseg1 vin 0 seg1_in seg1 logic_buffer
rseg0 seg0_in 0 1k
xseg0 vin 0 seg0_in seg0 logic_buffer
rtap1 vin tap1_in 1k
xtap1 vin 0 tap1_in tap1 logic_buffer
rtap0 tap0_in 0 1k
xtap0 vin 0 tap0_in tap0 logic_buffer
rhold hold_in 0 1k
xhold vin 0 hold_in hold logic_buffer
rref_sel vin ref_sel_in 1k
xref_sel vin 0 ref_sel_in ref_sel logic_buffer
rpark park_in 0 1k
xpark vin 0 park_in park logic_buffer
rbleed bleed_in 0 1k
xbleed vin 0 bleed_in bleed logic_buffer

xdut vin 0 vout vref en seg1 seg0 tap1 tap0 hold ref_sel park bleed bias_ok eldstep_ldo

.options itl1=1000
.csparam supply={vdd}

.control
save v(vin) v(vout) v(bias_ok)
op
let vout_op = v(vout)
let ok_op = v(bias_ok)
if ok_op < supply / 2
  echo "error: the bias is not up"
  quit 1
end
if vout_op < 1.1 or vout_op > 1.3
  echo "error: VOUT is out of regulation"
  quit 1
end

ac dec 200 10 10meg
let rejection_db = db(v(vin) / v(vout))

* MEASURES
let psrr_10k_db = 1e30
let psrr_100k_db = 1e30
let psrr_1m_db = 1e30
let psrr_min_db = 1e30
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1m_db find rejection_db at=1meg
meas ac psrr_min_db min rejection_db from=1meg to=10meg
if psrr_10k_db > 1e29 or psrr_100k_db > 1e29 or psrr_1m_db > 1e29 or psrr_min_db > 1e29
  echo "error: a measure failed"
  quit 1
end

* CURVE
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata psrr.dat rejection_db
.endc
.end
