import os

import numpy as np

from model.ldo_model import CLOCK_PERIOD
from model.spice import SimulationError, need, read_columns

CODES = 16
VREF = 0.6
VREF_SOURCE_OHM = 100.0
SOURCE_SWEEP_TOP_HZ = 1e12
EA_GATE_LEVELS = (0.4, 0.8, 1.2)
EA_SWEEP_V = 0.01
EA_SWEEP_STEP_V = 0.0005
EA_STEER_V = 0.3
PASS_GATE_STEP_V = 0.01
PASS_VOUT_STEP_V = 0.05
CAPACITANCE_GATES = (0.3, 0.6, 0.8, 1.0, 1.2, 1.4)
BUFFER_COMP_V = (-0.5, 1.0, 0.01)  # comp grid, from where the substrate junctions take over to common gate off
BUFFER_GATE_STEP_V = 0.05
BUFFER_ANCHOR_GATE_V = 1.2
BUFFER_REST_GATE_V = 0.8
NOISE_POINTS = "dec 10 10 1meg"
BIAS_OFF_S = (0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6, 30e-6)  # EN low times, up to the longest of the gating runs
BIAS_BENCH_OFF_S = 1e-6  # the bias bench's own EN low pulse
BIAS_START_S = 1e-6
BIAS_ON_S = 8e-6
BIAS_EDGE_S = 2e-9


def gray_controls(code):
    """seg1, seg0, tap1, tap0 of a ramp code: seg = (G3, G2), tap = (G1 ^ G3 ^ G2, G0)."""
    gray = code ^ (code >> 1)
    g3, g2, g1, g0 = (gray >> 3) & 1, (gray >> 2) & 1, (gray >> 1) & 1, gray & 1
    return g3, g2, g1 ^ g3 ^ g2, g0


def control_sources(names, levels):
    return "\n".join(f"v{name} {name}_drive 0 {level}\nr{name} {name}_drive {name} 1k"
                     for name, level in zip(names, levels))


BIAS_FED = """
* SUPPLY AND BIAS
vsupply vin 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vin 0 en ib_ea ib_pass bias_ok ldo_bias
"""


# DAC AND MUX

def dac_deck(supply):
    lines = ["* SUPPLY AND REFERENCE",
             "vsupply vin 0 {vdd}",
             f"vref vref_source 0 {VREF}",
             f"rref vref_source vref {VREF_SOURCE_OHM:g}",
             "cref vref 0 10p",
             control_sources(("seg1", "seg0", "tap1", "tap0", "hold", "ref_sel"), ["0"] * 6),
             "xdac vin 0 vref seg1 seg0 tap1 tap0 hold dac_out ldo_dac",
             "xmux vin 0 vref dac_out hold ref_sel ref_ea ldo_mux",
             "cw_dac dac_out 0 15f",
             "cw_ref ref_ea 0 30f",
             "cw_vref vref 0 45f",
             "* The EA input is left off: the model couples it to ref_ea and fb itself.",
             "* PROBE",
             "iprobe 0 ref_ea dc 0 ac 1",
             ".control",
             "set wr_singlescale",
             "option numdgt=8"]

    def state(label, seg1, seg0, tap1, tap0, hold, ref_sel):
        out = [f"alter v{name} dc = {level * supply}" for name, level in
               (("seg1", seg1), ("seg0", seg0), ("tap1", tap1), ("tap0", tap0), ("hold", hold),
                ("ref_sel", ref_sel))]
        out += [
               "op",
               "let level = v(ref_ea)",
               "let iref = -i(vref)",
               f'echo "level_{label} = $&level"',
               f'echo "iref_{label} = $&iref"',
               "destroy all",
               "ac lin 1 10 10",
               "let zlow = real(v(ref_ea))",
               f'echo "rth_{label} = $&zlow"',
               "destroy all",
               f"ac dec 20 1k {SOURCE_SWEEP_TOP_HZ:g}",
               "let magnitude = mag(v(ref_ea))",
               f"wrdata source_{label}.dat magnitude",
               "destroy all"]
        return out

    for code in range(CODES):
        lines += state(str(code), *gray_controls(code), 0, 0)
    lines += state("held", 0, 0, 0, 0, 1, 0)
    lines += state("nm", *gray_controls(CODES - 1), 0, 1)
    lines.append(".endc")
    return "\n".join(lines)


def corner_frequency(frequency, magnitude):
    """Frequency at which an impedance has fallen to 1/sqrt(2) of its low-frequency value."""
    target = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude <= target)[0]
    if len(below) == 0 or below[0] == 0:
        raise SimulationError("the source impedance has no corner inside the sweep")
    index = below[0]
    fraction = (magnitude[index - 1] - target) / (magnitude[index - 1] - magnitude[index])
    return float(10 ** (np.log10(frequency[index - 1])
                        + fraction * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))))


