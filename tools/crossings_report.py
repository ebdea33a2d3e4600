#!/usr/bin/env python3

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/crossings.toml"
RUN_COMMAND = "signoff run -j 2 benches/crossings/crossings.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
STRETCH_NOTE = "stretch row "

INTRODUCTION = """CI holds the regulator to its rows at four corners (tt, ss_1v62_0c, ss_1v62_85c and \
ff_1v98_85c). Here it runs, outside CI, where the specification's ranges cross: slow and cold, fast and hot at \
low supply, and the resistors and capacitors at the opposite extreme from the transistors. The drawn blocks \
(ldo_dac, ldo_mux) are their C-only extraction, and the others are schematics with their estimated wire loads.

Each row is the row of the same name in signoff/eldstep_ldo.toml, with the same figure, limits and loads, and \
the runs are those of the wake, the loop, the bias start-up and the EA's operating points. signoff judges each \
row over every crossing at once, so the verdict of a row stands for all of its figures below."""


class ReportError(Exception):
    """A run folder or configuration that the report cannot be written from."""


# INPUTS

def read_config(path):
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not config.get("corner") or not config.get("spec"):
        raise ReportError(f"{path}: no corners or no rows")
    return config


def read_report(run):
    path = run / "report.json"
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        checks = report["checks"]
        items = checks["spec"]["items"]
        notes = checks["spec"]["notes"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ReportError(f"{path}: not a signoff report with a spec check") from None
    if verdict not in VERDICTS:
        raise ReportError(f"{path}: verdict {verdict!r} is not one of {', '.join(VERDICTS)}")
    for item in items:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise ReportError(f"{path}: a spec item without its name, status or text")
    return {"verdict": verdict, "checks": checks, "items": items, "notes": notes}


def parse_where(text, corners):
    """Corner and load of a values.csv 'where' field."""
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise ReportError(f"where {text!r} names no crossing of the configuration")
    if len(tokens) == 1:
        return tokens[0], None
    if len(tokens) == 2 and tokens[1].startswith("iload="):
        try:
            return tokens[0], float(tokens[1][len("iload="):])
        except ValueError:
            pass
    raise ReportError(f"where {text!r} is not a crossing and a load")


def read_values(run, corners):
    """Figures of spec/values.csv, by row and then by (crossing, load)."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise ReportError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise ReportError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            try:
                value = float(fields[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ReportError(f"{path}:{number}: value {fields[2]!r} is not a finite number")
            try:
                place = parse_where(fields[1], corners)
            except ReportError as error:
                raise ReportError(f"{path}:{number}: {error}") from None
            values.setdefault(fields[0], {}).setdefault(place, []).append(value)
    return values


def row_verdicts(report):
    """Status and signoff's own text for each row: its spec item, or its note for a stretch row."""
    found = {}
    for item in report["items"]:
        status = "open" if "pending" in item else item["status"]
        found[item["name"]] = (status, item["text"])
    for note in report["notes"]:
        if note.startswith(STRETCH_NOTE) and ", " in note and ": " in note:
            name, _, rest = note[len(STRETCH_NOTE):].partition(", ")
            status, _, text = rest.partition(": ")
            found.setdefault(name, (f"stretch, {status}", text))
    return found


# FORMATTING

def format_value(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def format_load(load):
    return "" if load is None else f"{1e3 * load:g} mA"


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"= {low:g}" if low == high else f"{low:g} to {high:g}"
    elif high is not None:
        text = f"max {high:g}"
    elif low is not None:
        text = f"min {low:g}"
    else:
        text = "none"
    return f"{text} {unit}".strip()


def row_loads(row):
    loads = row.get("at", {}).get("iload")
    if loads is None:
        return [None]
    return [float(load) for load in (loads if isinstance(loads, list) else [loads])]


# DOCUMENT

def document(config, report, values, run_folder):
    corners = [corner["name"] for corner in config["corner"]]
    verdicts = row_verdicts(report)
    lines = ["# eldstep_ldo at the crossings", "",
             f"Generated by `make crossings`, which runs `{RUN_COMMAND}` and then "
             f"`python3 tools/crossings_report.py {run_folder} doc/crossings.md`. "
             f"The run ended in SIGNOFF {report['verdict']}.", "", INTRODUCTION, ""]

    # CROSSINGS
    lines += ["## Crossings", "",
              "| Crossing | Process | Resistors and capacitors | VIN (V) | Temperature (C) |",
              "|---|---|---|---|---|"]
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {passives} | {corner['vdd']:g} | {corner['temp']:g} |")

    # FIGURES
    lines += ["", "## Figures", "",
              "Each figure is the one that the row's bench printed at that crossing and load, and the verdict is "
              "signoff's for the row as a whole.", "",
              "| Row | Load | Limit | " + " | ".join(corners) + " | Verdict |",
              "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in config["spec"]:
        name = row["name"]
        status = verdicts.get(name, ("not judged", ""))[0]
        for load in row_loads(row):
            found = values.get(name, {})
            cells = [", ".join(format_value(value) for value in found[(corner, load)]) if (corner, load) in found
                     else "no figure" for corner in corners]
            lines.append(f"| {name} | {format_load(load)} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")

    # VERDICTS
    lines += ["", "## Verdicts", "", "signoff's own words for each row, worst figure first.", "",
              "| Row | Verdict | signoff |", "|---|---|---|"]
    for row in config["spec"]:
        status, text = verdicts.get(row["name"], ("not judged", "the report holds no item or note for this row"))
        lines.append(f"| {row['name']} | {status} | {text.replace('|', '/')} |")

    # OTHER MISSES
    names = {row["name"] for row in config["spec"]}
    misses = [f"- {check} {item['name']}: {item['status']}, {item['text']}"
              for check, result in report["checks"].items() for item in result.get("items", [])
              if item["status"] != "pass" and not (check == "spec" and item["name"] in names)]
    if misses:
        lines += ["", "## Other misses", "", "Items of the run that failed and that no row above shows:", ""]
        lines += misses
    return lines


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(description="Writes doc/crossings.md from the run folder of "
                                                 "`signoff run benches/crossings/crossings.toml`.")
    parser.add_argument("run", help="the run folder, build/signoff/crossings")
    parser.add_argument("out", help="the Markdown file to write")
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    try:
        config = read_config(Path(arguments.config))
        report = read_report(run)
        values = read_values(run, [corner["name"] for corner in config["corner"]])
        lines = document(config, report, values, arguments.run)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
