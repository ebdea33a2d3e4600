#!/usr/bin/env python3

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
import figures  # noqa: E402

USAGE = """Fills the generated blocks of README.md and doc/datasheet.md and draws the curves in
doc/plots/ from the folders that signoff leaves. Each folder is build/signoff/NAME for
the configuration signoff/NAME.toml, from a whole `signoff run` or from `signoff sim`."""

DEFAULT_RUNS = ("build/signoff/eldstep_ldo", "build/signoff/ldo_dac", "build/signoff/ldo_mux")
TYPICAL = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TOOL = "tools/make_datasheet.py"

# Command benches are labelled by name, because a cells.spice, where one is left, lists the
# cells that they calibrate from rather than the netlist of their figures.
COMMAND_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed sequencer"}

GROUPS = (
    ("specification", "Specification rows"),
    ("stretch", "Stretch rows"),
    ("project", "Project rows"),
    ("model", "Model"),
    ("datasheet", "Datasheet characteristics"),
    ("cell", "Drawn cells alone"),
)
DATASHEET_HEADING = "DATASHEET CHARACTERISTICS"

# PLOT SETTINGS
FIGURE_SIZE = (6, 3.5)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "ss_1v62_0c": "tab:purple", "ss_1v62_85c": "tab:red",
                  "ff_1v98_85c": "tab:green"}
FULL_LOAD = 0.005
LIGHT_LOAD = 0.0005
DIP_BAND_HZ = (1e6, 10e6)


class DatasheetError(Exception):
    """An input that is missing, garbled or does not match its configuration."""


# CONFIGURATION

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def row_headings(text):
    """The capitals comment above each [[spec]] row of a configuration, by row name."""
    headings = {}
    heading = ""
    in_spec = False
    for line in text.splitlines():
        stripped = line.strip()
        if re.fullmatch(r"# [A-Z][A-Z0-9 ,'-]+", stripped):
            heading = stripped[2:]
        elif stripped.startswith("[["):
            in_spec = stripped == "[[spec]]"
        elif in_spec:
            match = re.fullmatch(r'name\s*=\s*"([^"]+)"', stripped)
            if match:
                headings[match.group(1)] = heading
                in_spec = False
    return headings


def load_config(path, root=ROOT):
    """A configuration with its includes. Each row records the file that holds it and its heading."""
    config = {"name": path.stem, "kind": None, "corner": [], "bench": [], "spec": [], "cell": [],
              "library": {}}
    pending_files = [path]
    seen = set()
    while pending_files:
        current = pending_files.pop(0)
        if current in seen:
            continue
        seen.add(current)
        data = read_toml(current)
        headings = row_headings(current.read_text())
        locked = current.name.endswith(".limits.toml")
        for key in ("corner", "bench", "cell"):
            config[key].extend(data.get(key, []))
        for row in data.get("spec", []):
            config["spec"].append({**row, "_locked": locked, "_heading": headings.get(row.get("name"), "")})
        if data.get("kind"):
            config["kind"] = data["kind"]
        if data.get("library"):
            config["library"] = data["library"]
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            pending_files.append(root / name)
    if not config["corner"]:
        raise DatasheetError(f"{path}: no corners")
    return config


def read_pending(path):
    """Rows and parts of the pending list, as (key, reason)."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{number}: a key with no reason")
        entries.append((fields[0], fields[1].strip()))
    return entries


def pending_reason(pending, config_name, row_name):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatchcase(f"{config_name}:spec:{row_name}", key):
            return reason
        if len(parts) == 2 and fnmatch.fnmatchcase(f"{config_name}:spec", key):
            return reason
    return None


# VALUES

def parse_load(text):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"load {text!r} is not a number") from None


def parse_where(text, corners):
    """Corner, load, sample and statistic of a values.csv 'where' field."""
    head, _, statistic = text.partition(",")
    tokens = head.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"where {text!r} names no corner of the configuration")
    place = {"corner": tokens[0], "load": None, "sample": None, "statistic": statistic.strip() or None}
    index = 1
    while index < len(tokens):
        token = tokens[index]
        if token.startswith("iload="):
            place["load"] = parse_load(token[len("iload="):])
        elif token == "sample" and index + 1 < len(tokens) and tokens[index + 1].isdigit():
            place["sample"] = int(tokens[index + 1])
            index += 1
        else:
            raise DatasheetError(f"where {text!r}: {token!r} is not understood")
        index += 1
    return place


def read_values(path, corners):
    """Values of a spec/values.csv, by row, each with its place."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
            try:
                place = parse_where(where, corners)
            except DatasheetError as error:
                raise DatasheetError(f"{path}:{number}: {error}") from None
            values.setdefault(row, []).append({**place, "value": value, "unit": unit, "netlist": netlist})
    return values