def read_dac(figures, folder):
    """Level, reference current and source resistance of each state, and the time constant of
    its source at ref_ea from the corner of its impedance. The Y taps are distributed RC lines,
    so the corner gives their dominant time constant."""
    calibration = {}
    for label in [str(code) for code in range(CODES)] + ["held", "nm"]:
        level, iref, rth = need(figures, [f"level_{label}", f"iref_{label}", f"rth_{label}"], "dac")
        sweep = read_columns(os.path.join(folder, f"source_{label}.dat"), 2)
        tau = 1 / (2 * np.pi * corner_frequency(sweep[:, 0], sweep[:, 1]))
        calibration[label] = {"level": level, "iref": iref, "rth": rth, "tau": tau, "cth": tau / rth}
    return calibration


STEP_START_S = 0.5e-6
STEP_PERIOD_S = 1.25e-6
STEP_EDGE_S = 2e-9


def dac_step_deck(supply):
    """The codes stepped as the sequencer steps them, from SD held, with ref_ea loaded as in the core
    less the EA input."""
    times = [STEP_START_S + code * STEP_PERIOD_S for code in range(CODES)]
    waves = {name: [] for name in ("seg1", "seg0", "tap1", "tap0")}
    for code, time in enumerate(times):
        for name, level in zip(waves, gray_controls(code)):
            waves[name].append((time, level * supply))
    lines = ["* SUPPLY AND REFERENCE",
             "vsupply vin 0 {vdd}",
             f"vref vref_source 0 {VREF}",
             f"rref vref_source vref {VREF_SOURCE_OHM:g}",
             "cref vref 0 10p",
             "* CONTROLS"]
    for name, points in waves.items():
        pwl = ["0", f"{points[0][1]}"]
        for time, level in points[1:]:
            previous = pwl[-1]
            pwl += [f"{time:.9g}", previous, f"{time + STEP_EDGE_S:.9g}", f"{level}"]
        lines.append(f"v{name} {name}_drive 0 pwl({' '.join(pwl)})")
        lines.append(f"r{name} {name}_drive {name} 1k")
    lines += [f"vhold hold_drive 0 pwl(0 {supply} {STEP_START_S:.9g} {supply} {STEP_START_S + STEP_EDGE_S:.9g} 0)",
              "rhold hold_drive hold 1k",
              "vref_sel ref_sel 0 0",
              "xdac vin 0 vref seg1 seg0 tap1 tap0 hold dac_out ldo_dac",
              "xmux vin 0 vref dac_out hold ref_sel ref_ea ldo_mux",
              "cw_dac dac_out 0 15f",
              "cw_ref ref_ea 0 30f",
              "cw_vref vref 0 45f",
              ".control",
              "set wr_singlescale",
              "option numdgt=8",
              f"tran 2n {STEP_START_S + CODES * STEP_PERIOD_S:.9g}",
              "wrdata steps.dat v(ref_ea)",
              ".endc"]
    return "\n".join(lines)


def step_time_constants(time, ref):
    """For each code, the time from its edge to 63.2% of the way from the level before the edge to
    the level at the end of the code."""
    constants = []
    for code in range(CODES):
        edge = STEP_START_S + code * STEP_PERIOD_S
        end = edge + STEP_PERIOD_S
        before = float(np.interp(edge, time, ref))
        after = float(np.interp(end - 2 * STEP_EDGE_S, time, ref))
        if after - before <= 0:
            raise SimulationError(f"dac steps: code {code} does not rise")
        window = (time > edge) & (time < end)
        target = before + (1 - np.exp(-1)) * (after - before)
        crossed = np.nonzero(window & (ref >= target))[0]
        if len(crossed) == 0:
            raise SimulationError(f"dac steps: code {code} never settles")
        index = crossed[0]
        time_at = time[index - 1] + (target - ref[index - 1]) * (time[index] - time[index - 1]) / (ref[index] - ref[index - 1])
        constants.append(max(time_at - edge - STEP_EDGE_S / 2, 1e-12))
    return constants


# ERROR AMPLIFIER

