import math

import numpy as np

CODES = 16
VOUT_NOMINAL = 1.2
LSB = VOUT_NOMINAL / CODES
CLOCK_PERIOD = 78.125e-9
STEPS_PER_CLOCK = 8
TIME_STEP = CLOCK_PERIOD / STEPS_PER_CLOCK
BOLTZMANN = 1.380649e-23

# Sequencer timing in CLK edges after EN and bias_ok are both high: two edges of reset release,
# SD waiting from the third, then one code every 16 edges.
RELEASE_EDGES = 2
SS_EDGE = 18
CODE_EDGES = 16
BLEED_OFF_CODE = 8

SD_HELD, SD_WAIT, SS, NM = 0, 1, 2, 3

HELD_SOURCE = CODES
NM_SOURCE = CODES + 1

REF, FB, GATE, VOUT, COMP = range(5)
GATE_STEP_LIMIT = 0.1  # V in one step, beyond which the step is split
MOST_PARTS = 32

# fb's wire load in the analog top, which the pass block's own run does not hold
FB_WIRE = 30e-15


class CalibrationError(Exception):
    """Calibration data that is missing, of the wrong shape, or not physical."""


def table(calibration, *keys):
    value = calibration
    path = []
    for key in keys:
        path.append(str(key))
        if not isinstance(value, dict) or key not in value:
            raise CalibrationError(f"calibration has no {'.'.join(path)}")
        value = value[key]
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise CalibrationError(f"calibration {'.'.join(path)} is not numeric") from None
    if not np.all(np.isfinite(array)):
        raise CalibrationError(f"calibration {'.'.join(path)} is not finite")
    return array


def rising(grid, name):
    if grid.ndim != 1 or len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise CalibrationError(f"{name} is not a rising grid")
    return grid


def limit(x, low, high):
    """np.clip without its overhead, which dominates on short lane arrays."""
    return np.minimum(np.maximum(x, low), high)


def interpolate_with_slope(x, grid, values):
    """Piecewise-linear value and slope, held flat outside the grid."""
    x = limit(x, grid[0], grid[-1])
    index = limit(np.searchsorted(grid, x) - 1, 0, len(grid) - 2)
    slope = (values[index + 1] - values[index]) / (grid[index + 1] - grid[index])
    return values[index] + slope * (x - grid[index]), slope


def log_bilinear(x, y, x_grid, y_grid, log_table):
    """Value and slopes against x and y of a table over (y, x) interpolated bilinearly in its log,
    held flat outside the grid."""
    x = limit(x, x_grid[0], x_grid[-1])
    y = limit(y, y_grid[0], y_grid[-1])
    column = limit(np.searchsorted(x_grid, x) - 1, 0, len(x_grid) - 2)
    row = limit(np.searchsorted(y_grid, y) - 1, 0, len(y_grid) - 2)
    width = x_grid[column + 1] - x_grid[column]
    height = y_grid[row + 1] - y_grid[row]
    u = (x - x_grid[column]) / width
    v = (y - y_grid[row]) / height
    a = log_table[row, column]
    b = log_table[row, column + 1]
    c = log_table[row + 1, column]
    d = log_table[row + 1, column + 1]
    value = np.exp((1 - u) * (1 - v) * a + u * (1 - v) * b + (1 - u) * v * c + u * v * d)
    d_x = value * ((1 - v) * (b - a) + v * (d - c)) / width
    d_y = value * ((1 - u) * (c - a) + u * (d - b)) / height
    return value, d_x, d_y


# DAC