# SUMMARY

def row_loads(row):
    loads = row.get("at", {}).get("iload")
    if loads is None:
        return [None]
    return [float(load) for load in (loads if isinstance(loads, list) else [loads])]


def expected_places(row, corners):
    """Every (corner, load, sample) that a whole run gives the row."""
    samples = row.get("samples")
    # Mismatch samples run at the typical corner unless the row names its corners.
    chosen = row.get("corners") or ([TYPICAL] if samples else corners)
    if samples and not row.get("statistic"):
        sample_list = list(range(1, samples + 1))
    else:
        sample_list = [None]
    return [(corner, load, sample) for corner in chosen for load in row_loads(row) for sample in sample_list]


def worse(row, first, second):
    """True when second is further from the row's limits than first."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(second - low, high - second) < min(first - low, high - first)
    if high is not None:
        return second > first
    return second < first


def worst_of(row, entries):
    best = entries[0]
    for entry in entries[1:]:
        if worse(row, best["value"], entry["value"]):
            best = entry
    return best


def summarise(row, entries, corners, pending):
    """Status, min, typ, max and worst entry of one row."""
    if pending is not None:
        return {"status": "pending", "reason": pending}
    expected = expected_places(row, corners)
    by_place = {}
    for entry in entries:
        by_place.setdefault((entry["corner"], entry["load"], entry["sample"]), []).append(entry)
    found = [place for place in expected if place in by_place]
    if not found:
        return {"status": "not run", "expected": len(expected)}
    if len(found) < len(expected):
        return {"status": "incomplete", "found": len(found), "expected": len(expected)}

    # A statistic row prints both sides of the mean, and the judged side stands for the place.
    chosen = [worst_of(row, by_place[place]) for place in expected]
    values = [entry["value"] for entry in chosen]
    worst = worst_of(row, chosen)
    typical = [entry for entry in chosen if entry["corner"] == TYPICAL and entry["sample"] is None]
    summary = {
        "status": "value",
        "worst": worst,
        "typ": worst_of(row, typical)["value"] if typical else None,
        "min": min(values),
        "max": max(values),
        "count": len(chosen),
        "all_equal": all(value == worst["value"] for value in values),
    }
    if summary["count"] == 1 and summary["typ"] is not None:
        summary["min"] = summary["max"] = None
    return summary


def row_group(config, row):
    if config["kind"] == "analog":
        return "cell"
    bench = row["figure"].split(".")[0]
    if bench in COMMAND_SOURCES and COMMAND_SOURCES[bench] == "model":
        return "model"
    if row["_locked"]:
        return "stretch" if row.get("stretch") else "specification"
    if row["_heading"] == DATASHEET_HEADING:
        return "datasheet"
    return "project"


# SOURCES

def run_folder(run, bench, corner, load=None, sample=None):
    name = corner
    if load is not None:
        name += f"_iload_{load:g}"
    if sample is not None:
        name += f"_sample_{sample}"
    return run / "spec" / bench / name


def cells_source(path):
    """Netlist label from the header comments of a run's cells.spice."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the netlist of the run is unknown")
    extracted, schematic = [], []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\* (\w+)(, extracted by Magic)?\s*", line)
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise DatasheetError(f"{path}: no cell is named")
    if not extracted:
        return "schematic"
    return "extracted " + " and ".join(extracted)