def ea_deck(supply, common_modes):
    lines = [BIAS_FED,
             "xpass_mirror ib_pass ib_pass 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "* INPUTS: ref at the common mode, fb = ref - e",
             "vcm ref 0 dc 0.3 ac 0",
             "ve ref fb dc 0 ac 0",
             "xea vin 0 ref fb out ib_ea ldo_ea",
             "vout out 0 0.9",
             ".control",
             "set wr_singlescale",
             "option numdgt=8"]
    index = 0
    for common_mode in common_modes:
        lines.append(f"alter vcm dc = {common_mode:.6f}")
        for gate in EA_GATE_LEVELS:
            lines.append(f"alter vout dc = {gate}")
            lines.append(f"dc ve {-EA_SWEEP_V} {EA_SWEEP_V} {EA_SWEEP_STEP_V}")
            lines.append(f"wrdata transfer_{index}.dat -i(vout)")
            lines.append("destroy all")
            index += 1
    # input capacitances at the NM common mode, differential then common
    lines += [f"alter vcm dc = {common_modes[-1]:.6f}",
              "alter vout dc = 0.8",
              "alter ve acmag = 1",
              "ac lin 1 1meg 1meg",
              "let differential = abs(imag(i(ve))) / (2 * pi * 1meg)",
              'echo "input_differential = $&differential"',
              "destroy all",
              "alter ve acmag = 0",
              "alter vcm acmag = 1",
              "ac lin 1 1meg 1meg",
              "let common = abs(imag(i(vcm))) / (2 * pi * 1meg)",
              'echo "input_common = $&common"',
              "destroy all",
              "alter vcm acmag = 0"]
    # output range, whole tail steered each way
    lines.append("alter vcm dc = 0.3")
    for side, steer in (("sink", EA_STEER_V), ("source", -EA_STEER_V)):
        lines.append(f"alter ve dc = {steer}")
        lines.append(f"dc vout 0 {supply} 0.01")
        lines.append(f"wrdata range_{side}.dat -i(vout)")
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def zero_crossing(x, y):
    """x at which y crosses zero, linear between the two samples around it; the crossing must be single."""
    sign = np.sign(y)
    changes = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    changes = [index for index in changes if not (y[index] == 0 and index > 0 and y[index - 1] == 0)]
    if len(changes) != 1:
        raise SimulationError(f"{len(changes)} zero crossings where one is expected")
    index = changes[0]
    if y[index + 1] == y[index]:
        return float(x[index])
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def read_ea(figures, folder, common_modes):
    """Offset and transconductance over common mode and output level, and the output range.
    The tables hold the current that the output sinks, which rises with e = ref - fb."""
    offset = np.zeros((len(common_modes), len(EA_GATE_LEVELS)))
    gm = np.zeros_like(offset)
    index = 0
    for row in range(len(common_modes)):
        for column in range(len(EA_GATE_LEVELS)):
            data = read_columns(os.path.join(folder, f"transfer_{index}.dat"), 2)
            e, sink = data[:, 0], data[:, 1]
            offset[row, column] = zero_crossing(e, sink)
            gm[row, column] = float(np.interp(offset[row, column], e, np.gradient(sink, e)))
            index += 1
    if np.any(gm <= 0):
        raise SimulationError("ea: the output does not sink more as e rises")
    sink_range = read_columns(os.path.join(folder, "range_sink.dat"), 2)
    source_range = read_columns(os.path.join(folder, "range_source.dat"), 2)
    if np.max(sink_range[:, 1]) <= 0 or np.max(-source_range[:, 1]) <= 0:
        raise SimulationError("ea: no output current when steered")
    differential, common = need(figures, ["input_differential", "input_common"], "ea")
    return {"common_modes": list(common_modes), "gate_levels": list(EA_GATE_LEVELS),
            "input_differential": differential, "input_common": common,
            "offset": offset.tolist(), "gm": gm.tolist(),
            "range_gate": sink_range[:, 0].tolist(),
            "range_sink": sink_range[:, 1].tolist(), "range_source": (-source_range[:, 1]).tolist()}


def ea_noise_deck(offset, gate):
    return "\n".join([BIAS_FED,
                      "xpass_mirror ib_pass ib_pass 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                      f"vcm ref 0 {VREF - 0.0005}",
                      f"ve ref fb dc {offset} ac 1",
                      "xea vin 0 ref fb out ib_ea ldo_ea",
                      "vsense out held 0",
                      f"vout held 0 {gate}",
                      "* output current as a voltage, so .noise can refer it to the input",
                      "hsense current 0 vsense 1",
                      ".control",
                      "op",
                      "let iq = -i(vsupply)",
                      'echo "ea_supply_a = $&iq"',
                      f"noise v(current) ve {NOISE_POINTS}",
                      "setplot noise1",
                      "set wr_singlescale",
                      "option numdgt=8",
                      "wrdata ea_noise.dat inoise_spectrum",
                      ".endc"])


# PASS DEVICE