def dac_network(x_units, y_units, segment_switch, foot, source, reference=0.6):
    """Levels of the 16 codes and the reference current, by nodal analysis.

    x_units: the four X units from the foot up; y_units: the 80 Y units from y_bot up.
    The Y ends hang on X unit s through two switch resistances; on the fourth code of a
    segment the ends have already moved to s + 1 and the output is X node s + 1.
    Arrays may carry a leading axis of mismatch draws.
    """
    x_units = np.atleast_2d(x_units)
    y_units = np.atleast_2d(y_units)
    draws = x_units.shape[0]
    y_total = y_units.sum(axis=1)
    y_partial = np.cumsum(y_units, axis=1)
    levels = np.zeros((draws, CODES))
    currents = np.zeros((draws, CODES))
    for code in range(CODES):
        segment, quarter = divmod(code, 4)
        hung = min(segment + 1, 3) if quarter == 3 else segment
        # nodes: x0..x4 (x4 = VREF pin), y_bot, y_top
        conductance = np.zeros((draws, 7, 7))
        injection = np.zeros((draws, 7))

        def branch(a, b, resistance):
            g = 1.0 / resistance
            conductance[:, a, a] += g
            conductance[:, b, b] += g
            conductance[:, a, b] -= g
            conductance[:, b, a] -= g

        for unit in range(4):
            branch(unit, unit + 1, x_units[:, unit])
        conductance[:, 0, 0] += 1.0 / foot
        conductance[:, 4, 4] += 1.0 / source
        injection[:, 4] = reference / source
        branch(5, hung, np.full(draws, segment_switch))
        branch(6, hung + 1, np.full(draws, segment_switch))
        branch(5, 6, y_total)
        nodes = np.linalg.solve(conductance, injection[..., None])[..., 0]
        if quarter == 3:
            levels[:, code] = nodes[:, segment + 1]
        else:
            fraction = y_partial[:, 20 * (quarter + 1) - 1] / y_total
            levels[:, code] = nodes[:, 5] + fraction * (nodes[:, 6] - nodes[:, 5])
        currents[:, code] = (reference - nodes[:, 4]) / source
    return levels, currents


class Dac:
    """X/Y string with its switch resistances, fitted to the block's levels and reference current."""

    SOURCE_OHM = 100.0

    def __init__(self, calibration):
        self.levels_measured = np.array([table(calibration, "dac", str(code), "level") for code in range(CODES)])
        self.current_measured = np.array([table(calibration, "dac", str(code), "iref") for code in range(CODES)])
        if np.any(np.diff(self.levels_measured) <= 0):
            raise CalibrationError("DAC levels do not rise with the code")
        self.thevenin = {}
        for state in [str(code) for code in range(CODES)] + ["held", "nm"]:
            level = float(table(calibration, "dac", state, "level"))
            resistance = float(table(calibration, "dac", state, "rth"))
            time_constant = float(table(calibration, "dac", state, "tau"))
            if resistance <= 0 or time_constant <= 0:
                raise CalibrationError(f"DAC state {state}: source resistance or time constant not positive")
            self.thevenin[state] = (level, resistance, time_constant / resistance)
        self.unit, self.segment_switch, self.foot = self.fit()
        self.levels, _ = self.network()

    def network(self, x_units=None, y_units=None):
        x_units = np.full(4, self.unit) if x_units is None else x_units
        y_units = np.full(80, self.unit) if y_units is None else y_units
        levels, currents = dac_network(x_units, y_units, self.segment_switch, self.foot, self.SOURCE_OHM)
        return levels[0] if levels.shape[0] == 1 else levels, currents

    def fit(self):
        """Gauss-Newton on log(unit, switch, foot) against the 16 levels and currents."""
        parameters = np.log([30e3, 1e3, 300.0])

        def residual(logs):
            unit, switch, foot = np.exp(logs)
            levels, currents = dac_network(np.full(4, unit), np.full(80, unit), switch, foot, self.SOURCE_OHM)
            return np.concatenate([(levels[0] - self.levels_measured) / 1e-4,
                                   (currents[0] - self.current_measured) / self.current_measured / 1e-3])

        for _ in range(30):
            base = residual(parameters)
            jacobian = np.empty((len(base), 3))
            for index in range(3):
                shifted = parameters.copy()
                shifted[index] += 1e-4
                jacobian[:, index] = (residual(shifted) - base) / 1e-4
            step, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
            parameters += np.clip(step, -1.0, 1.0)
            if np.max(np.abs(step)) < 1e-7:
                break
        unit, switch, foot = np.exp(parameters)
        return float(unit), float(switch), float(foot)


# ERROR AMPLIFIER