def source_label(config, run, row, entry):
    bench = row["figure"].split(".")[0]
    definition = next((item for item in config["bench"] if item.get("name") == bench), None)
    if definition is None:
        raise DatasheetError(f"row {row['name']}: bench {bench} is not in signoff/{config['name']}.toml")
    if "command" in definition:
        if bench not in COMMAND_SOURCES:
            raise DatasheetError(f"row {row['name']}: no netlist label for the command bench {bench}")
        return COMMAND_SOURCES[bench]
    # A statistic row's figure stands for all of its samples, which share one netlist.
    sample = entry["sample"] if entry["sample"] is not None or not row.get("samples") else 1
    folder = run_folder(run, bench, entry["corner"], entry["load"], sample)
    return cells_source(folder / "cells.spice")


# FORMATTING

def format_number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return "< 0.001" if value > 0 else "> -0.001"
    if value == round(value) and abs(value) < 1e6:
        return f"{int(round(value))}"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:#.3g}".rstrip(".")


def format_load(load):
    return f"{1e3 * load:g} mA"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"= {low:g}" if low == high else f"{low:g} to {high:g}"
    if high is not None:
        return f"max {high:g}"
    return f"min {low:g}"


def conditions_text(row, corners):
    parts = []
    loads = [load for load in row_loads(row) if load is not None]
    if loads:
        parts.append(", ".join(f"{1e3 * load:g}" for load in loads) + " mA")
    if row.get("corners") and row["corners"] != corners:
        parts.append(", ".join(row["corners"]))
    if row.get("samples"):
        statistic = row.get("statistic")
        parts.append(f"{statistic} of {row['samples']} samples" if statistic else f"{row['samples']} samples")
    return f" ({'; '.join(parts)})" if parts else ""


def run_text(row, summary):
    bench = row["figure"].split(".")[0]
    if summary["all_equal"] and summary["count"] == 2:
        return f"{bench}, both runs"
    if summary["all_equal"] and summary["count"] > 2:
        return f"{bench}, all {summary['count']} runs"
    entry = summary["worst"]
    parts = [bench, entry["corner"]]
    if entry["load"] is not None:
        parts.append(format_load(entry["load"]))
    if entry["sample"] is not None:
        parts.append(f"sample {entry['sample']}")
    return ", ".join(parts)


# TABLES