def pass_deck(supply, gate_levels, rest_comp, vbuf):
    """The pass block with comp held at its rest level, so that the capacitances of gate, comp and
    VOUT come apart at 100 kHz. vbuf is held as well, because xbuf_cg's gate capacitance would
    otherwise carry comp's swing into it through its high-impedance diode."""
    lines = [BIAS_FED,
             "xea_mirror ib_ea ib_ea 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3",
             "vvout vout 0 dc 1.2 ac 0",
             "vgate gate 0 dc 0.9 ac 0",
             f"vcomp xpass.comp 0 dc {rest_comp:.6f} ac 0",
             f"vbuf_hold xpass.vbuf 0 {vbuf:.6f}",
             control_sources(("hold", "park", "bleed"), ["0"] * 3),
             "xpass vin 0 vout gate fb ib_pass hold park bleed ldo_pass",
             ".control",
             "set wr_singlescale",
             "option numdgt=8",
             "* pass device over gate and output, as the current into VOUT, which the buffer does not reach",
             f"dc vgate 0 {supply} {PASS_GATE_STEP_V} vvout 0 {supply} {PASS_VOUT_STEP_V}",
             "let ipass = i(vvout)",
             "wrdata pass.dat v(vout) ipass",
             "destroy all",
             "* divider, pass device off",
             f"alter vgate dc = {supply}",
             "op",
             "let ratio = v(fb) / v(vout)",
             "let idiv = -i(vvout)",
             'echo "divider_ratio = $&ratio"',
             'echo "divider_current = $&idiv"',
             "destroy all",
             "* VOUT sinks: divider, then with the bleeder, then with the clamp",
             f"dc vvout 0 {supply} 0.01",
             "wrdata vout_off.dat -i(vvout)",
             "destroy all",
             f"alter vbleed dc = {supply}",
             f"dc vvout 0 {supply} 0.01",
             "wrdata vout_bleed.dat -i(vvout)",
             "destroy all",
             "alter vbleed dc = 0",
             f"alter vpark dc = {supply}",
             f"dc vvout 0 {supply} 0.01",
             "wrdata vout_clamp.dat -i(vvout)",
             "destroy all",
             "* gate with the buffer alone, then parked, with the park's own supply current",
             "alter vvout dc = 0",
             "alter vpark dc = 0",
             f"dc vgate 0 {supply} 0.005",
             "wrdata gate_buffer.dat -i(vgate)",
             "destroy all",
             f"alter vpark dc = {supply}",
             f"dc vgate 0 {supply} 0.005",
             "wrdata gate_park.dat -i(vgate)",
             "let isupply = -i(vsupply)",
             "wrdata supply_park.dat isupply",
             "destroy all",
             "* gate pull-up while SD is held",
             "alter vpark dc = 0",
             f"alter vhold dc = {supply}",
             f"dc vgate 0 {supply} 0.005",
             "wrdata gate_hold.dat -i(vgate)",
             "destroy all",
             "alter vhold dc = 0",
             "alter vvout dc = 1.2"]
    # capacitances at 100 kHz, where the divider's conductance is small against them
    for index, gate in enumerate(gate_levels):
        lines += [f"alter vgate dc = {gate}",
                  "alter vgate acmag = 1",
                  "ac lin 1 100k 100k",
                  "let cgate = imag(-i(vgate)) / (2 * pi * 100k)",
                  f'echo "cgate_{index} = $&cgate"',
                  "destroy all",
                  "alter vgate acmag = 0",
                  "alter vvout acmag = 1",
                  "ac lin 1 100k 100k",
                  "let cgd = imag(i(vgate)) / (2 * pi * 100k)",
                  "let cc = imag(i(vcomp)) / (2 * pi * 100k)",
                  f'echo "cgd_{index} = $&cgd"',
                  f'echo "cc_{index} = $&cc"',
                  "let hfb_re = real(v(fb))",
                  "let hfb_im = imag(v(fb))",
                  f'echo "hfb_re_{index} = $&hfb_re"',
                  f'echo "hfb_im_{index} = $&hfb_im"',
                  "destroy all",
                  "alter vvout acmag = 0",
                  "alter vcomp acmag = 1",
                  "ac lin 1 100k 100k",
                  "let ccomp = imag(-i(vcomp)) / (2 * pi * 100k)",
                  f'echo "ccomp_{index} = $&ccomp"',
                  "destroy all",
                  "alter vcomp acmag = 0"]
    lines.append(".endc")
    return "\n".join(lines)