class ErrorAmplifier:
    """Transconductor with an offset and gm over common mode and output level, and a current
    limit that falls to zero at the ends of the output range. Its output sinks current when
    e = ref - fb exceeds the offset."""

    def __init__(self, calibration):
        self.common_modes = rising(table(calibration, "ea", "common_modes"), "EA common modes")
        self.gate_levels = rising(table(calibration, "ea", "gate_levels"), "EA gate levels")
        shape = (len(self.common_modes), len(self.gate_levels))
        self.offset = table(calibration, "ea", "offset")
        self.gm = table(calibration, "ea", "gm")
        if self.offset.shape != shape or self.gm.shape != shape:
            raise CalibrationError("EA offset or gm table does not match its grid")
        if np.any(self.gm <= 0):
            raise CalibrationError("EA gm not positive")
        self.input_differential = float(table(calibration, "ea", "input_differential"))
        self.input_common = float(table(calibration, "ea", "input_common"))
        if self.input_differential <= 0 or self.input_common <= 0:
            raise CalibrationError("EA input capacitances not positive")
        self.range_gate = rising(table(calibration, "ea", "range_gate"), "EA output range")
        self.range_sink = np.maximum(table(calibration, "ea", "range_sink"), 0.0)
        self.range_source = np.maximum(table(calibration, "ea", "range_source"), 0.0)
        if self.range_sink.shape != self.range_gate.shape or self.range_source.shape != self.range_gate.shape:
            raise CalibrationError("EA output range tables do not match their grid")

    def _grid(self, tables, common_mode, gate):
        """Bilinear in common mode and output level, held flat outside the grid."""
        common_mode = limit(common_mode, self.common_modes[0], self.common_modes[-1])
        gate = limit(gate, self.gate_levels[0], self.gate_levels[-1])
        row = limit(np.searchsorted(self.common_modes, common_mode) - 1, 0, len(self.common_modes) - 2)
        column = limit(np.searchsorted(self.gate_levels, gate) - 1, 0, len(self.gate_levels) - 2)
        u = (common_mode - self.common_modes[row]) / (self.common_modes[row + 1] - self.common_modes[row])
        v = (gate - self.gate_levels[column]) / (self.gate_levels[column + 1] - self.gate_levels[column])
        return [(1 - u) * (1 - v) * values[row, column] + u * (1 - v) * values[row + 1, column]
                + (1 - u) * v * values[row, column + 1] + u * v * values[row + 1, column + 1]
                for values in tables]

    def offset_at(self, common_mode, gate):
        return self._grid([self.offset], common_mode, gate)[0]

    def sink_current(self, e, common_mode, gate, bias=1.0):
        """Current that the output sinks, and its slopes against e and against the gate."""
        offset, gm = self._grid([self.offset, self.gm], common_mode, gate)
        gm = gm * bias
        sink_limit, sink_slope = interpolate_with_slope(gate, self.range_gate, self.range_sink)
        source_limit, source_slope = interpolate_with_slope(gate, self.range_gate, self.range_source)
        sinking = (e - offset) > 0
        limit = np.where(sinking, sink_limit, source_limit) * bias + 1e-15
        limit_slope = np.where(sinking, sink_slope, -source_slope) * bias
        sign = np.where(sinking, 1.0, -1.0)
        ratio = np.tanh(gm * (e - offset) / limit)
        current = limit * ratio
        d_e = gm * (1 - ratio ** 2)
        d_gate = sign * limit_slope * np.abs(ratio)
        return current, d_e, d_gate


# PASS DEVICE AND VOUT

class PassDevice:
    """Drain current over gate and VOUT from the block's sweep, less the supply current that the
    bias draws with the gate at VIN, interpolated bilinearly in log current."""

    FLOOR = 1e-12

    def __init__(self, calibration):
        self.supply = float(table(calibration, "supply"))
        self.gates = rising(table(calibration, "pass", "gates"), "pass gate grid")
        self.vouts = rising(table(calibration, "pass", "vouts"), "pass VOUT grid")
        current = table(calibration, "pass", "current")
        if current.shape != (len(self.vouts), len(self.gates)):
            raise CalibrationError("pass current table does not match its grid")
        drain = np.maximum(current - current[:, -1:], 0.0)
        self.log_current = np.log(drain + self.FLOOR)

    def current(self, gate, vout):
        """Drain current and its slopes against gate and VOUT."""
        value, d_gate, d_vout = log_bilinear(gate, vout, self.gates, self.vouts, self.log_current)
        return value - self.FLOOR, d_gate, d_vout


