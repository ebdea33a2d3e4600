ldo_pass state sequence testbench

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply VIN 0.5
iib 0 ib 2.5u

* ISLAND LOAD
vsense VOUT load 0
rload load 0 2.4k
cload load 0 1n

* EA STAND-IN
* 100 kOhm to 0.45 V drags a gate at VIN down with 11 to 15 uA and a parked gate with 6 to 12 uA.
* The level drops to 0.2 V in SS so that the gate is below 0.5 V when the pull-up returns.
vgate_pin gate gate_ea 0
rea gate_ea ea_level 100k
vea ea_level 0 pwl(0 0.45 3.25u 0.45 3.252u 0.2)

* CONTROLS
* SD held to 2 us, SD waiting to 3.25 us, SS to 6 us, NM to 10 us, then SD held again
vhold hold_drive 0 pwl(0 {vdd} 3.25u {vdd} 3.252u 0 10u 0 10.002u {vdd})
rhold hold_drive hold 1k
vpark park_drive 0 pwl(0 0 2u 0 2.002u {vdd} 3.25u {vdd} 3.252u 0)
rpark park_drive park 1k
vbleed bleed_drive 0 pwl(0 0 3.25u 0 3.252u {vdd} 6u {vdd} 6.002u 0)
rbleed bleed_drive bleed 1k

xdut VIN 0 VOUT gate fb ib hold park bleed ldo_pass

.control
save v(VIN) v(gate) v(VOUT) i(vsupply) i(vsense) i(vgate_pin)
tran 2n 11u

* GATE IN EACH STATE
meas tran vg_held find v(gate) at=1.9u
meas tran vg_waiting find v(gate) at=3.2u
meas tran vg_ss find v(gate) at=5.9u
meas tran vg_nm find v(gate) at=9.9u
meas tran vg_held_again find v(gate) at=10.9u
meas tran vin_held find v(VIN) at=1.9u
meas tran vin_waiting find v(VIN) at=3.2u
meas tran vout_waiting find v(VOUT) at=3.2u
let droop_held_mv = (vin_held - vg_held) * 1e3
let vsg_waiting = vin_waiting - vg_waiting
let vout_waiting_mv = vout_waiting * 1e3
echo "gate_sd_held_v = $&vg_held"
echo "gate_sd_waiting_v = $&vg_waiting"
echo "gate_ss_v = $&vg_ss"
echo "gate_nm_v = $&vg_nm"
echo "gate_sd_held_again_v = $&vg_held_again"
echo "pullup_droop_held_mv = $&droop_held_mv"
echo "park_vsg_v = $&vsg_waiting"
echo "vout_end_of_waiting_mv = $&vout_waiting_mv"

* PARK SETTLING
* time from the park edge until the gate stays within 10 mV of its value at the end of SD waiting
let park_band = vg_waiting + 0.01
meas tran t_park_settle when v(gate)=park_band fall=last from=2u to=3.2u
let park_settle_us = (t_park_settle - 2.001u) * 1e6
echo "park_settle_us = $&park_settle_us"

* PULL-UP SETTLING
* time from the hold edge until the gate passes VIN - 0.1 V
let gate_minus_target = v(gate) - v(VIN) + 0.1
meas tran vg_before_pullup find v(gate) at=10u
meas tran t_pullup when gate_minus_target=0 rise=1 from=10u
let pullup_settle_us = (t_pullup - 10.001u) * 1e6
echo "gate_before_pullup_v = $&vg_before_pullup"
echo "pullup_settle_us = $&pullup_settle_us"

* VIN CURRENT LESS LOAD AND GATE PIN
let iown = -i(vsupply) - i(vsense) - i(vgate_pin)
meas tran own_held avg iown from=1u to=1.9u
meas tran own_waiting avg iown from=2.8u to=3.2u
meas tran own_ss avg iown from=5u to=5.9u
meas tran own_nm avg iown from=9u to=9.9u
let own_held_ua = own_held * 1e6
let own_waiting_ua = own_waiting * 1e6
let own_ss_ua = own_ss * 1e6
let own_nm_ua = own_nm * 1e6
echo "own_current_sd_held_ua = $&own_held_ua"
echo "own_current_sd_waiting_ua = $&own_waiting_ua"
echo "own_current_ss_ua = $&own_ss_ua"
echo "own_current_nm_ua = $&own_nm_ua"
.endc

.end