def read_pass(figures, folder, supply, gate_levels):
    data = read_columns(os.path.join(folder, "pass.dat"), 3)
    vout, current = data[:, 1], data[:, 2]
    gates = np.round(np.arange(0, supply + 1e-9, PASS_GATE_STEP_V), 6)
    if len(current) % len(gates):
        raise SimulationError("pass.dat: the sweep is not a whole grid")
    outputs = len(current) // len(gates)
    grid = current.reshape(outputs, len(gates))
    vout_grid = vout.reshape(outputs, len(gates))[:, 0]

    ratio, divider_current = need(figures, ["divider_ratio", "divider_current"], "pass")
    off = read_columns(os.path.join(folder, "vout_off.dat"), 2)
    bleed = read_columns(os.path.join(folder, "vout_bleed.dat"), 2)
    clamp = read_columns(os.path.join(folder, "vout_clamp.dat"), 2)
    buffer = read_columns(os.path.join(folder, "gate_buffer.dat"), 2)
    park = read_columns(os.path.join(folder, "gate_park.dat"), 2)
    park_supply = read_columns(os.path.join(folder, "supply_park.dat"), 2)
    hold = read_columns(os.path.join(folder, "gate_hold.dat"), 2)

    # park source and pull-up as the current that each puts into the gate; the sweeps hold the
    # current that vgate had to supply, less the buffer's, which the model takes from its own tables
    if not (np.array_equal(park[:, 0], hold[:, 0]) and np.array_equal(park[:, 0], buffer[:, 0])):
        raise SimulationError("pass: park, pull-up and buffer sweeps differ")
    park_gate = zero_crossing(park[:, 0], park[:, 1])
    park_supply_current = float(np.interp(park_gate, park_supply[:, 0], park_supply[:, 1]))

    capacitance = []
    for index in range(len(gate_levels)):
        cgate, cgd, cc, ccomp, hre, him = need(figures, [f"cgate_{index}", f"cgd_{index}", f"cc_{index}",
                                                         f"ccomp_{index}", f"hfb_re_{index}", f"hfb_im_{index}"],
                                               "pass")
        capacitance.append((cgate, cgd, complex(hre, him), cc, ccomp))
    resistance_total = 1.2 / divider_current
    resistance_bottom = ratio * resistance_total
    resistance_top = resistance_total - resistance_bottom
    # feed-forward capacitor and fb's own capacitance from the divider's response at 100 kHz
    feed_forward, fb_capacitance = solve_divider(capacitance[-1][2], 2 * np.pi * 1e5,
                                                 resistance_top, resistance_bottom)
    return {
        "gates": gates.tolist(), "vouts": vout_grid.tolist(), "current": grid.tolist(),
        "divider_top": resistance_top, "divider_bottom": resistance_bottom,
        "vout_grid": off[:, 0].tolist(),
        "bleed": (bleed[:, 1] - off[:, 1]).tolist(),
        "clamp": (clamp[:, 1] - off[:, 1]).tolist(),
        "gate_grid": park[:, 0].tolist(), "park_current": (buffer[:, 1] - park[:, 1]).tolist(),
        "pullup_current": (buffer[:, 1] - hold[:, 1]).tolist(), "park_gate": park_gate,
        "park_supply": park_supply_current,
        "cap_gates": list(gate_levels),
        "cgate": [c[0] for c in capacitance], "cgd": [c[1] for c in capacitance],
        "feed_forward": feed_forward, "fb_capacitance": fb_capacitance,
        "cc": capacitance[-1][3], "ccomp": capacitance[-1][4],
    }


def solve_divider(transfer, omega, top, bottom):
    """Cff and fb's capacitance to ground from H = v(fb)/v(vout) at one frequency:
    (1/Rb + jw Cb) H = (1/Rt + jw Cff)(1 - H)."""
    one_less = 1 - transfer
    # unknowns x = (Cff, Cb); real and imaginary parts of jw Cff (1-H) - jw Cb H = H/Rb - (1-H)/Rt
    rhs = transfer / bottom - one_less / top
    matrix = np.array([[(1j * omega * one_less).real, (-1j * omega * transfer).real],
                       [(1j * omega * one_less).imag, (-1j * omega * transfer).imag]])
    solution = np.linalg.solve(matrix, np.array([rhs.real, rhs.imag]))
    return float(solution[0]), float(solution[1])


# CURRENT BUFFER

def buffer_gates(supply):
    """Gate levels of the buffer sweep, from 0 to the last whole step at or under VIN, as
    ngspice steps them."""
    steps = int(np.floor(supply / BUFFER_GATE_STEP_V + 1e-6))
    return np.round(np.arange(steps + 1) * BUFFER_GATE_STEP_V, 6)