class PassBlock:
    """Everything of the pass block around the device: divider, capacitors, bleeder, clamp,
    park source and gate pull-up."""

    def __init__(self, calibration):
        self.device = PassDevice(calibration)
        self.divider_top = float(table(calibration, "pass", "divider_top"))
        self.divider_bottom = float(table(calibration, "pass", "divider_bottom"))
        if self.divider_top <= 0 or self.divider_bottom <= 0:
            raise CalibrationError("divider resistances not positive")
        self.vout_grid = rising(table(calibration, "pass", "vout_grid"), "VOUT sink grid")
        self.bleed = table(calibration, "pass", "bleed")
        self.clamp = table(calibration, "pass", "clamp")
        self.gate_grid = rising(table(calibration, "pass", "gate_grid"), "gate grid")
        self.park = table(calibration, "pass", "park_current")
        self.pullup = table(calibration, "pass", "pullup_current")
        self.park_supply = float(table(calibration, "pass", "park_supply"))
        self.cap_gates = rising(table(calibration, "pass", "cap_gates"), "capacitance gate grid")
        self.gate_capacitance = table(calibration, "pass", "cgate")
        self.gate_drain = table(calibration, "pass", "cgd")
        self.feed_forward = float(table(calibration, "pass", "feed_forward"))
        self.fb_capacitance = float(table(calibration, "pass", "fb_capacitance")) + FB_WIRE
        self.compensation = float(table(calibration, "pass", "cc"))
        self.comp_capacitance = float(table(calibration, "pass", "ccomp"))
        if (self.gate_drain.shape != self.cap_gates.shape or self.gate_capacitance.shape != self.cap_gates.shape):
            raise CalibrationError("gate capacitance tables do not match their grid")
        if (np.any(self.gate_drain <= 0) or np.any(self.gate_capacitance <= self.gate_drain)
                or self.feed_forward <= 0 or self.compensation <= 0
                or self.comp_capacitance <= self.compensation):
            raise CalibrationError("pass block capacitances not physical")
        self.buffer = CurrentBuffer(calibration)
        for name in ("bleed", "clamp"):
            if getattr(self, name).shape != self.vout_grid.shape:
                raise CalibrationError(f"{name} table does not match its grid")
        for name in ("park", "pullup"):
            if getattr(self, name).shape != self.gate_grid.shape:
                raise CalibrationError(f"{name} table does not match its grid")

    def capacitances(self, gate):
        """Gate to ground and the pass device's own gate to VOUT."""
        total = np.interp(gate, self.cap_gates, self.gate_capacitance)
        gate_drain = np.interp(gate, self.cap_gates, self.gate_drain)
        return total - gate_drain, gate_drain


class CurrentBuffer:
    """The common-gate buffer between comp and the gate: xbuf_src into the gate over the gate,
    xbuf_sink out of comp over comp, and xbuf_cg from the gate into comp over both. xbuf_cg runs
    in weak inversion, so it is interpolated in log current as the pass device is."""

    FLOOR = 1e-12

    def __init__(self, calibration):
        self.comps = rising(table(calibration, "buffer", "comps"), "buffer comp grid")
        self.gates = rising(table(calibration, "buffer", "gates"), "buffer gate grid")
        self.source = table(calibration, "buffer", "source")
        self.sink = table(calibration, "buffer", "sink")
        self.common_gate = table(calibration, "buffer", "common_gate")
        self.block_supply = table(calibration, "buffer", "block_supply")
        self.rest_comp = float(table(calibration, "buffer", "rest_comp"))
        if (self.source.shape != self.gates.shape or self.block_supply.shape != self.gates.shape
                or self.sink.shape != self.comps.shape
                or self.common_gate.shape != (len(self.gates), len(self.comps))):
            raise CalibrationError("buffer tables do not match their grids")
        # the reverse current of xbuf_cg with the gate under comp is left out, because the EA
        # cannot pull the gate that far
        self.log_common_gate = np.log(np.maximum(self.common_gate, 0.0) + self.FLOOR)
        rest_sink = np.interp(self.rest_comp, self.comps, self.sink)
        if not self.comps[0] < self.rest_comp < self.comps[-1] or rest_sink <= 0:
            raise CalibrationError("buffer has no rest inside its comp grid")

    def common_gate_current(self, comp, gate):
        """xbuf_cg's drain current and its slopes against comp and gate."""
        value, d_comp, d_gate = log_bilinear(comp, gate, self.comps, self.gates, self.log_common_gate)
        return value - self.FLOOR, d_comp, d_gate

    def gm(self, comp, gate):
        return -self.common_gate_current(comp, gate)[1]

    def settled(self, gate):
        """comp where xbuf_cg carries what xbuf_sink takes, and the net current into the gate there."""
        low, high = self.comps[0], self.comps[-1]
        for _ in range(50):
            comp = 0.5 * (low + high)
            common_gate, _, _ = self.common_gate_current(comp, gate)
            if common_gate > np.interp(comp, self.comps, self.sink):
                low = comp
            else:
                high = comp
        common_gate, _, _ = self.common_gate_current(comp, gate)
        return float(comp), float(np.interp(gate, self.gates, self.source) - common_gate)