def result_table(sources):
    """Markdown lines of the results table over every configuration given."""
    lines = ["| Row | Limit | Min | Typ | Max | Unit | Worst at | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    grouped = {key: [] for key, _ in GROUPS}
    for source in sources:
        config, run, values, pending = source["config"], source["run"], source["values"], source["pending"]
        corners = [corner["name"] for corner in config["corner"]]
        for row in config["spec"]:
            summary = summarise(row, values.get(row["name"], []), corners,
                                pending_reason(pending, config["name"], row["name"]))
            label = f"{row['name']}{conditions_text(row, corners)}"
            unit = row.get("unit", "")
            if summary["status"] == "pending":
                cells = ["", "pending", "", unit, "listed in signoff/pending", ""]
            elif summary["status"] == "not run":
                cells = ["", "not run", "", unit, f"none of {summary['expected']} runs in the report", ""]
            elif summary["status"] == "incomplete":
                cells = ["", "incomplete", "", unit, f"{summary['found']} of {summary['expected']} runs in the report",
                         ""]
            else:
                cells = [format_number(summary["min"]), format_number(summary["typ"]),
                         format_number(summary["max"]), unit, run_text(row, summary),
                         source_label(config, run, row, summary["worst"])]
            grouped[row_group(config, row)].append(f"| {label} | {limit_text(row)} | {' | '.join(cells)} |")
    for key, title in GROUPS:
        if grouped[key]:
            lines.append(f"| **{title}** | | | | | | | |")
            lines.extend(grouped[key])
    return lines


def run_description(source):
    report = source["run"] / "report.json"
    relative = display_path(source["run"])
    if not report.is_file():
        return f"{relative} (signoff sim runs, no whole-run verdict)"
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{report}: no verdict") from None
    return f"{relative} (signoff run, SIGNOFF {verdict})"


def display_path(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def results_block(sources, pending):
    lines = [f"Generated by `make datasheet` from {', '.join(run_description(source) for source in sources)}.", ""]
    lines += result_table(sources)
    parts = [(key, reason) for key, reason in pending if ":" not in key]
    if parts:
        lines += ["", "Parts not built yet, from signoff/pending:", ""]
        lines += [f"- {key}: {reason}" for key, reason in parts]
    return lines


def cells_block(sources):
    lines = ["| Cell | Area (um2) | Extracted wiring capacitance (fF) | Run |", "|---|---|---|---|"]
    found = False
    for source in sources:
        config = source["config"]
        if config["kind"] != "analog":
            continue
        report = source["run"] / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{report}: no such file, so the drawn cell's area is unknown")
        try:
            found_figures = json.loads(report.read_text())["figures"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise DatasheetError(f"{report}: no figures") from None
        for cell in config["library"].get("cells", []):
            try:
                area = found_figures[f"{cell}.area_um2"]
                wiring = found_figures[f"{cell}.wiring_fF"]
            except KeyError as error:
                raise DatasheetError(f"{report}: no figure {error}") from None
            lines.append(f"| {cell} | {area:,.0f} | {wiring:.1f} | signoff run signoff/{config['name']}.toml |")
            found = True
    if not found:
        raise DatasheetError("no drawn cell among the configurations")
    return lines


# CURVES

def least_rejection(frequency, rejection, band=DIP_BAND_HZ):
    """Least supply rejection in a band, and the frequency where it falls."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.sum(inside) < 2:
        raise DatasheetError(f"fewer than two points from {band[0]:g} to {band[1]:g} Hz")
    index = np.nonzero(inside)[0][np.argmin(rejection[inside])]
    return float(rejection[index]), float(frequency[index])


def read_curve(path, columns):
    try:
        return figures.read_table(str(path), columns)
    except figures.MeasureError as error:
        raise DatasheetError(str(error)) from None


def corner_names(config):
    return [corner["name"] for corner in config["corner"]]


def curves_block(main):
    config, run = main["config"], main["run"]
    corners = corner_names(config)
    header = "| Curve | " + " | ".join(corners) + " |"
    lines = [header, "|---|" + "---|" * len(corners)]
    least, where = [], []
    for corner in corners:
        table = read_curve(run_folder(run, "psrr", corner, FULL_LOAD) / "psrr.dat", ["frequency", "rejection_db"])
        value, frequency = least_rejection(table["frequency"], table["rejection_db"])
        least.append(f"{value:.2f}")
        where.append(f"{frequency / 1e6:.2f}")
    lines.append("| least supply rejection from 1 to 10 MHz (dB) | " + " | ".join(least) + " |")
    lines.append("| frequency of the least rejection (MHz) | " + " | ".join(where) + " |")
    return lines


CLOCK_STOP_FIGURES = (
    ("sd_iin_ua", "VIN current, CLK stopped in SD waiting (uA)", "{:.0f}"),
    ("sd_vout_mv", "VOUT, CLK stopped in SD waiting (mV)", "{:.1f}"),
    ("ss_code", "code held, CLK stopped in SS", "{:.0f}"),
    ("ss_vout_v", "VOUT at the held code (V)", "{:.3f}"),
    ("ss_iq_ua", "VIN current less the load at the held code (uA)", "{:.0f}"),
    ("end_vout_v", "VOUT after the clock returns and the ramp ends (V)", "{:.3f}"),
)


def figures_from_log(path):
    """Every 'name = number' line of a run.log; a name with a value that is not a number fails."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    return found


def clock_stop_block(main):
    config, run = main["config"], main["run"]
    corners = corner_names(config)
    columns = []
    for corner in corners:
        path = run_folder(run, "clock_stop", corner, FULL_LOAD) / "run.log"
        found = figures_from_log(path)
        missing = [name for name, _, _ in CLOCK_STOP_FIGURES if name not in found]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        columns.append(found)
    lines = ["| Figure (5 mA load) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, label, form in CLOCK_STOP_FIGURES:
        lines.append(f"| {label} | " + " | ".join(form.format(found[name]) for found in columns) + " |")
    return lines


# PLOTS

def new_figure(title, panels=1):
    figure, axes = plt.subplots(panels, 1, figsize=FIGURE_SIZE, sharex=True, squeeze=False)
    figure.suptitle(title, fontsize=9)
    figure.text(0.99, 0.01, f"generated by {TOOL}", ha="right", va="bottom", fontsize=6, color="0.4")
    for axis in axes[:, 0]:
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    return figure, axes[:, 0]


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {display_path(path)}")


def plot_wake(main, out):
    run, corners = main["run"], corner_names(main["config"])
    figure, (axis,) = new_figure("Wake from EN at the four corners (wake runs), VOUT against time")
    for corner in corners:
        for load, style in ((FULL_LOAD, "-"), (LIGHT_LOAD, "--")):
            path = run_folder(run, "wake", corner, load) / "wake.dat"
            if load == LIGHT_LOAD and not path.is_file():
                continue
            table = read_curve(path, figures.WAKE_COLUMNS)
            axis.plot(1e6 * table["time"], table["v(vout)"], style, linewidth=0.8,
                      color=CORNER_COLOURS.get(corner), label=f"{corner}, {format_load(load)}")
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_ylabel("VOUT (V)", fontsize=8)
    axis.legend(fontsize=6, ncol=2, loc="upper left")
    save(figure, out / "datasheet_wake.png")


def plot_loop(main, out):
    folder = run_folder(main["run"], "loop", TYPICAL, LIGHT_LOAD)
    figure, (gain_axis, phase_axis) = new_figure("Loop gain at tt and 0.5 mA (loop run), NM and SS codes", 2)
    for state, name in figures.LOOP_STATES:
        try:
            table = figures.read_ac_table(str(folder / name), ["tv", "ti"])
        except figures.MeasureError as error:
            raise DatasheetError(str(error)) from None
        gain = figures.tian_loop_gain(table["tv"], table["ti"])
        label = "NM" if state == "nm" else f"SS code {state[2:]}"
        gain_axis.semilogx(table["frequency"], 20 * np.log10(np.abs(gain)), linewidth=0.8, label=label)
        phase_axis.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(gain))), linewidth=0.8)
    gain_axis.axhline(0, color="0.3", linewidth=0.6)
    phase_axis.axhline(-180, color="0.3", linewidth=0.6)
    gain_axis.set_ylabel("gain (dB)", fontsize=8)
    phase_axis.set_ylabel("phase (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=8)
    gain_axis.legend(fontsize=6, loc="lower left")
    save(figure, out / "datasheet_loop.png")


def testmode_levels(main, corner):
    folder = run_folder(main["run"], "testmode", corner, FULL_LOAD)
    table = read_curve(folder / "testmode.dat", figures.TESTMODE_COLUMNS)
    supply = next(item["vdd"] for item in main["config"]["corner"] if item["name"] == corner)
    try:
        found = figures.testmode_figures(table, supply)
    except figures.MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    return np.array([found[f"vout_{code}_v"] for code in range(figures.CODES)])


def plot_levels(main, out):
    corners = corner_names(main["config"])
    figure, (error_axis, dnl_axis) = new_figure(
        "Test-mode code levels at 5 mA (testmode runs), error and DNL", 2)
    codes = np.arange(figures.CODES)
    ideal = (codes + 1) * figures.LSB
    for corner in corners:
        levels = testmode_levels(main, corner)
        lsb = (levels[-1] - levels[0]) / (figures.CODES - 1)
        colour = CORNER_COLOURS.get(corner)
        error_axis.plot(codes, 1e3 * (levels - ideal), "o-", markersize=2.5, linewidth=0.8, color=colour,
                        label=corner)
        dnl_axis.plot(codes[1:], np.diff(levels) / lsb - 1, "o-", markersize=2.5, linewidth=0.8, color=colour)
    error_axis.set_ylabel("VOUT - (k+1)/16 x 1.2 V (mV)", fontsize=7)
    dnl_axis.set_ylabel("step DNL (LSB)", fontsize=7)
    dnl_axis.set_xlabel("code k (DNL at k is the step from k-1)", fontsize=8)
    dnl_axis.set_xticks(codes)
    error_axis.legend(fontsize=6, ncol=2)
    save(figure, out / "datasheet_levels.png")


def plot_load_step(main, out):
    run, corners = main["run"], corner_names(main["config"])
    figure, (vout_axis, load_axis) = new_figure(
        "Load step in NM (load_step runs)\nthe load is a resistor switched in 100 ns from 0.5 to 5 mA at 1.2 V", 2)
    for corner in corners:
        table = read_curve(run_folder(run, "load_step", corner) / "load_step.dat", ["time", "v(vout)", "iload"])
        shown = (table["time"] >= 19.5e-6) & (table["time"] <= 26e-6)
        time_us = 1e6 * table["time"][shown]
        colour = CORNER_COLOURS.get(corner)
        vout_axis.plot(time_us, table["v(vout)"][shown], linewidth=0.8, color=colour, label=corner)
        load_axis.plot(time_us, 1e3 * table["iload"][shown], linewidth=0.8, color=colour)
    vout_axis.set_ylabel("VOUT (V)", fontsize=8)
    load_axis.set_ylabel("load (mA)", fontsize=8)
    load_axis.set_xlabel("time (us)", fontsize=8)
    vout_axis.legend(fontsize=6, ncol=2, loc="lower right")
    save(figure, out / "datasheet_load_step.png")


def plot_noise(main, out):
    run, corners = main["run"], corner_names(main["config"])
    figure, (axis,) = new_figure("Output noise density in NM at 5 mA, noiseless reference (noise runs)")
    for corner in corners:
        table = read_curve(run_folder(run, "noise", corner, FULL_LOAD) / "noise.dat",
                           ["frequency", "onoise_spectrum"])
        axis.loglog(table["frequency"], 1e9 * table["onoise_spectrum"], linewidth=0.8,
                    color=CORNER_COLOURS.get(corner), label=corner)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("VOUT noise (nV/rtHz)", fontsize=8)
    axis.legend(fontsize=6)
    save(figure, out / "datasheet_noise.png")


def plot_psrr(main, out):
    run, corners = main["run"], corner_names(main["config"])
    figure, (axis,) = new_figure("Supply rejection in NM at 5 mA (psrr runs)")
    for corner in corners:
        table = read_curve(run_folder(run, "psrr", corner, FULL_LOAD) / "psrr.dat", ["frequency", "rejection_db"])
        axis.semilogx(table["frequency"], table["rejection_db"], linewidth=0.8,
                      color=CORNER_COLOURS.get(corner), label=corner)
    axis.axhline(0, color="0.3", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("VIN to VOUT rejection (dB)", fontsize=8)
    axis.legend(fontsize=6)
    save(figure, out / "datasheet_psrr.png")


PLOTS = (plot_wake, plot_loop, plot_levels, plot_load_step, plot_noise, plot_psrr)


# DOCUMENTS

def markers(name):
    return (f"<!-- begin {name}, generated by {TOOL} -->", f"<!-- end {name} -->")


def replace_block(text, name, lines, path="document"):
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{path}: needs exactly one '{begin}' and one '{end}'")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    if not head.endswith("\n"):
        raise DatasheetError(f"{path}: '{begin}' must start a line")
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def update_document(path, blocks):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    for name, lines in blocks.items():
        text = replace_block(text, name, lines, display_path(path))
    path.write_text(text)
    print(f"wrote {display_path(path)}")


# COMMAND LINE

def load_sources(runs, root, pending):
    sources = []
    for run in runs:
        run = Path(run) if Path(run).is_absolute() else root / run
        config = load_config(root / "signoff" / f"{run.name}.toml", root)
        values = read_values(run / "spec" / "values.csv", corner_names(config))
        sources.append({"config": config, "run": run, "values": values, "pending": pending})
    return sources


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="*", default=list(DEFAULT_RUNS),
                        help="signoff folders, the first of them the whole circuit's")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse_arguments(argv)
    try:
        pending = read_pending(ROOT / "signoff" / "pending")
        sources = load_sources(arguments.runs, ROOT, pending)
        results = results_block(sources, pending)
        cells = cells_block(sources)
        curves = curves_block(sources[0])
        clock_stop = clock_stop_block(sources[0])
        plots = ROOT / arguments.plots
        for plot in PLOTS:
            plot(sources[0], plots)
        update_document(ROOT / arguments.readme, {"results": results})
        update_document(ROOT / arguments.datasheet, {"results": results, "clock stop": clock_stop, "cells": cells,
                                                          "curves": curves})
    except (DatasheetError, figures.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
