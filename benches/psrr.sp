eldstep_ldo supply rejection in NM
.include ../spice/eldstep_ldo.spice

* SUPPLY, REFERENCE AND ISLAND
vsupply vin_source 0 dc {vdd} ac 1
rsupply vin_source vin 0.5
vreference vref_source 0 0.6
rreference vref_source vref 100
creference vref 0 10p
rload vout 0 {1.2/iload}
cload vout 0 1n

* NM, STATIC CONTROLS
* The high controls hang on the supply source, so they carry the ripple as the sequencer's outputs do.
ren vin_source en 1k
rseg1 vin_source seg1 1k
rseg0 seg0 0 1k
rtap1 vin_source tap1 1k
rtap0 tap0 0 1k
rhold hold 0 1k
rref_sel vin_source ref_sel 1k
rpark park 0 1k
rbleed bleed 0 1k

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
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1m_db find rejection_db at=1meg
if psrr_10k_db > 1e29 or psrr_100k_db > 1e29 or psrr_1m_db > 1e29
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