# SEQUENCER

class Sequencer:
    """ldo_seq as seen by the analog blocks, one state per lane, updated on each CLK edge."""

    def __init__(self, lanes):
        self.state = np.full(lanes, SD_HELD)
        self.code = np.zeros(lanes, dtype=int)
        self.edges = np.zeros(lanes, dtype=int)
        self.bleed = np.zeros(lanes, dtype=bool)

    def reset(self, lanes_reset):
        self.state[lanes_reset] = SD_HELD
        self.code[lanes_reset] = 0
        self.edges[lanes_reset] = 0
        self.bleed[lanes_reset] = False

    def clock(self, armed):
        """One rising CLK edge; armed = EN and bias_ok, lanes not armed stay in reset."""
        self.reset(~armed)
        self.edges[armed] += 1
        edges = self.edges
        release = armed & (edges > RELEASE_EDGES)
        self.state[release & (self.state == SD_HELD)] = SD_WAIT
        start = release & (edges == SS_EDGE)
        self.state[start] = SS
        self.bleed[start] = True
        step = release & (self.state == SS) & (edges > SS_EDGE) & ((edges - SS_EDGE) % CODE_EDGES == 0)
        finish = step & (self.code == CODES - 1)
        advance = step & ~finish
        self.code[advance] += 1
        self.bleed[advance & (self.code == BLEED_OFF_CODE)] = False
        self.state[finish] = NM

    @property
    def hold(self):
        return self.state == SD_HELD

    @property
    def park(self):
        return self.state == SD_WAIT


# REGULATOR

