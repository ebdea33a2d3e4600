#!/usr/bin/env python3
"""Figures of the eldstep_ldo benches, computed from the tables that the decks write with wrdata."""

import math
import os
import sys

import numpy as np

VOUT_NOMINAL = 1.2
CODES = 16
LSB = VOUT_NOMINAL / CODES
REGULATION_BAND = 0.02
GOOD_STEP = (0.5, 1.5)


class MeasureError(Exception):
    """A figure that cannot be computed from the data given."""


# READING

def read_table(path, needed):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in needed if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    time = table[needed[0].lower()]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return table


def read_ac_table(path, needed):
    """Columns of an AC wrdata file: a real frequency column, then a real and an imaginary column
    under the same name for each complex vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.array([[float(field) for field in line.split()] for line in handle if line.strip()])
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if header[0].lower() != "frequency":
        raise MeasureError(f"{path}: the first column is not frequency")
    table = {"frequency": data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index].lower()
        if index + 1 >= len(header) or header[index + 1].lower() != name:
            raise MeasureError(f"{path}: {name} has no imaginary column")
        table[name] = data[:, index] + 1j * data[:, index + 1]
        index += 2
    missing = [name for name in needed if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(table["frequency"]) <= 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: frequency not rising or values not finite")
    return table


# WAVEFORM HELPERS

def first_crossing(time, value, level, rising=True, after=None):
    """Time of the first crossing of level, linearly interpolated."""
    start = 0 if after is None else np.searchsorted(time, after)
    above = value[start:] >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(edges) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    index = start + edges[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic(value, supply):
    return value > supply / 2


def ramp_active(table, supply):
    """SS: neither held, parked nor ready (a bench without the sequencer has no ready column)."""
    active = ~logic(table["v(hold)"], supply) & ~logic(table["v(park)"], supply)
    if "v(ready)" in table:
        active &= ~logic(table["v(ready)"], supply)
    return active


def decode_codes(seg1, seg0, tap1, tap0, supply):
    """Ramp code k from the registered Gray outputs (seg = G3 G2, tap = T1 T0, T1 = G1 ^ G3 ^ G2)."""
    g3 = logic(seg1, supply).astype(int)
    g2 = logic(seg0, supply).astype(int)
    t1 = logic(tap1, supply).astype(int)
    g0 = logic(tap0, supply).astype(int)
    g1 = t1 ^ g3 ^ g2
    b3 = g3
    b2 = b3 ^ g2
    b1 = b2 ^ g1
    b0 = b1 ^ g0
    return 8 * b3 + 4 * b2 + 2 * b1 + b0


def code_ends(time, codes, active):
    """For each code, the last sample index at which it is shown while active; None if never shown."""
    ends = [None] * CODES
    for code in range(CODES):
        shown = np.nonzero(active & (codes == code))[0]
        if len(shown):
            ends[code] = shown[-1]
    return ends


def settled_levels(time, vout, codes, active):
    """VOUT at the end of each code, just before the next change; NaN where a code never appears."""
    ends = code_ends(time, codes, active)
    return np.array([vout[end] if end is not None else math.nan for end in ends])


def step_sizes(baseline, levels):
    """Step k in LSB: code k's settled level less the one before it (step 0 from the level before the ramp)."""
    previous = np.concatenate(([baseline], levels[:-1]))
    return (levels - previous) / LSB


def count_good_steps(steps):
    good = (steps >= GOOD_STEP[0]) & (steps <= GOOD_STEP[1])
    return int(np.sum(good & np.isfinite(steps)))


def regulation_time(time, vout, start):
    """Time after start at which VOUT enters the 2% band for the last time; fails if it ends outside."""
    low = VOUT_NOMINAL * (1 - REGULATION_BAND)
    high = VOUT_NOMINAL * (1 + REGULATION_BAND)
    inside = (vout >= low) & (vout <= high)
    if not inside[-1]:
        raise MeasureError(f"VOUT ends at {vout[-1]:.4f} V, outside {low:.3f} to {high:.3f} V")
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        raise MeasureError("VOUT is inside the band from the start, so the wake was not seen")
    index = outside[-1]
    level = low if vout[index] < low else high
    t0, t1 = time[index], time[index + 1]
    v0, v1 = vout[index], vout[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0) - start


