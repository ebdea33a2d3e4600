import copy
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import bench, ldo_model  # noqa: E402
from model.calibrate import (BIAS_OFF_S, BIAS_ON_S, BIAS_START_S, BUFFER_COMP_V,  # noqa: E402
                             BUFFER_GATE_STEP_V, STEP_PERIOD_S, STEP_START_S, corner_frequency,  # noqa: E402
                             buffer_gates, read_bias, read_bias_reentry, read_buffer, solve_divider,  # noqa: E402
                             step_time_constants, zero_crossing)  # noqa: E402
from model.ldo_model import CODES, LSB, TIME_STEP, CalibrationError, Regulator  # noqa: E402
from model.spice import Runner, SimulationError, parse_figures, read_columns  # noqa: E402

UNIT = 30e3


# SYNTHETIC CALIBRATION

def synthetic(sink_limit=9e-6, source_limit=14e-6, switch=700.0, foot=150.0, drain_scale=5e-3):
    supply = 1.8
    levels, currents = ldo_model.dac_network(np.full(4, UNIT), np.full(80, UNIT), switch, foot, 100.0)
    dac = {str(code): {"level": float(levels[0, code]), "iref": float(currents[0, code]), "rth": 1e5,
                       "tau": 1e-8, "cth": 1e-13} for code in range(CODES)}
    dac["held"] = {"level": 0.0, "iref": 0.0, "rth": 1e3, "tau": 1e-10, "cth": 1e-13}
    dac["nm"] = {"level": float(levels[0, -1]), "iref": float(currents[0, -1]), "rth": 2e3, "tau": 2e-10,
                 "cth": 1e-13}
    range_gate = np.round(np.arange(0, supply + 1e-9, 0.01), 6)
    gates = np.round(np.arange(0, supply + 1e-9, 0.01), 6)
    vouts = np.round(np.arange(0, supply + 1e-9, 0.025), 6)
    overdrive = np.maximum(supply - gates[None, :] - 0.5, 0.0)
    drain = drain_scale * overdrive ** 2 * np.minimum((supply - vouts[:, None]) / 0.3, 1.0)
    vout_grid = np.round(np.arange(0, supply + 1e-9, 0.01), 6)
    gate_grid = np.round(np.arange(0, supply + 1e-9, 0.005), 6)
    frequency = np.logspace(1, 6, 51)
    return {
        "supply": supply, "temperature": 27.0, "core_supply": 2e-5,
        "dac": dac,
        "ea": {"common_modes": levels[0].tolist(), "gate_levels": [0.4, 0.8, 1.2],
               "input_differential": 1e-13, "input_common": 1e-13,
               "offset": np.zeros((CODES, 3)).tolist(), "gm": np.full((CODES, 3), 80e-6).tolist(),
               "range_gate": range_gate.tolist(),
               "range_sink": np.where(range_gate > 0.05, sink_limit, 0.0).tolist(),
               "range_source": np.where(range_gate < supply - 0.05, source_limit, 0.0).tolist()},
        "pass": {"gates": gates.tolist(), "vouts": vouts.tolist(), "current": drain.tolist(),
                 "divider_top": 1e5, "divider_bottom": 1e5, "vout_grid": vout_grid.tolist(),
                 "bleed": np.full(len(vout_grid), 2e-4).tolist(), "clamp": (vout_grid / 40).tolist(),
                 "gate_grid": gate_grid.tolist(), "park_current": ((1.16 - gate_grid) / 3e3).tolist(),
                 "pullup_current": ((supply - gate_grid) / 1e3).tolist(), "park_gate": 1.16,
                 "park_supply": 3e-4, "cap_gates": [0.3, 0.8, 1.4], "cgate": [3e-12] * 3,
                 "cgd": [1e-12] * 3, "feed_forward": 4.4e-12, "fb_capacitance": 5e-14,
                 "cc": COMPENSATION, "ccomp": COMPENSATION + 0.5e-12},
        "buffer": synthetic_buffer(supply),
        "bias": {"start_s": 0.45e-6, "bias_ok_s": 0.15e-6, "ea_bias_a": 2.5e-6,
                 "reentry_off_s": [1e-7, 1e-6, 1e-5], "reentry_ok_s": [0.1e-6, 0.12e-6, 0.14e-6]},
        "noise": {"frequency": frequency.tolist(), "ea_input": np.full(51, 50e-9).tolist(),
                  "pass_output": np.full(51, 1e-11).tolist(), "gate_current": np.full(51, 1e-13).tolist()},
    }


COMPENSATION = 12e-12
BUFFER_CURRENT = 20e-6
BUFFER_SLOPE = 0.035  # comp per e-fold of xbuf_cg's current
REST_COMP = 0.25