class Regulator:
    """The loop as five node equations, integrated by linearly implicit Euler:
    ref_ea follows its source's Thevenin level; fb, gate, VOUT and comp are coupled by Cc from VOUT
    to comp, the current buffer from comp into the gate, the pass device's own gate to VOUT
    capacitance, the feed-forward capacitor, the EA, the pass device and the VOUT sinks."""

    def __init__(self, calibration, load_ohm, decap=1e-9):
        self.supply = float(table(calibration, "supply"))
        self.dac = Dac(calibration)
        self.ea = ErrorAmplifier(calibration)
        self.pass_block = PassBlock(calibration)
        self.bias_ok_delay = float(table(calibration, "bias", "bias_ok_s"))
        self.bias_time_constant = float(table(calibration, "bias", "start_s")) / math.log(10)
        self.reentry_off = rising(table(calibration, "bias", "reentry_off_s"), "bias re-entry off times")
        self.reentry_ok = table(calibration, "bias", "reentry_ok_s")
        self.core_current = float(table(calibration, "core_supply"))
        if self.reentry_ok.shape != self.reentry_off.shape:
            raise CalibrationError("bias re-entry delays do not match their off times")
        if (self.bias_ok_delay <= 0 or self.bias_time_constant <= 0 or self.reentry_off[0] <= 0
                or np.any(self.reentry_ok <= 0)):
            raise CalibrationError("bias start times not positive")
        self.load_ohm = np.atleast_1d(np.asarray(load_ohm, dtype=float))
        self.decap = decap
        # each state's source at ref_ea: the fitted network's level for the codes, and the
        # resistance and capacitance from the block
        states = [str(code) for code in range(CODES)] + ["held", "nm"]
        self.source_level = np.append(self.dac.levels, [self.dac.thevenin["held"][0], self.dac.thevenin["nm"][0]])
        self.source_conductance = np.array([1 / self.dac.thevenin[state][1] for state in states])
        self.source_capacitance = np.array([self.dac.thevenin[state][2] for state in states])
        self.code_level = self.source_level[:CODES]
        self.nm_level = self.source_level[CODES + 1]

    # NODE EQUATIONS

    def flows(self, source, ref, fb, gate, vout, comp, load, bias, hold, park, bleed_on):
        """Inflows of (ref_ea, fb, gate, VOUT, comp), their Jacobian, the capacitance matrix and the
        drain current. source indexes the state's source at ref_ea: a code, then held, then NM."""
        block = self.pass_block
        buffer = block.buffer
        ea = self.ea
        lanes = np.broadcast(ref, fb, gate, vout, comp, load).shape
        e = ref - fb
        sink, d_e, d_gate_ea = ea.sink_current(e, ref, gate, bias)
        drain, d_gate_pass, d_vout_pass = block.device.current(gate, vout)
        park_current, park_slope = interpolate_with_slope(gate, block.gate_grid, block.park)
        pullup_current, pullup_slope = interpolate_with_slope(gate, block.gate_grid, block.pullup)
        bleed_current, bleed_slope = interpolate_with_slope(vout, block.vout_grid, block.bleed)
        clamp_current, clamp_slope = interpolate_with_slope(vout, block.vout_grid, block.clamp)

        # the buffer runs from the bias block's current, as the EA does
        buffer_source, buffer_source_slope = interpolate_with_slope(gate, buffer.gates, buffer.source)
        buffer_sink, buffer_sink_slope = interpolate_with_slope(comp, buffer.comps, buffer.sink)
        common_gate, common_gate_comp, common_gate_gate = buffer.common_gate_current(comp, gate)
        buffer_source, buffer_source_slope = bias * buffer_source, bias * buffer_source_slope
        buffer_sink, buffer_sink_slope = bias * buffer_sink, bias * buffer_sink_slope
        common_gate, common_gate_comp, common_gate_gate = (bias * common_gate, bias * common_gate_comp,
                                                           bias * common_gate_gate)

        conductance = self.source_conductance[source]
        ref_in = (self.source_level[source] - ref) * conductance
        fb_in = (vout - fb) / block.divider_top - fb / block.divider_bottom
        gate_in = -sink + buffer_source - common_gate + park * park_current + hold * pullup_current
        vout_in = (drain - vout / load - (vout - fb) / block.divider_top
                   - bleed_on * bleed_current - park * clamp_current)
        comp_in = common_gate - buffer_sink

        jacobian = np.zeros(lanes + (5, 5))
        jacobian[..., 0, 0] = -conductance
        jacobian[..., 1, 1] = -1 / block.divider_top - 1 / block.divider_bottom
        jacobian[..., 1, 3] = 1 / block.divider_top
        jacobian[..., 2, 0] = -d_e
        jacobian[..., 2, 1] = d_e
        jacobian[..., 2, 2] = (-d_gate_ea + buffer_source_slope - common_gate_gate + park * park_slope
                               + hold * pullup_slope)
        jacobian[..., 2, 4] = -common_gate_comp
        jacobian[..., 3, 1] = 1 / block.divider_top
        jacobian[..., 3, 2] = d_gate_pass
        jacobian[..., 3, 3] = (d_vout_pass - 1 / load - 1 / block.divider_top
                               - bleed_on * bleed_slope - park * clamp_slope)
        jacobian[..., 4, 2] = common_gate_gate
        jacobian[..., 4, 4] = common_gate_comp - buffer_sink_slope

        # the input pair couples ref_ea and fb through its gates and the tail
        ground, gate_drain = block.capacitances(gate)
        compensation = block.compensation
        capacitance = np.zeros(lanes + (5, 5))
        capacitance[..., 0, 0] = self.source_capacitance[source] + ea.input_common / 2 + ea.input_differential
        capacitance[..., 0, 1] = -ea.input_differential
        capacitance[..., 1, 0] = -ea.input_differential
        capacitance[..., 1, 1] = (block.fb_capacitance + block.feed_forward + ea.input_common / 2
                                  + ea.input_differential)
        capacitance[..., 1, 3] = -block.feed_forward
        capacitance[..., 2, 2] = ground + gate_drain
        capacitance[..., 2, 3] = -gate_drain
        capacitance[..., 3, 1] = -block.feed_forward
        capacitance[..., 3, 2] = -gate_drain
        capacitance[..., 3, 3] = self.decap + gate_drain + compensation + block.feed_forward
        capacitance[..., 3, 4] = -compensation
        capacitance[..., 4, 3] = -compensation
        capacitance[..., 4, 4] = block.comp_capacitance
        rhs = np.stack(np.broadcast_arrays(ref_in, fb_in, gate_in, vout_in, comp_in), axis=-1)
        supply = drain + buffer_source + bias * np.interp(gate, buffer.gates, buffer.block_supply)
        return rhs, jacobian, capacitance, supply

    def small_signal(self, load_ohm, frequency):
        """VOUT per volt of noise in series with the EA input, per amp into VOUT and per amp into the
        gate, in NM."""
        vout, gate = self.settled(self.nm_level, load_ohm)
        comp, _ = self.pass_block.buffer.settled(gate)
        ratio = self.pass_block.divider_bottom / (self.pass_block.divider_top + self.pass_block.divider_bottom)
        _, jacobian, capacitance, _ = self.flows(NM_SOURCE, np.array([self.nm_level]), np.array([vout * ratio]),
                                                 np.array([gate]), np.array([vout]), np.array([comp]),
                                                 np.array([load_ohm]), 1.0, 0.0, 0.0, 0.0)
        jacobian, capacitance = jacobian[0], capacitance[0]
        # noise in series with the EA input acts as a change of e, which the gate row takes as -d_e
        inputs = np.zeros((5, 3))
        inputs[2, 0] = jacobian[2, 0]
        inputs[3, 1] = 1.0
        inputs[2, 2] = 1.0
        transfer = np.array([np.linalg.solve(2j * np.pi * f * capacitance - jacobian, inputs)[3]
                             for f in np.asarray(frequency, dtype=float)])
        return transfer[:, 0], transfer[:, 1], transfer[:, 2]

    # STATIC SOLUTION

    def settled(self, level, load_ohm, bleed=False):
        """VOUT where the EA sinks what the buffer leaves in the gate and the pass device carries the
        VOUT sinks."""
        block = self.pass_block
        ratio = block.divider_bottom / (block.divider_top + block.divider_bottom)
        gate = self.supply - 0.8
        vout = level / ratio
        for _ in range(60):
            offset = self.ea.offset_at(level, gate)
            _, balance = block.buffer.settled(gate)
            error = offset + self.ea_error(balance, level, gate)
            vout = (level - error) / ratio
            sink = vout / load_ohm + vout / (block.divider_top + block.divider_bottom)
            if bleed:
                sink += np.interp(vout, block.vout_grid, block.bleed)
            low, high = 0.0, self.supply
            for _ in range(60):
                gate = 0.5 * (low + high)
                current, _, _ = block.device.current(gate, vout)
                if current > sink:
                    low = gate
                else:
                    high = gate
        return float(vout), float(gate)

    def ea_error(self, current, common_mode, gate):
        """Excess of e over the EA's offset at which its output sinks the given current."""
        low, high = -0.05, 0.05
        offset = self.ea.offset_at(common_mode, gate)
        for _ in range(50):
            middle = 0.5 * (low + high)
            sink, _, _ = self.ea.sink_current(offset + middle, common_mode, gate)
            if sink < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # TRANSIENT

    def bias_ok_after(self, off_time):
        """EN to bias_ok after EN was low for off_time, interpolated in log time and held flat outside
        the calibrated range; an infinite off_time is a dead start."""
        off_time = np.asarray(off_time, dtype=float)
        finite = np.isfinite(off_time)
        logs = np.log(np.where(finite, np.maximum(off_time, self.reentry_off[0]), self.reentry_off[0]))
        delay = np.interp(logs, np.log(self.reentry_off), self.reentry_ok)
        return np.where(finite, delay, self.bias_ok_delay)

    def step(self, nodes, time_step, source, load, bias, hold, park, bleed_on):
        """One linearly implicit Euler step of (ref_ea, fb, gate, VOUT, comp)."""
        rhs, jacobian, capacitance, supply = self.flows(source, *nodes.T, load, bias, hold, park, bleed_on)
        change = np.linalg.solve(capacitance / time_step - jacobian, rhs[..., None])[..., 0]
        return change, supply

    def clamped(self, nodes):
        """Node voltages held inside what the circuit can reach. The substrate junctions of xbuf_cg and
        xbuf_sink hold comp above the foot of its grid."""
        low = np.array([-np.inf, -np.inf, 0.0, 0.0, self.pass_block.buffer.comps[0]])
        high = np.array([np.inf, np.inf, self.supply, self.supply, self.supply])
        return limit(nodes, low, high)

    def run(self, enable, initial=None):
        """enable: (steps, lanes) booleans of EN, one model step each. Returns per-step VOUT, VIN
        current and the sequencer's state, code and bleed. initial may start every lane in NM with
        a settled gate and VOUT."""
        steps, lanes = enable.shape
        if self.load_ohm.shape not in ((1,), (lanes,)):
            raise ValueError("one load per lane, or one for all")
        load = np.broadcast_to(self.load_ohm, (lanes,))
        block = self.pass_block
        sequencer = Sequencer(lanes)
        nodes = np.zeros((lanes, 5))
        nodes[:, GATE] = self.supply
        bias = np.zeros(lanes)
        since_enable = np.zeros(lanes)
        was_enabled = np.zeros(lanes, dtype=bool)
        off_time = np.full(lanes, np.inf)
        ok_delay = np.full(lanes, self.bias_ok_delay)
        if initial:
            ratio = block.divider_bottom / (block.divider_top + block.divider_bottom)
            nodes[:, REF] = self.nm_level
            nodes[:, FB] = initial["vout"] * ratio
            nodes[:, GATE] = initial["gate"]
            nodes[:, VOUT] = initial["vout"]
            nodes[:, COMP] = block.buffer.settled(initial["gate"])[0]
            bias[:] = 1.0
            since_enable[:] = 1.0
            was_enabled[:] = True
            sequencer.state[:] = NM
            sequencer.code[:] = CODES - 1
            sequencer.edges[:] = SS_EDGE + CODES * CODE_EDGES
        out = {name: np.zeros((steps, lanes), dtype=np.float32) for name in ("vout", "iin", "gate", "ref", "comp")}
        out.update({name: np.zeros((steps, lanes), dtype=np.int8) for name in ("state", "code", "bleed")})
        bias_decay = math.exp(-TIME_STEP / self.bias_time_constant)
        for step in range(steps):
            en = enable[step]

            # bias and bias_ok
            returned = en & ~was_enabled
            if returned.any():
                ok_delay = np.where(returned, self.bias_ok_after(off_time), ok_delay)
            off_time = np.where(en, off_time, np.where(was_enabled, 0.0, off_time) + TIME_STEP)
            was_enabled = en
            since_enable = np.where(en, since_enable + TIME_STEP, 0.0)
            bias = np.where(en, 1 - (1 - bias) * bias_decay, 0.0)
            bias_ok = en & (since_enable >= ok_delay)

            # sequencer
            if step % STEPS_PER_CLOCK == 0:
                sequencer.clock(bias_ok)
            else:
                sequencer.reset(~bias_ok)
            hold = sequencer.hold
            park = sequencer.park
            nm = sequencer.state == NM
            bleed = sequencer.bleed
            source = np.where(hold, HELD_SOURCE, np.where(nm, NM_SOURCE, sequencer.code))

            # nodes
            inputs = (source, load, bias, hold, park, bleed * bias)
            change, supply = self.step(nodes, TIME_STEP, *inputs)
            moved = self.clamped(nodes + change)
            # The pass device's current is linearised at the start of the step, so a gate that the
            # pull-up lifts by most of a volt in one step drives it far below zero and drops VOUT.
            # Such lanes are stepped again in equal parts of at most GATE_STEP_LIMIT each.
            fast = np.abs(change[:, GATE]) > GATE_STEP_LIMIT
            if fast.any():
                parts = int(min(math.ceil(np.max(np.abs(change[fast, GATE])) / GATE_STEP_LIMIT), MOST_PARTS))
                part_inputs = [value[fast] for value in inputs]
                part = nodes[fast]
                for _ in range(parts):
                    part = self.clamped(part + self.step(part, TIME_STEP / parts, *part_inputs)[0])
                moved[fast] = part
            nodes = moved

            out["vout"][step] = nodes[:, VOUT]
            out["gate"][step] = nodes[:, GATE]
            out["ref"][step] = nodes[:, REF]
            out["comp"][step] = nodes[:, COMP]
            out["iin"][step] = supply + bias * self.core_current + park * block.park_supply
            out["state"][step] = sequencer.state
            out["code"][step] = sequencer.code
            out["bleed"][step] = bleed
        return out