def window_mean(time, value, start, stop):
    chosen = (time >= start) & (time <= stop)
    if np.sum(chosen) < 2:
        raise MeasureError(f"fewer than two samples from {start} to {stop}")
    return float(np.trapezoid(value[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


# LOOP GAIN

def tian_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the two injections of Tian's probe: Tv = -v(driver) / v(receiver) with the
    series source driven, Ti = (1 - ir) / ir with the shunt source driven, where ir is the part of
    the injected current that flows on into the receiver."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_margins(frequency, gain):
    """Crossover, phase margin and DC sign of a loop gain that is positive at DC for negative
    feedback. The phase is unwrapped from the lowest frequency."""
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = below[0]
    fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    log_crossover = np.log10(frequency[index]) + fraction * (np.log10(frequency[index + 1])
                                                             - np.log10(frequency[index]))
    crossover_phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return {
        "crossover_khz": 10 ** log_crossover / 1e3,
        "pm_deg": 180 + crossover_phase,
        "dc_gain_db": magnitude_db[0],
        "dc_sign": 1 if gain[0].real > 0 else -1,
    }


LOOP_STATES = (("nm", "loop_nm.dat"), ("ss0", "loop_ss0.dat"), ("ss1", "loop_ss1.dat"),
               ("ss3", "loop_ss3.dat"), ("ss9", "loop_ss9.dat"))


def loop_figures(folder):
    figures = {}
    for state, name in LOOP_STATES:
        table = read_ac_table(os.path.join(folder, name), ["tv", "ti"])
        margins = loop_margins(table["frequency"], tian_loop_gain(table["tv"], table["ti"]))
        for key, value in margins.items():
            figures[f"{state}_{key}"] = value
    figures["pm_deg"] = figures["nm_pm_deg"]
    figures["ss_pm_deg"] = min(figures[f"{state}_pm_deg"] for state, _ in LOOP_STATES
                               if state.startswith("ss"))
    figures["dc_sign"] = min(figures[f"{state}_dc_sign"] for state, _ in LOOP_STATES)
    return figures


# BENCH FIGURES

WAKE_COLUMNS = ["time", "v(en)", "v(vout)", "v(seg1)", "v(seg0)", "v(tap1)", "v(tap0)",
                "v(hold)", "v(park)", "v(ready)", "iin", "iload"]


def wake_figures(table, supply):
    time = table["time"]
    vout = table["v(vout)"]
    t_en = first_crossing(time, table["v(en)"], supply / 2)
    ss = ramp_active(table, supply)
    ready = logic(table["v(ready)"], supply)
    if not ss.any():
        raise MeasureError("the sequencer never entered SS")
    if not ready.any():
        raise MeasureError("the sequencer never entered NM")
    codes = decode_codes(table["v(seg1)"], table["v(seg0)"], table["v(tap1)"], table["v(tap0)"], supply)
    ends = code_ends(time, codes, ss)
    if ends[0] is None:
        raise MeasureError("code 0 never appeared")
    ss_start = ends[0]
    while ss_start > 0 and ss[ss_start - 1]:
        ss_start -= 1
    baseline = vout[ss_start - 1] if ss_start > 0 else vout[0]
    levels = settled_levels(time, vout, codes, ss)
    steps = step_sizes(baseline, levels)

    if ends[CODES - 2] is None:
        raise MeasureError("code 14 never appeared, so the start of code 15 is unknown")
    last_code_start = time[ends[CODES - 2] + 1]
    final = window_mean(time, vout, time[-1] - 0.5e-6, time[-1])
    after = time >= last_code_start
    overshoot = max(0.0, float(np.max(vout[after]) - final))

    after_en = time >= t_en
    iin_peak = float(np.max(table["iin"][after_en]))
    quiescent = window_mean(time, table["iin"] - table["iload"], time[-1] - 1e-6, time[-1])

    figures = {
        "t_reg_us": 1e6 * regulation_time(time, vout, t_en),
        "overshoot_mv": 1e3 * overshoot,
        "iin_peak_ma": 1e3 * iin_peak,
        "iq_ua": 1e6 * quiescent,
        "ramp_steps": count_good_steps(steps),
        "vout_final_v": final,
    }
    # A code that never appeared leaves the tracking figure out, so its row fails as missing.
    if np.all(np.isfinite(levels)):
        figures["track_dnl_lsb"] = dnl(levels)
    for code, step in enumerate(steps):
        figures[f"step_{code}_lsb"] = step
    return figures


def reentry_figures(table, supply):
    """Wake figures of the ramp that follows the first EN drop, with VOUT as EN returns."""
    time = table["time"]
    drop = first_crossing(time, table["v(en)"], supply / 2, rising=False)
    keep = time >= drop
    if np.sum(keep) < 2:
        raise MeasureError("nothing recorded after EN drops")
    after = {name: values[keep] for name, values in table.items()}
    figures = wake_figures(after, supply)
    back = first_crossing(after["time"], after["v(en)"], supply / 2)
    figures["vout_at_reentry_v"] = float(np.interp(back, after["time"], after["v(vout)"]))
    return figures


LINE_STEP_COLUMNS = ["time", "v(vin)", "v(vout)"]
SETTLE_BAND = 0.005
LEVEL_WINDOW = 0.5e-6


def crossing_time(time, value, index, level):
    """Time at which value passes level between samples index and index + 1."""
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def supply_edges(time, vin):
    """Start time and direction (True for rising) of each VIN step. The start is extrapolated
    from the step's 10% and 50% points, so a straight edge gives its exact start."""
    low, high = float(np.min(vin)), float(np.max(vin))
    swing = high - low
    if swing < 0.05:
        raise MeasureError(f"VIN never steps, its swing is {1e3 * swing:.1f} mV")
    above = vin >= low + 0.5 * swing
    edges = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        rising = bool(above[index + 1])
        tenth = low + 0.1 * swing if rising else high - 0.1 * swing
        old_side = np.nonzero(vin[:index + 1] < tenth if rising else vin[:index + 1] > tenth)[0]
        if len(old_side) == 0:
            raise MeasureError(f"the VIN step at {1e6 * time[index]:.2f} us leaves no settled level")
        early = crossing_time(time, vin, old_side[-1], tenth)
        middle = crossing_time(time, vin, index, low + 0.5 * swing)
        edges.append((float(early - (middle - early) / 4), rising))
    return edges


def edge_response(time, vout, start, stop):
    """Signed peak move of VOUT from its level before start, and the time from start until it
    stays within the settling band, both up to stop."""
    if start - LEVEL_WINDOW < time[0]:
        raise MeasureError(f"less than {1e6 * LEVEL_WINDOW:g} us of VOUT before the step "
                           f"at {1e6 * start:.2f} us")
    level = window_mean(time, vout, start - LEVEL_WINDOW, start)
    if abs(level - VOUT_NOMINAL) > REGULATION_BAND * VOUT_NOMINAL:
        raise MeasureError(f"VOUT is at {level:.4f} V before the step at {1e6 * start:.2f} us")
    band = SETTLE_BAND * level
    before = (time >= start - LEVEL_WINDOW) & (time <= start)
    if np.max(np.abs(vout[before] - level)) > band:
        raise MeasureError(f"VOUT has not settled before the step at {1e6 * start:.2f} us")

    inside = np.nonzero((time >= start) & (time <= stop))[0]
    deviation = np.abs(vout[inside] - level)
    peak = int(np.argmax(deviation))
    move = float(vout[inside[peak]] - level)
    outside = np.nonzero(deviation > band)[0]
    if len(outside) == 0:
        return move, 0.0
    last = outside[-1]
    if last == len(inside) - 1:
        raise MeasureError(f"VOUT has not settled within {1e2 * SETTLE_BAND:g}% "
                           f"{1e6 * (stop - start):.2f} us after the step at {1e6 * start:.2f} us")
    return move, float(crossing_time(time[inside], deviation, last, band) - start)


def line_step_figures(table):
    """VOUT's response to each VIN step, from the step's start to the next step or the end."""
    time = table["time"]
    vout = table["v(vout)"]
    edges = supply_edges(time, table["v(vin)"])
    stops = [start for start, _ in edges[1:]] + [float(time[-1])]
    per_edge = {}
    moves, settles = [], []
    count = {True: 0, False: 0}
    for (start, rising), stop in zip(edges, stops):
        move, settle = edge_response(time, vout, start, stop)
        moves.append(move)
        settles.append(settle)
        count[rising] += 1
        name = "rise" if rising else "fall"
        if count[rising] > 1:
            name += f"_{count[rising]}"
        per_edge[f"{name}_move_mv"] = 1e3 * move
        per_edge[f"{name}_settle_us"] = 1e6 * settle
    return {
        "vout_move_mv": 1e3 * max(abs(move) for move in moves),
        "settle_us": 1e6 * max(settles),
        **per_edge,
    }


TESTMODE_COLUMNS = ["time", "v(vout)", "v(seg1)", "v(seg0)", "v(tap1)", "v(tap0)", "v(hold)",
                    "v(park)", "v(ready)"]


def testmode_figures(table, supply):
    time = table["time"]
    ss = ramp_active(table, supply)
    if not ss.any():
        raise MeasureError("the ramp never ran")
    codes = decode_codes(table["v(seg1)"], table["v(seg0)"], table["v(tap1)"], table["v(tap0)"], supply)
    levels = settled_levels(time, table["v(vout)"], codes, ss)
    if np.any(np.isnan(levels)):
        missing = [str(code) for code in range(CODES) if math.isnan(levels[code])]
        raise MeasureError(f"codes never shown: {', '.join(missing)}")
    ideal = (np.arange(CODES) + 1) * LSB
    errors = 1e3 * (levels - ideal)
    figures = {"code_error_mv": float(np.max(np.abs(errors)))}
    for code in range(CODES):
        figures[f"vout_{code}_v"] = float(levels[code])
    return figures


def dnl(levels):
    """Worst DNL in LSB over the 15 steps between the 16 codes, against the mean step."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise MeasureError("DNL needs sixteen finite levels")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("the levels do not rise from code 0 to code 15")
    steps = np.diff(levels) / lsb
    return float(np.max(np.abs(steps - 1)))


LEVELS_COLUMNS = ["time", "v(vout)", "v(seg1)", "v(seg0)", "v(tap1)", "v(tap0)", "v(hold)",
                  "v(park)"]


def levels_figures(table, supply):
    figures = testmode_figures(table, supply)
    levels = [figures[f"vout_{code}_v"] for code in range(CODES)]
    return {"dnl_lsb": dnl(levels), **figures}


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    """Run as a post step: the table is read from the run's folder, $SIGNOFF_DIR."""
    if len(argv) == 2 and argv[1] == "loop":
        try:
            print_figures(loop_figures(os.environ.get("SIGNOFF_DIR", ".")))
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3 or argv[1] not in ("wake", "reentry", "testmode", "levels", "line_step"):
        print("usage: figures.py wake|reentry|testmode|levels|line_step TABLE, or figures.py loop",
              file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[2])
    try:
        supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if math.isnan(supply):
            raise MeasureError("SIGNOFF_VDD is not set")
        if argv[1] == "wake":
            figures = wake_figures(read_table(path, WAKE_COLUMNS), supply)
        elif argv[1] == "reentry":
            figures = reentry_figures(read_table(path, WAKE_COLUMNS), supply)
        elif argv[1] == "testmode":
            figures = testmode_figures(read_table(path, TESTMODE_COLUMNS), supply)
        elif argv[1] == "line_step":
            figures = line_step_figures(read_table(path, LINE_STEP_COLUMNS))
        else:
            figures = levels_figures(read_table(path, LEVELS_COLUMNS), supply)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