def synthetic_buffer(supply, source_scale=1.0):
    """xbuf_cg exponential in comp about 0.25 V, xbuf_sink and xbuf_src flat at 20 uA."""
    comps = np.round(np.arange(-0.5, 1.0 + 1e-9, 0.005), 6)
    gates = np.round(np.arange(0, supply + 1e-9, 0.025), 6)
    common_gate = BUFFER_CURRENT * np.exp((REST_COMP - comps) / BUFFER_SLOPE)
    return {"comps": comps.tolist(), "gates": gates.tolist(),
            "source": np.full(len(gates), source_scale * BUFFER_CURRENT).tolist(),
            "sink": np.full(len(comps), BUFFER_CURRENT).tolist(),
            "common_gate": np.tile(common_gate, (len(gates), 1)).tolist(),
            "block_supply": np.full(len(gates), 15e-6).tolist(),
            "rest_comp": REST_COMP, "rest_gate": 0.8, "gm": BUFFER_CURRENT / BUFFER_SLOPE,
            "rest_current": BUFFER_CURRENT, "gate_balance": 0.0}


# DAC

def ideal_switch_levels(foot=0.0):
    """Hand solution with ideal switches: the 80-unit Y string shunts the X unit it hangs on."""
    loaded = UNIT * 80 / 81
    current = 0.6 / (3 * UNIT + loaded + foot)
    levels = []
    for code in range(CODES):
        segment, quarter = divmod(code, 4)
        base = current * (foot + segment * UNIT)
        levels.append(base + current * UNIT if quarter == 3 else base + (quarter + 1) / 4 * current * loaded)
    levels[-1] = 0.6
    return np.array(levels), current


def test_dac_with_ideal_switches_matches_the_hand_solution():
    levels, currents = ldo_model.dac_network(np.full(4, UNIT), np.full(80, UNIT), 1e-3, 1e-3, 1e-6)
    expected, current = ideal_switch_levels()
    assert np.allclose(levels[0], expected, atol=1e-6)
    # R_O = 3 R_X + R_X || 80 R_X at every code
    assert np.allclose(currents[0], current, rtol=1e-5)


def test_dac_foot_of_one_unit_known_level():
    # code 3 is x1, with the Y string on the next unit: x1 = 2 R I, I = 0.6 / (R (4 + 80 / 81))
    levels, _ = ldo_model.dac_network(np.full(4, UNIT), np.full(80, UNIT), 1e-3, UNIT, 1e-6)
    assert levels[0, 3] == pytest.approx(1.2 / (4 + 80 / 81), abs=1e-6)
    assert levels[0, 15] == pytest.approx(0.6, abs=1e-6)


def test_dac_fit_recovers_switch_and_foot():
    dac = ldo_model.Dac(synthetic(switch=700.0, foot=150.0))
    assert dac.unit == pytest.approx(UNIT, rel=1e-3)
    assert dac.segment_switch == pytest.approx(700.0, rel=0.02)
    assert dac.foot == pytest.approx(150.0, rel=0.02)


def test_full_linearity_spread_scales_with_sigma():
    dac = ldo_model.Dac(synthetic())
    matched = bench.full_linearity(dac, 0.0, np.random.default_rng(1), draws=50)
    assert np.ptp(matched) == 0.0
    small = bench.full_linearity(dac, 5e-3, np.random.default_rng(1), draws=400)
    large = bench.full_linearity(dac, 1e-2, np.random.default_rng(1), draws=400)
    assert np.std(large) == pytest.approx(2 * np.std(small), rel=0.05)



# KNOWN TRANSIENTS

def test_reference_node_settles_as_an_rc_step():
    # code 0 from 0 V through 100 kOhm into 1 pF of its own plus the EA's 0.05 pF to ground
    # and 0.1 pF to fb, which the divider holds near ground
    calibration = synthetic(drain_scale=0.0)
    calibration["dac"]["0"].update(rth=1e5, tau=1e-7)
    regulator = Regulator(calibration, 2400.0)
    level = regulator.code_level[0]
    steps = int(2e-6 / TIME_STEP)
    enable = np.zeros((steps, 1), dtype=bool)
    enable[int(0.2e-6 / TIME_STEP):] = True
    result = regulator.run(enable)
    park = np.nonzero(result["state"][:, 0] == ldo_model.SD_WAIT)[0]
    start = park[0]
    time_constant = 1e5 * (1e-12 + 0.05e-12 + 0.1e-12)
    ref = result["ref"][:, 0]
    index = start + int(round(time_constant / TIME_STEP)) - 1
    assert ref[index] / level == pytest.approx(1 - math.exp(-1), rel=0.03)