def buffer_deck(supply):
    """comp held over its range and the gate over its own, with VOUT at VIN, so the pass device
    carries nothing and the block's supply current is the buffer's."""
    low, high, step = BUFFER_COMP_V
    return "\n".join([BIAS_FED,
                      "xea_mirror ib_ea ib_ea 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3",
                      f"vvout vout 0 {supply}",
                      "vgate gate 0 0.9",
                      "vcomp xpass.comp 0 0.3",
                      "vblock vin vin_block 0",
                      control_sources(("hold", "park", "bleed"), ["0"] * 3),
                      "xpass vin_block 0 vout gate fb ib_pass hold park bleed ldo_pass",
                      ".control",
                      "set wr_singlescale",
                      "option numdgt=8",
                      f"dc vcomp {low} {high} {step} vgate 0 {buffer_gates(supply)[-1]} {BUFFER_GATE_STEP_V}",
                      "let into_gate = i(vgate)",
                      "let into_comp = i(vcomp)",
                      "let block_supply = i(vblock)",
                      "wrdata buffer.dat v(gate) into_gate into_comp block_supply",
                      "destroy all",
                      "op",
                      "let vbuf = v(xpass.vbuf)",
                      'echo "vbuf = $&vbuf"',
                      ".endc"])


def read_buffer(figures, folder, supply):
    """xbuf_src, xbuf_cg and xbuf_sink as three currents from the two that the sweep gives:
    into the gate, xbuf_src less xbuf_cg, and into comp, xbuf_cg less xbuf_sink. Their sum
    is xbuf_src less xbuf_sink, a function of the gate plus one of comp, and fixes both once
    xbuf_src is known at one point: comp at the top of its grid and the gate above it, where
    xbuf_cg is off."""
    data = read_columns(os.path.join(folder, "buffer.dat"), 5)
    low, high, step = BUFFER_COMP_V
    comps = np.round(np.arange(low, high + step / 2, step), 6)
    gates = buffer_gates(supply)
    if data.shape[0] != len(comps) * len(gates):
        raise SimulationError("buffer.dat: the sweep is not a whole grid")
    swept_comps = data[:len(comps), 0]
    swept_gates = data[::len(comps), 1]
    if not (np.allclose(swept_comps, comps, atol=1e-6) and np.allclose(swept_gates, gates, atol=1e-6)):
        raise SimulationError("buffer.dat: the sweep does not match its grid")
    into_gate = data[:, 2].reshape(len(gates), len(comps))
    into_comp = data[:, 3].reshape(len(gates), len(comps))
    block_supply = data[:, 4].reshape(len(gates), len(comps))

    anchor = int(np.argmin(np.abs(gates - BUFFER_ANCHOR_GATE_V)))
    total = into_gate + into_comp
    sink = into_gate[anchor, -1] - total[anchor, :]
    source = total[:, -1] + sink[-1]
    common_gate = source[:, None] - into_gate
    # with comp under ground and the gate high, xbuf_cg's substrate current spoils the separation
    # by a fraction of a percent of the milliamps it then carries
    rest = float(np.median(np.abs(source)))
    mismatch = np.abs(total - (source[:, None] - sink[None, :])) / (rest + np.abs(common_gate))
    if np.max(mismatch) > 0.01:
        raise SimulationError(f"buffer: xbuf_src and xbuf_sink do not separate ({np.max(mismatch):.3g} of the current)")
    if np.max(np.abs(common_gate[anchor:, -1])) > 0.01 * rest:
        raise SimulationError("buffer: xbuf_cg still conducts with comp at the top of its grid")

    # rest of comp where xbuf_cg carries what xbuf_sink takes, and the gate's balance there
    rest_row = int(np.argmin(np.abs(gates - BUFFER_REST_GATE_V)))
    rest_comp = zero_crossing(comps, into_comp[rest_row])
    gm = -float(np.interp(rest_comp, comps, np.gradient(common_gate[rest_row], comps)))
    if gm <= 0:
        raise SimulationError("buffer: xbuf_cg does not carry more as comp falls")
    supply_at_rest = np.array([np.interp(rest_comp, comps, row) for row in block_supply])
    if np.min(supply_at_rest - source) <= 0:
        raise SimulationError("buffer: the block draws less from VIN than xbuf_src carries")
    vbuf, = need(figures, ["vbuf"], "buffer")
    return {"comps": comps.tolist(), "gates": gates.tolist(), "vbuf": vbuf,
            "source": source.tolist(), "sink": sink.tolist(), "common_gate": common_gate.tolist(),
            "block_supply": (supply_at_rest - source).tolist(),
            "rest_comp": rest_comp, "rest_gate": float(gates[rest_row]), "gm": gm,
            "rest_current": float(np.interp(rest_comp, comps, sink)),
            "gate_balance": float(np.interp(rest_comp, comps, into_gate[rest_row]))}


