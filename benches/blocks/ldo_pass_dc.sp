ldo_pass dc testbench

vin VIN 0 {vdd}
vout VOUT 0 dc 1.2 ac 0
iib 0 ib 2.5u

* GATE DRIVE AND EA STAND-IN
vgate gate_drive 0 dc 0.6 ac 0
rgate gate_drive gate 1k
iea 0 gate 0

* CONTROLS
vhold hold_drive 0 0
rhold hold_drive hold 1k
vpark park_drive 0 0
rpark park_drive park 1k
vbleed bleed_drive 0 0
rbleed bleed_drive bleed 1k

xdut VIN 0 VOUT gate fb ib hold park bleed ldo_pass

.control
op
let vsupply = v(VIN)
let vleak = vsupply - 0.15
set vsup = "$&vsupply"
set vgleak = "$&vleak"

* SIZING AT 0.42 V DROPOUT
* VIN is 1.62 V here at every corner
alter vin dc = 1.62
dc vgate 0.3 1.62 0.002
let ipass = -i(vin)
meas dc vg_5m1 find v(gate) when ipass=5.1e-3
meas dc i_0v6 find ipass at=0.6
let i_0v6_ma = i_0v6 * 1e3
echo "sizing_vg_5m1_v = $&vg_5m1"
echo "sizing_ipass_0v6_ma = $&i_0v6_ma"

* GM2 AT VOUT 1.2 V
alter vin dc = $vsup
dc vgate 0.3 $vsup 0.002
let ipass = -i(vin)
let gm = -deriv(ipass)
meas dc vg_0m5 find v(gate) when ipass=0.5e-3
meas dc vg_5m find v(gate) when ipass=5e-3
meas dc gm_0m5 find gm when ipass=0.5e-3
meas dc gm_5m find gm when ipass=5e-3
let gm2_0m5_ms = gm_0m5 * 1e3
let gm2_5m_ms = gm_5m * 1e3
echo "gm2_0m5_ms = $&gm2_0m5_ms"
echo "gm2_5m_ms = $&gm2_5m_ms"
echo "vg_0m5_v = $&vg_0m5"
echo "vg_5m_v = $&vg_5m"
set vgac = "$&vg_0m5"

* GATE CAPACITANCE AT 0.5 MA
alter vgate dc = $vgac
alter @vgate[acmag] = 1
ac lin 1 100k 100k
let vgate_ac = mag(v(gate))
let cgate_pf = mag(i(vgate)) / (2 * pi * 100e3) / vgate_ac * 1e12
echo "cgate_total_pf = $&cgate_pf"
set cgatev = "$&cgate_pf"
alter @vgate[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 100k 100k
let cgate_vout_pf = mag(i(vgate)) / (2 * pi * 100e3) * 1e12
let cgate_vss_pf = $cgatev - cgate_vout_pf
alter @vout[acmag] = 0
echo "cgate_to_vout_pf = $&cgate_vout_pf"
echo "cgate_to_ac_ground_pf = $&cgate_vss_pf"

* LEAKAGE WITH THE GATE AT VIN - 0.15 V
alter vgate dc = $vgleak
dc vout 0 0.3 0.01
let ileak = -i(vin)
meas dc leak_max max ileak
meas dc leak_0 find ileak at=0
meas dc leak_0v3 find ileak at=0.3
let leak_max_ua = leak_max * 1e6
let leak_0_ua = leak_0 * 1e6
let leak_0v3_ua = leak_0v3 * 1e6
echo "leak_max_ua = $&leak_max_ua"
echo "leak_vout0_ua = $&leak_0_ua"
echo "leak_vout0v3_ua = $&leak_0v3_ua"

* DIVIDER
* VIN is set equal to VOUT so that no pass current mixes with the divider current
alter vin dc = 1.2
alter vgate dc = 1.2
alter vout dc = 1.2
op
let ratio = v(fb) / v(VOUT)
let ratio_error_pct = (ratio - 0.5) / 0.5 * 100
let rdiv = v(VOUT) / (-i(vout))
let rdiv_kohm = rdiv / 1e3
set rdivv = "$&rdiv"
echo "divider_ratio = $&ratio"
echo "divider_ratio_error_pct = $&ratio_error_pct"
echo "divider_kohm = $&rdiv_kohm"

* VIN CURRENT WITH THE PASS DEVICE OFF
alter vin dc = $vsup
alter vgate dc = $vsup
op
let iq_nm = -i(vin) * 1e6
echo "ivin_off_nm_ua = $&iq_nm"
alter vhold dc = $vsup
op
let iq_held = -i(vin) * 1e6
echo "ivin_off_sd_held_ua = $&iq_held"

* PULL-UP AGAINST 10 UA
alter rgate = 1e12
alter iea dc = -10u
op
let pullup_droop = ($vsup - v(gate)) * 1e3
echo "pullup_droop_mv = $&pullup_droop"

* PARK, VOUT AT 0 V
alter vpark dc = $vsup
alter vout dc = 0
alter iea dc = 0
op
let vsg_park = $vsup - v(gate)
let ipark_pass = i(vout) * 1e6
let ipark_vin = -i(vin) * 1e6
echo "park_vsg_v = $&vsg_park"
echo "park_ipass_ua = $&ipark_pass"
echo "park_ivin_ua = $&ipark_vin"
let vg_park = v(gate)
set vgpark = "$&vg_park"
alter iea dc = 5u
op
let shift_source = (v(gate) - $vgpark) * 1e3
let ipark_pass_source = i(vout) * 1e6
echo "park_shift_ea_source5u_mv = $&shift_source"
echo "park_ipass_ea_source5u_ua = $&ipark_pass_source"
alter iea dc = -5u
op
let shift_sink = (v(gate) - $vgpark) * 1e3
let ipark_pass_sink = i(vout) * 1e6
echo "park_shift_ea_sink5u_mv = $&shift_sink"
echo "park_ipass_ea_sink5u_ua = $&ipark_pass_sink"

* BLEEDER, PASS DEVICE OFF
alter iea dc = 0
alter vpark dc = 0
alter vhold dc = 0
alter rgate = 1k
alter vbleed dc = $vsup
dc vout 0 1.25 0.005
let ibleed = (-i(vout) - v(VOUT) / $rdivv) * 1e6
meas dc bleed_0v075 find ibleed at=0.075
meas dc bleed_0v1 find ibleed at=0.1
meas dc bleed_0v3 find ibleed at=0.3
meas dc bleed_1v2 find ibleed at=1.2
echo "bleed_0v075_ua = $&bleed_0v075"
echo "bleed_0v1_ua = $&bleed_0v1"
echo "bleed_0v3_ua = $&bleed_0v3"
echo "bleed_1v2_ua = $&bleed_1v2"
alter vbleed dc = 0
dc vout 0 1.25 0.005
let ibleed_off = abs(-i(vout) - v(VOUT) / $rdivv) * 1e6
meas dc bleed_off_max max ibleed_off
echo "bleed_off_max_ua = $&bleed_off_max"
.endc

.end