def test_vout_discharges_through_the_load_with_en_low():
    load = 2400.0
    regulator = Regulator(synthetic(), load)
    steps = int(4e-6 / TIME_STEP)
    result = regulator.run(np.zeros((steps, 1), dtype=bool), initial={"vout": 1.2, "gate": 1.8, "nm": True})
    # the pull-up holds the gate and the buffer is off, so Cc in series with comp's own 0.5 pF loads VOUT
    parallel = load * 2e5 / (load + 2e5)
    series = COMPENSATION * 0.5e-12 / (COMPENSATION + 0.5e-12)
    time_constant = parallel * (1e-9 + 1e-12 + series + 4.4e-12)
    index = int(round(time_constant / TIME_STEP)) - 1
    assert result["vout"][index, 0] / 1.2 == pytest.approx(math.exp(-1), rel=0.02)


def test_gate_slews_at_the_ea_current_limit():
    # no pass current, so VOUT and fb stay at zero and the EA sinks its limit into the gate
    calibration = synthetic(drain_scale=0.0)
    regulator = Regulator(calibration, 2400.0)
    steps = int(0.2e-6 / TIME_STEP)
    result = regulator.run(np.ones((steps, 1), dtype=bool), initial={"vout": 0.0, "gate": 1.8, "nm": True})
    # the gate sees only its own 3 pF, because Cc now hangs on comp, which VOUT holds still
    assert 1.8 - result["gate"][-1, 0] == pytest.approx(9e-6 / 3e-12 * steps * TIME_STEP, rel=0.03)


def test_ea_limits_in_both_orders():
    for sink_limit, source_limit in ((9e-6, 14e-6), (14e-6, 9e-6)):
        ea = ldo_model.ErrorAmplifier(synthetic(sink_limit, source_limit))
        sink, _, _ = ea.sink_current(np.array([1.5, -1.5]), np.array([0.3, 0.3]), np.array([0.9, 0.9]))
        assert sink[0] == pytest.approx(sink_limit, rel=1e-3)
        assert sink[1] == pytest.approx(-source_limit, rel=1e-3)


def test_settled_vout_follows_the_offset():
    calibration = synthetic()
    calibration["ea"]["offset"] = np.full((CODES, 3), 2e-3).tolist()
    regulator = Regulator(calibration, 240.0)
    vout, _ = regulator.settled(regulator.code_level[7], 240.0)
    assert vout == pytest.approx(2 * (regulator.code_level[7] - 2e-3), abs=2e-5)


# CURRENT BUFFER

def vout_to_gate(regulator, frequency):
    """Current into a held gate per volt on a driven VOUT, through the model's node equations."""
    comp, _ = regulator.pass_block.buffer.settled(0.9)
    _, jacobian, capacitance, _ = regulator.flows(ldo_model.NM_SOURCE, np.array([0.6]), np.array([0.6]),
                                                  np.array([0.9]), np.array([1.2]), np.array([comp]),
                                                  np.array([240.0]), 1.0, 0.0, 0.0, 0.0)
    admittance = 2j * np.pi * frequency * capacitance[0] - jacobian[0]
    comp_voltage = -admittance[4, 3] / admittance[4, 4]
    return -(admittance[2, 3] + admittance[2, 4] * comp_voltage)


def test_buffer_returns_the_cc_current_into_the_gate():
    regulator = Regulator(synthetic(), 240.0)
    gm = BUFFER_CURRENT / BUFFER_SLOPE
    comp_capacitance = COMPENSATION + 0.5e-12
    # a rising VOUT pushes Cc's current through xbuf_cg into the gate, plus the pass device's own 1 pF
    low = vout_to_gate(regulator, 1e3)
    assert low.imag / (2 * np.pi * 1e3) == pytest.approx(COMPENSATION + 1e-12, rel=1e-3)
    # above the buffer's pole at gm / C_comp only the pass device's own gate to VOUT remains
    pole = gm / (2 * np.pi * comp_capacitance)
    at_pole = vout_to_gate(regulator, pole) - 2j * np.pi * pole * 1e-12
    assert abs(at_pole) == pytest.approx(2 * np.pi * pole * COMPENSATION / math.sqrt(2), rel=0.01)
    assert vout_to_gate(regulator, 100 * pole).imag / (2 * np.pi * 100 * pole) == pytest.approx(1e-12, rel=0.02)


def test_buffer_rests_where_the_common_gate_carries_the_sink():
    buffer = ldo_model.CurrentBuffer(synthetic())
    comp, balance = buffer.settled(0.9)
    assert comp == pytest.approx(REST_COMP, abs=1e-4)
    assert balance == pytest.approx(0.0, abs=1e-9)
    assert buffer.gm(np.array(comp), np.array(0.9)) == pytest.approx(BUFFER_CURRENT / BUFFER_SLOPE, rel=0.01)