def pass_noise_deck(gate):
    """VOUT's current noise with the gate held, then the gate's own with VOUT held, which the buffer's
    sources and the replica behind xbuf_src put in."""
    return "\n".join([BIAS_FED,
                      "xea_mirror ib_ea ib_ea 0 0 sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3",
                      "vsense vout held 0",
                      "vvout held 0 1.2",
                      "vgate_sense gate gate_held 0",
                      f"vgate gate_held 0 dc {gate} ac 1",
                      control_sources(("hold", "park", "bleed"), ["0"] * 3),
                      "xpass vin 0 vout gate fb ib_pass hold park bleed ldo_pass",
                      "* currents as voltages, so .noise can refer them to the output",
                      "hsense current 0 vsense 1",
                      "hgate_sense gate_current 0 vgate_sense 1",
                      ".control",
                      "set wr_singlescale",
                      "option numdgt=8",
                      f"noise v(current) vgate {NOISE_POINTS}",
                      "setplot noise1",
                      "wrdata pass_noise.dat onoise_spectrum",
                      f"noise v(gate_current) vgate {NOISE_POINTS}",
                      "setplot noise3",
                      "wrdata gate_noise.dat onoise_spectrum",
                      ".endc"])


def nominal_gate(block, load=5e-3):
    """Gate voltage at which the pass device carries the load and the divider at 1.2 V."""
    current = np.asarray(block["current"])
    row = int(np.argmin(np.abs(np.asarray(block["vouts"]) - 1.2)))
    drain = current[row] - current[row, -1]
    target = load + 1.2 / (block["divider_top"] + block["divider_bottom"])
    # the drain current falls as the gate rises
    return float(np.interp(-target, -drain, block["gates"]))


# BIAS

def bias_deck(root):
    """The bias block's own start-up bench, as committed."""
    with open(os.path.join(root, "benches", "bias.sp")) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return lines[0], "\n".join(body)


def read_bias(figures):
    start, ok, current, reentry_ok = need(figures, ["start_us", "bias_ok_us", "iout_ua", "reentry_ok_us"], "bias")
    return {"start_s": start * 1e-6, "bias_ok_s": ok * 1e-6, "ea_bias_a": current * 1e-6,
            "bench_reentry_ok_s": reentry_ok * 1e-6}


def bias_reentry_deck():
    """The bias bench's load from a dead start, then EN low for each off time in turn, with EN high
    long enough between them for the bias and the replica to settle."""
    points = [(0, "0"), (BIAS_START_S, "0"), (BIAS_START_S + BIAS_EDGE_S, "{vdd}")]
    time = BIAS_START_S
    for off in BIAS_OFF_S:
        time += BIAS_ON_S
        points += [(time, "{vdd}"), (time + BIAS_EDGE_S, "0"), (time + off, "0"), (time + off + BIAS_EDGE_S, "{vdd}")]
        time += off
    wave = " ".join(f"{moment:.9g} {level}" for moment, level in points)
    return "\n".join([
        "* SUPPLY AND EN",
        "vsupply supply 0 {vdd}",
        "rsupply supply vin 0.5",
        f"venable enable_drive 0 pwl({wave})",
        "renable enable_drive en 1k",
        "* BIAS, LOADED AS IN THE BIAS BENCH",
        "xbias vin 0 en ib_ea ib_pass bias_ok ldo_bias",
        "cw_ib_ea ib_ea 0 30f",
        "cw_ib_pass ib_pass 0 45f",
        "xea vin 0 ea_ref fb gate ib_ea ldo_ea",
        "xpass vin 0 vout gate fb ib_pass hold park bleed ldo_pass",
        "rload vout 0 240",
        "cload vout 0 1n",
        "rref ea_ref 0 1k",
        "vhold hold_drive 0 {vdd}",
        "rhold hold_drive hold 1k",
        "rpark park 0 1k",
        "rbleed bleed 0 1k",
        "* Gear integration, as in the bias bench.",
        ".options method=gear",
        ".control",
        "save v(en) v(bias_ok)",
        f"tran 2n {time + BIAS_ON_S:.9g} 0 10n",
        "set wr_singlescale",
        "option numdgt=8",
        "wrdata bias_reentry.dat v(en) v(bias_ok)",
        ".endc"])


