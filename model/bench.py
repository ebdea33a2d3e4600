import importlib.util
import json
import math
import os
import re
import sys

import numpy as np

from model import ldo_model
from model.calibrate import calibrate
from model.ldo_model import CLOCK_PERIOD, CODES, LSB, NM, SS, STEPS_PER_CLOCK, TIME_STEP, VOUT_NOMINAL, Regulator
from model.spice import Runner, SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GATING_SEED = 20260611  # the gating sequence's fixed seed, "gating_1000"
MISMATCH_SEED = 17  # the resistor draws' fixed seed, "string_draws"
CYCLES = 1000
CYCLES_PER_CHAIN = 10
SHORT_OFF_SHARE = 0.3
DRAWS = 1000
REENTRY_LOAD = 5e-4
LOADS = (5e-4, 5e-3)
NOISE_BAND = (10.0, 1e6)


def load_figures_module():
    spec = importlib.util.spec_from_file_location("figures", os.path.join(ROOT, "benches", "post", "figures.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


figures_module = load_figures_module()


# TRANSISTOR BENCHES

def bench_deck(name, replacements=()):
    """A committed whole-circuit deck, with its include of the analog top made absolute."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    body = body.replace("../spice/eldstep_ldo.spice", os.path.join(ROOT, "spice", "eldstep_ldo.spice"))
    for old, new in replacements:
        if old not in body:
            raise SimulationError(f"{name}.sp: {old!r} not found")
        body = body.replace(old, new)
    return lines[0], body


def transistor_levels(runner, supply):
    """Settled levels of the levels bench, which holds each code as test mode does and reads
    the same levels within 0.2 mV at a seventh of the run time."""
    title, body = bench_deck("levels")
    _, folder = runner.run("transistor_levels", title, body)
    table = figures_module.read_table(os.path.join(folder, "levels.dat"), figures_module.LEVELS_COLUMNS)
    found = figures_module.levels_figures(table, supply)
    return np.array([found[f"vout_{code}_v"] for code in range(CODES)])


def transistor_reentry(runner):
    """The re-entry bench at 0.5 mA, where VOUT is still charged when EN returns."""
    load = f"{REENTRY_LOAD:g}"
    title, body = bench_deck("reentry", [(".csparam load_current={iload}", f".csparam load_current={load}"),
                                         ("rload vout 0 {1.2/iload}", f"rload vout 0 {{1.2/{load}}}")])
    _, folder = runner.run("transistor_reentry", title, body)
    return figures_module.read_table(os.path.join(folder, "reentry.dat"), figures_module.WAKE_COLUMNS)


# MODEL AGAINST TRANSISTORS

def code_error(model_levels, transistor_levels_v):
    """Worst difference in mV over the codes; both must hold all sixteen finite levels."""
    model_levels = np.asarray(model_levels, dtype=float)
    transistor_levels_v = np.asarray(transistor_levels_v, dtype=float)
    if model_levels.shape != (CODES,) or transistor_levels_v.shape != (CODES,):
        raise ValueError("sixteen levels are needed on each side")
    if not (np.all(np.isfinite(model_levels)) and np.all(np.isfinite(transistor_levels_v))):
        raise ValueError("levels that are not finite")
    return float(1e3 * np.max(np.abs(model_levels - transistor_levels_v)))


def model_levels(regulator, load_ohm):
    """Settled VOUT of each code as test mode holds it, bleeder on codes 0 to 7."""
    return np.array([regulator.settled(regulator.code_level[code], load_ohm,
                                       bleed=code < ldo_model.BLEED_OFF_CODE)[0] for code in range(CODES)])


def waveform_difference(time_a, value_a, time_b, value_b, start, stop):
    """Worst absolute difference between two waveforms on the union of their samples in [start, stop]."""
    if start >= stop:
        raise ValueError("empty window")
    for time in (time_a, time_b):
        if time[0] > start or time[-1] < stop:
            raise ValueError("a waveform does not cover the window")
    grid = np.union1d(time_a[(time_a >= start) & (time_a <= stop)], time_b[(time_b >= start) & (time_b <= stop)])
    return float(np.max(np.abs(np.interp(grid, time_a, value_a) - np.interp(grid, time_b, value_b))))


def reentry_waveform(regulator, table):
    """The model from NM at 13 us (its settled state) through the bench's EN drop, on the bench's clock."""
    supply = regulator.supply
    time = table["time"]
    drop = figures_module.first_crossing(time, table["v(en)"], supply / 2, rising=False)
    back = figures_module.first_crossing(time, table["v(en)"], supply / 2, rising=True, after=drop)
    # The bench's sequencer outputs switch a few ns after CLK, behind its bridges, and the park clamp
    # empties VOUT by several mV per ns. The model's CLK edges are moved to where the bench's hold
    # is released.
    release = figures_module.first_crossing(time, table["v(hold)"], supply / 2, rising=False, after=back)
    start = math.floor(13e-6 / CLOCK_PERIOD) * CLOCK_PERIOD + release % CLOCK_PERIOD
    steps = math.ceil((time[-1] - start) / TIME_STEP)
    model_time = start + TIME_STEP * np.arange(1, steps + 1)
    enable = ~((model_time >= drop) & (model_time < back))
    nm_vout, nm_gate = regulator.settled(regulator.nm_level, 1.2 / REENTRY_LOAD)
    result = regulator.run(enable[:, None], initial={"vout": nm_vout, "gate": nm_gate, "nm": True})
    return model_time, result["vout"][:, 0], drop


# GATING CYCLES

def gating_sequence(rng, cycles):
    """On and off times of EN as the island uses it: bursts of 28 to 45 us, and off times that are
    either long (VOUT empties) or short (EN returns with VOUT part charged)."""
    on = rng.uniform(28e-6, 45e-6, cycles)
    short = rng.random(cycles) < SHORT_OFF_SHARE
    off = np.where(short, rng.uniform(0.1e-6, 3e-6, cycles), rng.uniform(3e-6, 30e-6, cycles))
    return on, off


def enable_pattern(on, off):
    """EN per model step for one chain of cycles, and each cycle's first and last step."""
    edges = []
    time = 2e-6
    for on_time, off_time in zip(on, off):
        edges.append((time, time + on_time))
        time += on_time + off_time
    steps = int(math.ceil(time / TIME_STEP)) + 1
    enable = np.zeros(steps, dtype=bool)
    spans = []
    for rise, fall in edges:
        first, last = int(round(rise / TIME_STEP)), int(round(fall / TIME_STEP))
        enable[first:last] = True
        spans.append((first, last))
    return enable, spans


def cycle_figures(vout, iin, state, code, span):
    """Figures of one EN-high window from the model's per-step records."""
    first, last = span
    time = TIME_STEP * np.arange(last - first)
    vout = vout[first:last]
    iin = iin[first:last]
    state = state[first:last]
    code = code[first:last]
    result = {"inrush_ma": 1e3 * float(np.max(iin)), "unsettled": 0}
    try:
        result["wake_us"] = 1e6 * figures_module.regulation_time(time, vout, 0.0)
    except figures_module.MeasureError:
        # VOUT never settled in the burst: the whole burst is counted, which the row then fails
        result["wake_us"] = 1e6 * (time[-1] + TIME_STEP)
        result["unsettled"] = 1
    ss = state == SS
    levels = np.full(CODES, math.nan)
    for index in range(CODES):
        shown = np.nonzero(ss & (code == index))[0]
        if len(shown):
            levels[index] = vout[shown[-1]]
    ss_steps = np.nonzero(ss)[0]
    if len(ss_steps) == 0 or not np.all(np.isfinite(levels)) or not np.any(state == NM):
        # a ramp that never completed: every step is missed, and no overshoot or DNL is defined
        result.update(missed_steps=CODES, overshoot_mv=math.nan, ramp_dnl_lsb=math.nan, vout_at_enable_v=float(vout[0]))
        return result
    baseline = vout[ss_steps[0] - 1] if ss_steps[0] > 0 else vout[0]
    steps = figures_module.step_sizes(baseline, levels)
    result["missed_steps"] = CODES - figures_module.count_good_steps(steps)
    result["ramp_dnl_lsb"] = figures_module.dnl(levels)
    last_code = np.nonzero(ss & (code == CODES - 1))[0][0]
    final = float(np.mean(vout[-int(0.5e-6 / TIME_STEP):]))
    result["overshoot_mv"] = 1e3 * max(0.0, float(np.max(vout[last_code:])) - final)
    result["vout_at_enable_v"] = float(vout[0])
    return result


def gating_run(calibration, rng):
    """CYCLES cycles at each load, in chains run side by side on the same EN patterns."""
    chains = CYCLES // CYCLES_PER_CHAIN
    patterns = [enable_pattern(*gating_sequence(rng, CYCLES_PER_CHAIN)) for _ in range(chains)]
    steps = max(len(pattern) for pattern, _ in patterns)
    enable = np.zeros((steps, chains), dtype=bool)
    for lane, (pattern, _) in enumerate(patterns):
        enable[:len(pattern), lane] = pattern
    loads = np.repeat([1.2 / load for load in LOADS], chains)
    result = Regulator(calibration, loads).run(np.tile(enable, (1, len(LOADS))))
    records = {}
    for index, load in enumerate(LOADS):
        records[load] = []
        for chain, (_, spans) in enumerate(patterns):
            lane = index * chains + chain
            for span in spans:
                records[load].append(cycle_figures(result["vout"][:, lane].astype(float),
                                                   result["iin"][:, lane].astype(float),
                                                   result["state"][:, lane], result["code"][:, lane], span))
        if len(records[load]) != CYCLES:
            raise SimulationError(f"{len(records[load])} cycles simulated at {load} A, {CYCLES} planned")
    return records


def worst(records, name):
    """Largest value over the cycles; a cycle without the figure makes it NaN, which fails its row."""
    values = [record[name] for record in records]
    return math.nan if any(math.isnan(value) for value in values) else max(values)


# FULL LINEARITY AND NOISE

def resistor_sigma(width, length):
    """Relative sigma of one res_high_po instance from the kit's mismatch coefficients."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "continuous",
                        "models_global.spice")
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    found = re.search(r"sw_mm_sky130_fd_pr__res_high_po\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise SimulationError("the kit's res_high_po mismatch coefficient was not found")
    return float(found.group(1)) / math.sqrt(width * length)


def full_linearity(dac, sigma, rng, draws=DRAWS):
    """Worst-step DNL of each of the draws, with every unit of both strings drawn independently."""
    x_units = dac.unit * (1 + sigma * rng.standard_normal((draws, 4)))
    y_units = dac.unit * (1 + sigma * rng.standard_normal((draws, 80)))
    levels, _ = ldo_model.dac_network(x_units, y_units, dac.segment_switch, dac.foot, dac.SOURCE_OHM)
    return np.array([figures_module.dnl(row) for row in levels])


def integrated_noise(frequency, density, band=NOISE_BAND):
    """RMS of a density in V/rtHz over the band, trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("a density needs a rising frequency axis of the same length")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise ValueError("the density does not cover the band")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    return float(math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def output_noise(regulator, calibration, load_ohm):
    """VOUT noise density in NM with a noiseless reference: the EA's input noise and the divider's
    thermal noise at fb through the loop, the pass block's VOUT current noise and the buffer's
    current noise into the gate."""
    noise = calibration["noise"]
    frequency = ldo_model.table(noise, "frequency")
    ea_input = ldo_model.table(noise, "ea_input")
    pass_output = ldo_model.table(noise, "pass_output")
    gate_current = ldo_model.table(noise, "gate_current")
    if not (ea_input.shape == pass_output.shape == gate_current.shape == frequency.shape):
        raise ldo_model.CalibrationError("noise densities do not match their frequencies")
    block = regulator.pass_block
    parallel = block.divider_top * block.divider_bottom / (block.divider_top + block.divider_bottom)
    divider = math.sqrt(4 * ldo_model.BOLTZMANN * (calibration["temperature"] + 273.15) * parallel)
    from_input, from_current, from_gate = regulator.small_signal(load_ohm, frequency)
    density = np.sqrt(np.abs(from_input) ** 2 * (ea_input ** 2 + divider ** 2)
                      + np.abs(from_current) ** 2 * pass_output ** 2
                      + np.abs(from_gate) ** 2 * gate_current ** 2)
    return frequency, density


# COMMAND LINE

def main():
    environment = os.environ
    try:
        supply = float(environment["SIGNOFF_VDD"])
        temperature = float(environment["SIGNOFF_TEMP"])
        load = float(environment["SIGNOFF_ILOAD"])
        runner = Runner(environment["SIGNOFF_DIR"], environment.get("SIGNOFF_HEADER"),
                        environment.get("SIGNOFF_NETLIST"), ROOT)
    except (KeyError, ValueError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        calibration = calibrate(runner, supply, temperature)
        with open(os.path.join(environment["SIGNOFF_DIR"], "calibration.json"), "w") as handle:
            json.dump(calibration, handle)
        regulator = Regulator(calibration, 1.2 / load)
        figures = {}

        transistor = transistor_levels(runner, supply)
        figures["code_error_mv"] = code_error(model_levels(regulator, 1.2 / load), transistor)

        reentry = transistor_reentry(runner)
        model_time, model_vout, drop = reentry_waveform(Regulator(calibration, 1.2 / REENTRY_LOAD), reentry)
        figures["reentry_difference_mv"] = 1e3 * waveform_difference(
            reentry["time"], reentry["v(vout)"], model_time, model_vout, drop, reentry["time"][-1])

        records = gating_run(calibration, np.random.default_rng(GATING_SEED))
        both = records[LOADS[0]] + records[LOADS[1]]
        figures["cycles"] = len(records[LOADS[0]])
        figures["wake_us"] = worst(both, "wake_us")
        figures["unsettled_cycles"] = sum(record["unsettled"] for record in both)
        figures["overshoot_mv"] = worst(both, "overshoot_mv")
        figures["inrush_ma"] = worst(records[5e-3], "inrush_ma")
        figures["missed_steps"] = worst(both, "missed_steps")
        figures["ramp_dnl_0m5_lsb"] = worst(records[5e-4], "ramp_dnl_lsb")
        figures["ramp_dnl_5m_lsb"] = worst(records[5e-3], "ramp_dnl_lsb")
        figures["ramp_dnl_lsb"] = max(figures["ramp_dnl_0m5_lsb"], figures["ramp_dnl_5m_lsb"])
        figures["charged_reentries"] = sum(record["vout_at_enable_v"] > 0.1 for record in both)

        dnl = full_linearity(regulator.dac, resistor_sigma(0.69, 62.5), np.random.default_rng(MISMATCH_SEED))
        figures["full_dnl_3sigma_lsb"] = float(np.mean(dnl) + 3 * np.std(dnl))
        figures["full_dnl_worst_lsb"] = float(np.max(dnl))

        frequency, density = output_noise(regulator, calibration, 1.2 / load)
        figures["noise_uvrms"] = 1e6 * integrated_noise(frequency, density)
    except (SimulationError, ldo_model.CalibrationError, figures_module.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