def test_buffer_imbalance_moves_the_settled_vout():
    # xbuf_src 1 uA over xbuf_cg: the EA must sink it, so fb and VOUT settle lower
    calibration = synthetic()
    calibration["buffer"] = synthetic_buffer(1.8, source_scale=1.05)
    regulator = Regulator(calibration, 240.0)
    vout, _ = regulator.settled(regulator.code_level[7], 240.0)
    error = 9e-6 / 80e-6 * math.atanh(1e-6 / 9e-6)
    assert vout == pytest.approx(2 * (regulator.code_level[7] - error), abs=5e-5)


def test_gate_noise_current_is_seen_over_the_ea_gm():
    calibration = synthetic()
    calibration["noise"]["ea_input"] = np.zeros(51).tolist()
    calibration["noise"]["gate_current"] = np.full(51, 4e-12).tolist()
    regulator = Regulator(calibration, 240.0)
    _, density = bench.output_noise(regulator, calibration, 240.0)
    divider = math.sqrt(4 * ldo_model.BOLTZMANN * 300.15 * 5e4)
    assert density[0] == pytest.approx(2 * math.hypot(4e-12 / 80e-6, divider), rel=0.05)


def buffer_sweep(tmp_path, cross=0.0, supply=1.8, top=1.8):
    """buffer.dat of a buffer with known currents, as the calibration deck writes it, with the
    gate stepped from 0 to top."""
    low, high, step = BUFFER_COMP_V
    comps = np.round(np.arange(low, high + step / 2, step), 6)
    gates = np.round(np.arange(0, top + BUFFER_GATE_STEP_V / 2, BUFFER_GATE_STEP_V), 6)
    source = 22e-6 * np.minimum((supply - gates) / 0.2, 1.0)
    sink = 23e-6 * np.minimum(np.maximum(comps, 0.0) / 0.1, 1.0) + 1e-3 * np.maximum(-0.4 - comps, 0.0)
    common_gate = 22e-6 * np.exp((0.26 - comps[None, :]) / 0.035) * np.tanh(np.maximum(gates[:, None] - comps, 0) / 0.05)
    common_gate = np.minimum(common_gate, 2e-3)
    rows = []
    for row, gate in enumerate(gates):
        for column, comp in enumerate(comps):
            into_gate = source[row] - common_gate[row, column] + cross * comp * gate
            into_comp = common_gate[row, column] - sink[column]
            rows.append((comp, gate, into_gate, into_comp, source[row] + 15e-6))
    np.savetxt(tmp_path / "buffer.dat", np.array(rows))
    return source, sink, common_gate


def test_buffer_calibration_separates_the_three_currents(tmp_path):
    source, sink, common_gate = buffer_sweep(tmp_path)
    found = read_buffer({"vbuf": 0.88}, str(tmp_path), 1.8)
    assert np.allclose(found["source"], source, atol=1e-10)
    assert np.allclose(found["sink"], sink, atol=1e-10)
    assert np.allclose(found["common_gate"], common_gate, atol=1e-10)
    assert np.allclose(found["block_supply"], 15e-6, atol=1e-10)
    # at the rest xbuf_cg carries 23 uA, so comp sits 35 mV ln(22/23) above 0.26 V
    assert found["rest_comp"] == pytest.approx(0.26 - 0.035 * math.log(23 / 22), abs=1e-3)
    assert found["gm"] == pytest.approx(23e-6 / 0.035, rel=0.03)
    assert found["gate_balance"] == pytest.approx(-1e-6, abs=1e-8)


def test_buffer_gate_grid_ends_on_a_whole_step():
    assert buffer_gates(1.8)[-1] == pytest.approx(1.8) and len(buffer_gates(1.8)) == 37
    assert buffer_gates(1.98)[-1] == pytest.approx(1.95) and len(buffer_gates(1.98)) == 40
    assert buffer_gates(1.62)[-1] == pytest.approx(1.6) and len(buffer_gates(1.62)) == 33


def test_buffer_calibration_reads_the_fast_corner_grid(tmp_path):
    # at 1.98 V the sweep stops at 1.95 V, the last whole 50 mV step
    source, sink, _ = buffer_sweep(tmp_path, supply=1.98, top=1.95)
    found = read_buffer({"vbuf": 0.88}, str(tmp_path), 1.98)
    assert np.allclose(found["source"], source, atol=1e-10)
    assert np.allclose(found["sink"], sink, atol=1e-10)
    buffer_sweep(tmp_path, supply=1.98, top=2.0)
    with pytest.raises(SimulationError):
        read_buffer({"vbuf": 0.88}, str(tmp_path), 1.98)