def rising_crossings(time, value, level):
    """Times at which value rises through level, linear between samples."""
    below = value < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def read_bias_reentry(folder, supply, bias):
    """EN to bias_ok after each EN low time, checked against the bias bench: its dead start and its
    re-entry after 1 us must agree with the same starts here to a quarter of a CLK period."""
    data = read_columns(os.path.join(folder, "bias_reentry.dat"), 3)
    time = data[:, 0]
    enable = rising_crossings(time, data[:, 1], supply / 2)
    ready = rising_crossings(time, data[:, 2], supply / 2)
    starts = len(BIAS_OFF_S) + 1
    if len(enable) != starts or len(ready) != starts or not np.all(enable < ready):
        raise SimulationError("bias re-entry: bias_ok does not rise once after each rise of EN")
    if np.any(ready[:-1] > enable[1:]):
        raise SimulationError("bias re-entry: bias_ok is not up before EN falls")
    delays = ready - enable
    tolerance = CLOCK_PERIOD / 4
    if abs(delays[0] - bias["bias_ok_s"]) > tolerance:
        raise SimulationError("bias re-entry: the dead start disagrees with the bias bench")
    if abs(delays[1 + BIAS_OFF_S.index(BIAS_BENCH_OFF_S)] - bias["bench_reentry_ok_s"]) > tolerance:
        raise SimulationError("bias re-entry: the start after the bench's EN low pulse disagrees with the bias bench")
    return {"reentry_off_s": list(BIAS_OFF_S), "reentry_ok_s": delays[1:].tolist()}


# WHOLE CALIBRATION

def calibrate(runner, supply, temperature):
    """Every block run that the model needs, at the runner's corner."""
    calibration = {"supply": supply, "temperature": temperature}
    figures, folder = runner.run("cal_dac", "ramp model calibration: DAC and mux levels", dac_deck(supply))
    calibration["dac"] = read_dac(figures, folder)
    _, folder = runner.run("cal_dac_steps", "ramp model calibration: DAC steps at ref_ea", dac_step_deck(supply))
    steps = read_columns(os.path.join(folder, "steps.dat"), 2)
    for code, constant in enumerate(step_time_constants(steps[:, 0], steps[:, 1])):
        calibration["dac"][str(code)]["tau_small_signal"] = calibration["dac"][str(code)]["tau"]
        calibration["dac"][str(code)]["tau"] = constant
    common_modes = [calibration["dac"][str(code)]["level"] for code in range(CODES)]
    figures, folder = runner.run("cal_ea", "ramp model calibration: EA transfer and input",
                                 ea_deck(supply, common_modes))
    calibration["ea"] = read_ea(figures, folder, common_modes)
    figures, folder = runner.run("cal_buffer", "ramp model calibration: current buffer", buffer_deck(supply))
    calibration["buffer"] = read_buffer(figures, folder, supply)
    gates = [gate for gate in CAPACITANCE_GATES if gate < supply - 0.05]
    figures, folder = runner.run("cal_pass", "ramp model calibration: pass device and VOUT sinks",
                                 pass_deck(supply, gates, calibration["buffer"]["rest_comp"],
                                           calibration["buffer"]["vbuf"]))
    calibration["pass"] = read_pass(figures, folder, supply, gates)
    ea = calibration["ea"]
    nm_gate = nominal_gate(calibration["pass"])
    offset = float(np.interp(calibration["dac"]["nm"]["level"], ea["common_modes"],
                             np.asarray(ea["offset"])[:, EA_GATE_LEVELS.index(0.8)]))
    figures, folder = runner.run("cal_ea_noise", "ramp model calibration: EA noise and supply current",
                                 ea_noise_deck(offset, 0.8))
    calibration["core_supply"] = need(figures, ["ea_supply_a"], "ea noise")[0]
    noise = read_columns(os.path.join(folder, "ea_noise.dat"), 2)
    calibration["noise"] = {"frequency": noise[:, 0].tolist(), "ea_input": noise[:, 1].tolist()}
    figures, folder = runner.run("cal_pass_noise", "ramp model calibration: pass device noise",
                                 pass_noise_deck(nm_gate))
    for name, label in (("pass_noise", "pass_output"), ("gate_noise", "gate_current")):
        noise = read_columns(os.path.join(folder, f"{name}.dat"), 2)
        if not np.allclose(noise[:, 0], calibration["noise"]["frequency"]):
            raise SimulationError(f"{name}: frequencies differ from the EA's")
        calibration["noise"][label] = noise[:, 1].tolist()
    title, body = bias_deck(runner.root)
    figures, _ = runner.run("cal_bias", title, body)
    calibration["bias"] = read_bias(figures)
    _, folder = runner.run("cal_bias_reentry", "ramp model calibration: bias_ok after EN low", bias_reentry_deck())
    calibration["bias"].update(read_bias_reentry(folder, supply, calibration["bias"]))
    return calibration