def test_buffer_calibration_fails_on_bad_sweeps(tmp_path):
    buffer_sweep(tmp_path, cross=1e-5)
    with pytest.raises(SimulationError):
        read_buffer({"vbuf": 0.88}, str(tmp_path), 1.8)
    buffer_sweep(tmp_path)
    rows = np.loadtxt(tmp_path / "buffer.dat")
    np.savetxt(tmp_path / "buffer.dat", rows[:-7])
    with pytest.raises(SimulationError):
        read_buffer({"vbuf": 0.88}, str(tmp_path), 1.8)
    buffer_sweep(tmp_path)
    rows = np.loadtxt(tmp_path / "buffer.dat")
    rows[:, 4] *= -1
    np.savetxt(tmp_path / "buffer.dat", rows)
    with pytest.raises(SimulationError):
        read_buffer({"vbuf": 0.88}, str(tmp_path), 1.8)
    (tmp_path / "buffer.dat").unlink()
    with pytest.raises(SimulationError):
        read_buffer({"vbuf": 0.88}, str(tmp_path), 1.8)


def test_missing_or_garbled_buffer_calibration_fails():
    calibration = synthetic()
    for change in (lambda c: c.pop("buffer"),
                   lambda c: c["buffer"].pop("common_gate"),
                   lambda c: c["buffer"]["common_gate"].pop(),
                   lambda c: c["buffer"].update(rest_comp=2.0),
                   lambda c: c["buffer"]["sink"].__setitem__(3, "off"),
                   lambda c: c["pass"].update(cc=-12e-12),
                   lambda c: c["pass"].update(ccomp=6e-12),
                   lambda c: c["pass"].pop("cgd")):
        broken = copy.deepcopy(calibration)
        change(broken)
        with pytest.raises(CalibrationError):
            Regulator(broken, 240.0)
    broken = copy.deepcopy(calibration)
    broken["noise"].pop("gate_current")
    with pytest.raises(CalibrationError):
        bench.output_noise(Regulator(broken, 240.0), broken, 240.0)


# BIAS AND RE-ENTRY

def release_step(result):
    """First step out of SD held."""
    return int(np.nonzero(result["state"][:, 0] != ldo_model.SD_HELD)[0][0])


def test_bias_ok_after_an_en_low_time():
    regulator = Regulator(synthetic(), 240.0)
    # table points, the geometric middle of two, both ends held flat, and a dead start
    off = np.array([1e-7, 1e-6, math.sqrt(1e-7 * 1e-6), 1e-8, 1e-4, math.inf])
    expected = [0.1e-6, 0.12e-6, 0.11e-6, 0.1e-6, 0.14e-6, 0.15e-6]
    assert np.allclose(regulator.bias_ok_after(off), expected, rtol=1e-9)


def test_sequencer_waits_for_bias_ok_after_each_return_of_en():
    regulator = Regulator(synthetic(), 2400.0)
    clock = ldo_model.STEPS_PER_CLOCK
    # EN at step 8 from a dead start: bias_ok 0.15 us (15.4 steps) later at step 23, the first
    # CLK edge with it at step 24, and the release two edges later
    enable = np.zeros((120, 1), dtype=bool)
    enable[clock:] = True
    assert release_step(regulator.run(enable)) == 40
    # EN low for ten steps out of NM and back at step 42: bias_ok 0.1 us (10.2 steps) later at
    # step 52, so the release comes at step 72, not at 80 as after a dead start
    enable = np.ones((120, 1), dtype=bool)
    enable[32:42] = False
    result = regulator.run(enable, initial={"vout": 1.2, "gate": 1.0, "nm": True})
    assert result["state"][31, 0] == ldo_model.NM
    assert release_step({"state": result["state"][32:]}) + 32 == 72


def test_vout_falls_no_faster_as_en_drops_than_after():
    # the pull-up lifts the gate by 0.8 V as EN drops, so the pass device turns off within the step and
    # VOUT then falls through the load alone
    regulator = Regulator(synthetic(), 2400.0)
    vout, gate = regulator.settled(regulator.nm_level, 2400.0)
    result = regulator.run(np.zeros((3, 1), dtype=bool), initial={"vout": vout, "gate": gate, "nm": True})
    first = vout - result["vout"][0, 0]
    second = result["vout"][0, 0] - result["vout"][1, 0]
    assert 0 < first < 1.1 * second
    assert second == pytest.approx(vout * TIME_STEP / (2400 * 1.015e-9), rel=0.05)


def bias_waves(tmp_path, delays, dead=1.8e-6, supply=1.8, glitch=False):
    """bias_reentry.dat of a bias block whose bias_ok rises the given delays after each return of EN."""
    time = np.arange(0, 110e-6, 2e-9)
    enable = time >= BIAS_START_S
    ready = time >= BIAS_START_S + dead
    moment = BIAS_START_S
    for off, delay in zip(BIAS_OFF_S, delays):
        moment += BIAS_ON_S
        low = (time >= moment) & (time < moment + off)
        enable &= ~low
        ready &= ~((time >= moment) & (time < moment + off + delay))
        moment += off
    if glitch:
        ready |= (time >= moment + 0.1e-6) & (time < moment + 0.2e-6)
    np.savetxt(tmp_path / "bias_reentry.dat", np.column_stack([time, supply * enable, supply * ready]))


def bench_bias(delays):
    return read_bias({"start_us": 1.07, "bias_ok_us": 1.8, "iout_ua": 2.5,
                      "reentry_ok_us": delays[BIAS_OFF_S.index(1e-6)] * 1e6})


def test_bias_reentry_calibration_reads_each_delay(tmp_path):
    delays = np.linspace(1.4e-6, 1.66e-6, len(BIAS_OFF_S))
    bias_waves(tmp_path, delays)
    found = read_bias_reentry(str(tmp_path), 1.8, bench_bias(delays))
    assert found["reentry_off_s"] == list(BIAS_OFF_S)
    assert np.allclose(found["reentry_ok_s"], delays, atol=3e-9)


def test_bias_reentry_calibration_fails_on_bad_runs(tmp_path):
    delays = np.linspace(1.4e-6, 1.66e-6, len(BIAS_OFF_S))
    # a dead start or a re-entry that the bias bench does not see, and a glitch on bias_ok
    for waves in (dict(dead=1.9e-6), dict(delays=delays + 0.05e-6), dict(glitch=True)):
        bias_waves(tmp_path, **{"delays": delays, **waves})
        with pytest.raises(SimulationError):
            read_bias_reentry(str(tmp_path), 1.8, bench_bias(delays))
    bias_waves(tmp_path, delays)
    rows = np.loadtxt(tmp_path / "bias_reentry.dat")
    np.savetxt(tmp_path / "bias_reentry.dat", rows[:, :-1])
    with pytest.raises(SimulationError):
        read_bias_reentry(str(tmp_path), 1.8, bench_bias(delays))
    with pytest.raises(SimulationError):
        read_bias({"start_us": 1.07, "bias_ok_us": 1.8, "iout_ua": 2.5})


def test_missing_or_garbled_bias_calibration_fails():
    calibration = synthetic()
    for change in (lambda c: c["bias"].pop("reentry_ok_s"),
                   lambda c: c["bias"]["reentry_ok_s"].pop(),
                   lambda c: c["bias"].update(reentry_off_s=[1e-6, 1e-7, 1e-5]),
                   lambda c: c["bias"].update(reentry_ok_s=[0.1e-6, -0.12e-6, 0.14e-6]),
                   lambda c: c["bias"]["reentry_ok_s"].__setitem__(1, "late"),
                   lambda c: c["bias"].update(bias_ok_s=0.0)):
        broken = copy.deepcopy(calibration)
        change(broken)
        with pytest.raises(CalibrationError):
            Regulator(broken, 240.0)


# SEQUENCER

def test_sequencer_timing_matches_the_rtl():
    sequencer = ldo_model.Sequencer(1)
    states, codes, bleeds = [], [], []
    for _ in range(300):
        sequencer.clock(np.array([True]))
        states.append(int(sequencer.state[0]))
        codes.append(int(sequencer.code[0]))
        bleeds.append(bool(sequencer.bleed[0]))
    edge = {state: states.index(state) + 1 for state in (ldo_model.SD_WAIT, ldo_model.SS, ldo_model.NM)}
    assert edge == {ldo_model.SD_WAIT: 3, ldo_model.SS: 18, ldo_model.NM: 18 + 16 * 16}
    assert codes.index(1) + 1 == 34
    assert bleeds.index(False, 20) + 1 == 18 + 16 * 8


# FIGURES

def staircase(levels, baseline=0.0):
    """Per-step records of a ramp: 2 us of SD, 16 codes of 128 steps, then 5 us of NM."""
    per_code = 128
    state = [ldo_model.SD_WAIT] * 205 + [ldo_model.SS] * (CODES * per_code) + [ldo_model.NM] * 512
    code = [0] * 205 + [index for index in range(CODES) for _ in range(per_code)] + [CODES - 1] * 512
    vout = [baseline] * 205 + [levels[index] for index in range(CODES) for _ in range(per_code)]
    vout += [levels[-1]] * 512
    return np.array(vout), np.array(state), np.array(code)


def test_cycle_figures_of_a_clean_ramp():
    vout, state, code = staircase((np.arange(CODES) + 1) * LSB)
    found = bench.cycle_figures(vout, np.full(len(vout), 1e-3), state, code, (0, len(vout)))
    assert found["missed_steps"] == 0
    assert found["ramp_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["wake_us"] == pytest.approx((205 + 15 * 128) * TIME_STEP * 1e6, abs=0.02)
    assert found["inrush_ma"] == pytest.approx(1.0)


def test_cycle_figures_count_a_stuck_code():
    levels = (np.arange(CODES) + 1) * LSB
    levels[5] = levels[4]
    vout, state, code = staircase(levels)
    found = bench.cycle_figures(vout, np.zeros(len(vout)), state, code, (0, len(vout)))
    # step 5 is 0 LSB and step 6 is 2 LSB
    assert found["missed_steps"] == 2


def test_cycle_figures_of_a_ramp_that_never_settles():
    vout, state, code = staircase((np.arange(CODES) + 1) * LSB * 0.875)
    found = bench.cycle_figures(vout, np.zeros(len(vout)), state, code, (0, len(vout)))
    assert found["unsettled"] == 1
    assert found["wake_us"] == pytest.approx(len(vout) * TIME_STEP * 1e6)
    assert bench.worst([found, {"wake_us": 21.0}], "wake_us") == pytest.approx(found["wake_us"])
    assert bench.worst([{"wake_us": 21.0}, found], "wake_us") == pytest.approx(found["wake_us"])
    assert math.isnan(bench.worst([{"x": 1.0}, {"x": math.nan}], "x"))


def test_code_error_in_both_orders_and_garbled():
    model = np.arange(CODES) * 0.075
    transistors = model.copy()
    transistors[3] += 0.004
    transistors[9] -= 0.002
    assert bench.code_error(model, transistors) == pytest.approx(4.0)
    assert bench.code_error(transistors, model) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        bench.code_error(model[:15], transistors)
    with pytest.raises(ValueError):
        bench.code_error(np.where(model > 0.5, np.nan, model), transistors)


def test_waveform_difference_known_answer():
    time_a = np.linspace(0, 1e-6, 101)
    time_b = np.linspace(0, 1e-6, 57)
    assert bench.waveform_difference(time_a, time_a * 1e6, time_b, time_b * 1e6 + 0.005, 0, 1e-6) == \
        pytest.approx(0.005)
    bumped = time_a * 1e6
    bumped[50] += 0.02
    assert bench.waveform_difference(time_a, bumped, time_b, time_b * 1e6, 0, 1e-6) == pytest.approx(0.02)
    assert bench.waveform_difference(time_b, time_b * 1e6, time_a, bumped, 0, 1e-6) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        bench.waveform_difference(time_a, time_a, time_b, time_b, 0, 2e-6)


def test_reentry_waveform_covers_the_bench_on_its_clock():
    regulator = Regulator(synthetic(), 2400.0)
    time = np.arange(0, 16.001e-6, 1e-9)
    supply = regulator.supply
    release = 186 * ldo_model.CLOCK_PERIOD + 3e-9
    table = {"time": time, "v(vout)": np.full(len(time), 1.2),
             "v(en)": supply * ((time < 14e-6) | (time >= 14.1e-6)),
             "v(hold)": supply * ((time >= 14e-6) & (time < release))}
    model_time, vout, drop = bench.reentry_waveform(regulator, table)
    assert drop == pytest.approx(14e-6, abs=1e-9)
    assert model_time[-1] >= time[-1] and len(vout) == len(model_time)
    # each step is recorded at its end, so the model's CLK edges fall at the ends of steps 7, 15 and so
    # on, 3 ns after the bench's CLK as the release does (within the bench's 1 ns samples)
    edges = model_time[ldo_model.STEPS_PER_CLOCK - 1::ldo_model.STEPS_PER_CLOCK]
    assert np.allclose(np.mod(edges, ldo_model.CLOCK_PERIOD), 3e-9, atol=1e-9)


def test_integrated_white_noise():
    frequency = np.logspace(1, 6, 401)
    assert bench.integrated_noise(frequency, np.full(401, 1e-6)) == pytest.approx(1e-6 * math.sqrt(1e6 - 10),
                                                                                  rel=1e-6)
    with pytest.raises(ValueError):
        bench.integrated_noise(frequency[:200], np.full(200, 1e-6))


def test_model_noise_of_synthetic_blocks_is_the_closed_loop_input_noise():
    calibration = synthetic()
    regulator = Regulator(calibration, 240.0)
    frequency, density = bench.output_noise(regulator, calibration, 240.0)
    # at low frequency the EA's input noise and the divider's are multiplied by 1 / ratio = 2
    divider = math.sqrt(4 * ldo_model.BOLTZMANN * 300.15 * 5e4)
    assert density[0] == pytest.approx(2 * math.hypot(50e-9, divider), rel=0.05)


# BAD INPUT

def test_missing_or_garbled_calibration_fails():
    calibration = synthetic()
    broken = copy.deepcopy(calibration)
    del broken["pass"]["divider_top"]
    with pytest.raises(CalibrationError):
        Regulator(broken, 240.0)
    broken = copy.deepcopy(calibration)
    broken["ea"]["gm"][0][0] = "fast"
    with pytest.raises(CalibrationError):
        Regulator(broken, 240.0)
    broken = copy.deepcopy(calibration)
    broken["pass"]["cgd"][1] = float("nan")
    with pytest.raises(CalibrationError):
        Regulator(broken, 240.0)
    broken = copy.deepcopy(calibration)
    broken["dac"]["4"]["level"] = broken["dac"]["2"]["level"]
    with pytest.raises(CalibrationError):
        Regulator(broken, 240.0)


def test_spice_output_readers_fail_on_bad_input(tmp_path):
    assert parse_figures(["level_3 = 0.15", "noise"]) == {"level_3": 0.15}
    with pytest.raises(SimulationError):
        parse_figures(["level_3 = fast"])
    with pytest.raises(SimulationError):
        read_columns(str(tmp_path / "missing.dat"), 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(SimulationError):
        read_columns(str(garbled), 2)


def test_runner_keeps_figure_lines_whole_and_fails_on_errors(tmp_path, monkeypatch):
    # a stand-in ngspice that writes a note to stderr in the middle of a figure line on stdout
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "printf 'cc_5 = 1.3'\n"
                      "printf 'Note: Starting dynamic gmin stepping\\n' >&2\n"
                      "printf '3905E-11\\n'\n"
                      "grep -q broken run.sp && printf 'Error: no such vector\\n' >&2\n"
                      "exit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text("")
    runner = Runner(str(tmp_path / "runs"), str(header), str(header), str(tmp_path))
    figures, _ = runner.run("whole", "* title", "* body")
    assert figures == {"cc_5": pytest.approx(1.33905e-11)}
    with pytest.raises(SimulationError):
        runner.run("broken", "* title", "* broken")


def test_corner_frequency_of_a_first_order_source():
    frequency = np.logspace(3, 9, 121)
    magnitude = 1e5 / np.abs(1 + 1j * frequency / 2e6)
    assert corner_frequency(frequency, magnitude) == pytest.approx(2e6, rel=0.01)
    with pytest.raises(SimulationError):
        corner_frequency(frequency, np.full(121, 1e5))


def test_step_time_constants_of_exponential_codes():
    time = np.arange(0, STEP_START_S + CODES * STEP_PERIOD_S, 1e-9)
    ref = np.zeros_like(time)
    constants = np.where(np.arange(CODES) % 2, 0.2e-6, 0.05e-6)
    for code in range(CODES):
        edge = STEP_START_S + code * STEP_PERIOD_S
        after = time >= edge
        ref[after] += 0.0375 * (1 - np.exp(-(time[after] - edge) / constants[code]))
    found = step_time_constants(time, ref)
    assert np.allclose(found, constants, rtol=0.03)
    with pytest.raises(SimulationError):
        step_time_constants(time, -ref)


def test_zero_crossing_and_divider_solution():
    x = np.linspace(-1, 1, 21)
    assert zero_crossing(x, x - 0.25) == pytest.approx(0.25)
    assert zero_crossing(x, 0.25 - x) == pytest.approx(0.25)
    with pytest.raises(SimulationError):
        zero_crossing(x, x ** 2 - 0.25)
    omega = 2 * math.pi * 1e5
    top, bottom, feed_forward, ground = 1e5, 1e5, 4.4e-12, 60e-15
    admittance_top = 1 / top + 1j * omega * feed_forward
    admittance_bottom = 1 / bottom + 1j * omega * ground
    transfer = admittance_top / (admittance_top + admittance_bottom)
    found = solve_divider(transfer, omega, top, bottom)
    assert found[0] == pytest.approx(feed_forward, rel=1e-6)
    assert found[1] == pytest.approx(ground, rel=1e-6)


def test_resistor_sigma_needs_the_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(SimulationError):
        bench.resistor_sigma(0.69, 62.5)
