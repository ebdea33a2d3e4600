#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/crossings.toml"
BLOCKS_CONFIG = "benches/blocks/blocks.toml"
MAIN_CONFIG = "signoff/eldstep_ldo.toml"
OUT = "build/crossings"
COMMAND = "python3 tools/run_crossings.py doc/crossings.md"
WORKERS = 2
ERROR_LINES = 8

CROSSINGS = {
    "ss_1v62_0c": "slow and cold",
    "ff_lowrc_1v62_85c": "fast and hot at low supply",
    "ss_lowrc_1v62_0c": "slow transistors, fast passives, cold",
    "ss_lowrc_1v62_85c": "slow transistors, fast passives, hot",
    "ff_highrc_1v98_85c": "fast transistors, slow passives, high supply",
    "ff_highrc_1v62_85c": "fast transistors, slow passives, low supply",
}
WHOLE_RUNS = (("wake", 0.0005), ("wake", 0.005), ("loop", 0.0005))
WHOLE_BENCHES = ("wake", "loop")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
ERROR_WORDS = re.compile(r"error|failed", re.IGNORECASE)


class CrossingError(Exception):
    """A configuration or output that the crossing run cannot use."""


@dataclass
class Run:
    crossing: str
    bench: str
    iload: float | None = None
    figures: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0

    @property
    def label(self):
        if self.iload is None:
            return self.bench
        return f"{self.bench}_{format_load(self.iload).replace(' ', '')}"

    @property
    def load(self):
        return "" if self.iload is None else format_load(self.iload)


def format_load(iload):
    return f"{iload * 1e3:g} mA"


def format_value(value):
    if value is None:
        return "not printed"
    if math.isfinite(value) and value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


# OUTPUT OF A RUN

def parse_figures(text):
    """Every 'name = number' line, in order, as name -> list of values. A line of that shape whose
    value is not a number is garbled and raises."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        try:
            value = float(rest.split()[0])
        except (IndexError, ValueError):
            raise CrossingError(f"line {number} is garbled: {line.strip()}") from None
        figures.setdefault(name, []).append(value)
    return figures


def tail(text, count=ERROR_LINES):
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    return "\n".join(lines[-count:])


def headline(output):
    """signoff's own word on a run: its first line, less the run's name and the log's path."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        return "no output"
    first = lines[0]
    if ": " in first:
        first = first.split(": ", 1)[1]
    return first.split("; see ")[0]


def collect(returncode, output, logs):
    """Figures and error of one signoff sim run, from its exit code, its own output and the
    texts of the run's logs (deck first, then post step)."""
    if returncode != 0:
        details = [tail(output)]
        for log in logs[-1:]:
            errors = [line for line in log.splitlines() if ERROR_WORDS.search(line)]
            details += [tail("\n".join(errors), ERROR_LINES // 2), tail(log, ERROR_LINES // 2)]
        return {}, (f"{headline(output)}\nsignoff sim exited with {returncode}\n"
                    + "\n".join(detail for detail in details if detail))
    try:
        figures = {}
        for log in logs:
            for name, values in parse_figures(log).items():
                figures.setdefault(name, []).extend(values)
    except CrossingError as error:
        return {}, f"{error}\n{tail(output)}"
    if not figures:
        return {}, "no figure was printed\n" + tail(output)
    return figures, ""


def run_folder(run):
    return ROOT / OUT / run.crossing / run.label


def simulate(run):
    # Every run gets its own --out folder, because signoff sim refuses a second run of a bench
    # while the first still holds the default folder.
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.crossing, "-j", "1",
               "--out", str(run_folder(run).relative_to(ROOT))]
    if run.iload is not None:
        command += ["--at", f"iload={run.iload!r}"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        output = result.stdout + result.stderr
        returncode = result.returncode
    except OSError as error:
        output, returncode = str(error), 127
    run.seconds = time.monotonic() - start

    # signoff sim lists only the first figures of a run, so the run's own logs are read.
    logs = []
    for folder in sorted((run_folder(run) / "spec" / run.bench).glob("*")):
        for name in ("run.log", "post.log"):
            path = folder / name
            if path.is_file():
                logs.append(path.read_text(errors="replace"))
    if returncode == 0 and not logs:
        run.error = "the run left no log\n" + tail(output)
        return run
    run.figures, run.error = collect(returncode, output, logs)
    return run


# ROWS AND JUDGING

def load_toml(relative):
    with open(ROOT / relative, "rb") as handle:
        return tomllib.load(handle)


def load_rows():
    rows = []
    for relative in (load_toml(MAIN_CONFIG)["include"], MAIN_CONFIG):
        for row in load_toml(relative).get("spec", []):
            rows.append(dict(row, source=relative))
    return rows


def loads_of(row):
    iload = row.get("at", {}).get("iload")
    if iload is None:
        return None
    return iload if isinstance(iload, list) else [iload]


def row_corners(row):
    """The corners that a row names, if any. A row with samples and no corners runs at tt alone."""
    if "corners" in row:
        return row["corners"]
    return ["tt"] if "samples" in row else None


def row_applies(row, run):
    bench, _, _ = row["figure"].partition(".")
    if bench != run.bench:
        return False
    named = row_corners(row)
    if named is not None and run.crossing not in named:
        return False
    loads = loads_of(row)
    if loads is None or run.iload is None:
        return True
    return any(math.isclose(load, run.iload, rel_tol=1e-9) for load in loads)


def shortfall(row, value):
    """How far value lies outside the row, positive when missed; infinite when it is not finite."""
    if not math.isfinite(value):
        return math.inf
    amounts = []
    if "min" in row:
        amounts.append(row["min"] - value)
    if "max" in row:
        amounts.append(value - row["max"])
    return max(amounts)


def judge(row, values):
    """The worst of the printed values and whether the row is met. No value is a miss."""
    if not values:
        return None, False
    worst = max(values, key=lambda value: shortfall(row, value))
    return worst, shortfall(row, worst) <= 0


def format_limit(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {format_value(row['min'])}{unit}"
        return f"{format_value(row['min'])} to {format_value(row['max'])}{unit}"
    if "min" in row:
        return f"at least {format_value(row['min'])}{unit}"
    return f"at most {format_value(row['max'])}{unit}"


@dataclass
class Verdict:
    run: Run
    row: dict
    value: float | None
    met: bool

    @property
    def figure(self):
        return self.row["figure"].partition(".")[2]


def judge_run(run, rows):
    verdicts = []
    for row in rows:
        if row_applies(row, run):
            value, met = judge(row, run.figures.get(row["figure"].partition(".")[2], []))
            verdicts.append(Verdict(run, row, value, met))
    return verdicts


def reason(verdict):
    """A short cause of a miss, where the run's other figures show one."""
    run, figures = verdict.run, verdict.run.figures
    if run.error:
        return "the run failed"
    if verdict.value is None:
        return "the bench did not print it"
    if verdict.figure == "ramp_steps":
        bad = [f"code {code} at {format_value(figures[f'step_{code}_lsb'][0])} LSB"
               for code in range(16) if f"step_{code}_lsb" in figures
               and not 0.5 <= figures[f"step_{code}_lsb"][0] <= 1.5]
        if bad:
            return "steps outside 0.5 to 1.5 LSB: " + ", ".join(bad)
    if verdict.figure == "t_reg_us" and "vout_final_v" in figures:
        final = figures["vout_final_v"][0]
        if abs(final - 1.2) > 0.024:
            return f"VOUT ends at {format_value(final)} V, outside the 2% band"
    if verdict.figure in ("pm_deg", "ss_pm_deg", "dc_sign"):
        states = ["nm"] if verdict.figure == "pm_deg" else ["ss0", "ss1", "ss3", "ss9"]
        if verdict.figure == "dc_sign":
            states = ["nm"] + states
        suffix = "pm_deg" if verdict.figure != "dc_sign" else "dc_sign"
        found = [(figures[f"{state}_{suffix}"][0], state) for state in states
                 if f"{state}_{suffix}" in figures]
        if found:
            value, state = min(found)
            name = "NM" if state == "nm" else f"SS code {state[2:]}"
            crossover = figures.get(f"{state}_crossover_khz", [None])[0]
            if verdict.figure == "dc_sign":
                return f"positive feedback at DC in {name}"
            return (f"worst in {name}, {format_value(value)} deg at "
                    f"{format_value(crossover)} kHz crossover")
    return ""


# CONFIGURATION

def corners():
    config = load_toml(CONFIG)
    table = {}
    for source in (load_toml(config["include"]), config):
        for corner in source.get("corner", []):
            table[corner["name"]] = corner
    return table


def block_benches():
    """Block benches of the crossing configuration, and every way it differs from the
    configurations that it copies."""
    own = {bench["name"]: bench for bench in load_toml(CONFIG).get("bench", [])}
    problems = []
    copied = {bench["name"]: bench for bench in load_toml(BLOCKS_CONFIG).get("bench", [])}
    copied.update({bench["name"]: bench for bench in load_toml(MAIN_CONFIG).get("bench", [])
                   if bench["name"] in WHOLE_BENCHES})
    for name, bench in copied.items():
        if name not in own:
            problems.append(f"bench {name} is missing from {CONFIG}")
            continue
        for key in ("deck", "post"):
            if bench.get(key) != own[name].get(key):
                problems.append(f"bench {name} has another {key} in {CONFIG}")
    blocks = [name for name in own if name not in WHOLE_BENCHES]
    for name in blocks:
        if name not in copied:
            problems.append(f"bench {name} of {CONFIG} is not in {BLOCKS_CONFIG}")
    missing = [name for name in CROSSINGS if name not in corners()]
    problems += [f"crossing {name} is not a corner of {CONFIG}" for name in missing]
    return blocks, problems


# REPORT

def git_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "spice", "benches", "rtl"],
                                 cwd=ROOT).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        return "a tree that git could not describe"
    return f"commit {commit}" + (" with local changes in spice, benches or rtl" if changed else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def where(run):
    return f"{run.crossing}, {run.bench}" + (f" at {run.load}" if run.load else "")


def judged_text(rows, blocks):
    """How the rows were applied, in words, from the rows themselves."""
    benches = set(WHOLE_BENCHES) | set(blocks)
    limited = sorted(row["name"] for row in rows if row["figure"].partition(".")[0] in benches
                     and row_corners(row) is not None and not set(CROSSINGS) <= set(row_corners(row)))
    block_rows = [row for row in rows if row["figure"].partition(".")[0] in blocks]
    text = (f"The wake and the loop are judged against every row of {MAIN_CONFIG} and of its limits "
            "file that names one of their figures, at the loads where the row applies.")
    if limited:
        text += (f" Rows that hold only at named corners ({', '.join(limited)}) are judged only at "
                 "the crossings among them.")
    if not block_rows:
        text += (" The block benches have no rows, so a block bench passes here when it runs and "
                 "prints its figures.")
    return text


def netlist_sentence():
    """Which blocks the crossing runs simulate extracted, read from the configuration."""
    drawn = sorted(cell["name"] for cell in load_toml(CONFIG).get("cell", []) if cell.get("layout"))
    if not drawn:
        return "Every block is the schematic with its estimated wire loads."
    return (f"The drawn blocks ({', '.join(drawn)}) are their C-only extraction, and the others "
            "are schematics with their estimated wire loads.")


def write_report(path, runs, verdicts, rows, problems, blocks, wall_seconds):
    corner_table = corners()
    failed = [run for run in runs if run.error]
    misses = [verdict for verdict in verdicts if not verdict.met]
    lines = [
        f"Generated by `{COMMAND}` (`make crossings`). Edit the script, not this file.",
        "",
        "# eldstep_ldo at the crossings",
        "",
        "CI holds the regulator to its rows at four corners (tt, ss_1v62_0c, ss_1v62_85c and "
        "ff_1v98_85c). Here it runs, outside CI, where the specification's ranges cross: slow and "
        "cold, fast and hot at low supply, and the resistors and capacitors at the opposite extreme "
        "from the transistors. " + netlist_sentence(),
        "",
        "## Crossings",
        "",
    ]
    crossing_rows = []
    for name, case in CROSSINGS.items():
        corner = corner_table.get(name, {})
        crossing_rows.append([name, corner.get("process", "?"), corner.get("res", "?"),
                              format_value(corner.get("vdd", math.nan)),
                              format_value(corner.get("temp", math.nan)), case])
    lines += table(["Crossing", "Process", "Resistors and capacitors", "VIN (V)", "Temperature (C)",
                    "Case"], crossing_rows)
    lines += [
        "",
        "## What ran",
        "",
        f"At each crossing we run every block bench of {BLOCKS_CONFIG} once, the wake at 0.5 mA and "
        "5 mA, and the loop at 0.5 mA. The decks and post steps are those of "
        f"{MAIN_CONFIG} and {BLOCKS_CONFIG}, and {CONFIG} adds the crossings as corners. Each run is",
        "",
        "```",
        f"signoff sim {CONFIG} BENCH --corner CROSSING [--at iload=LOAD] -j 1 --out {OUT}/CROSSING/RUN",
        "```",
        "",
        f"with at most {WORKERS} runs at once and one ngspice thread each. {judged_text(rows, blocks)}",
        "",
        f"The last pass ran {len(runs)} simulations on {git_state()} in {wall_seconds / 60:.1f} min "
        f"of wall time. {len(failed)} of them failed and {len(misses)} row checks were missed.",
        "",
    ]

    if problems:
        lines += ["## Configuration faults", ""]
        lines += [f"- {problem}" for problem in problems]
        lines += [""]

    lines += ["## Misses", ""]
    for verdict in misses:
        cause = reason(verdict)
        lines.append(f"- {where(verdict.run)}: {verdict.figure} = {format_value(verdict.value)} "
                     f"({verdict.row['name']}, {format_limit(verdict.row)})"
                     + (f", {cause}" if cause else ""))
    for run in failed:
        lines.append(f"- {where(run)}: the run failed, {run.error.splitlines()[0]}")
    if not misses and not failed:
        lines.append("Every run printed its figures and every row was met.")
    lines += [""]

    lines += ["## Wake and loop", ""]
    lines += table(["Crossing", "Bench", "Load", "Figure", "Value", "Limit", "Row", "Result"],
                   [[verdict.run.crossing, verdict.run.bench, verdict.run.load, verdict.figure,
                     format_value(verdict.value), format_limit(verdict.row), verdict.row["name"],
                     "met" if verdict.met else "**missed**"] for verdict in verdicts])
    lines += [""]

    lines += ["## Block benches", "",
              "Every figure that each block bench printed, by crossing. A figure printed more than "
              "once shows its first value, and a failed run shows none.", ""]
    for bench in blocks:
        by_crossing = {run.crossing: run for run in runs if run.bench == bench}
        names = []
        for run in by_crossing.values():
            names += [name for name in run.figures if name not in names]
        figure_rows = []
        for name in names:
            cells = []
            for crossing in CROSSINGS:
                values = by_crossing[crossing].figures.get(name) if crossing in by_crossing else None
                cells.append(format_value(values[0]) if values else "")
            figure_rows.append([name] + cells)
        lines += [f"### {bench}", ""]
        lines += table(["Figure"] + list(CROSSINGS), figure_rows)
        lines += [""]

    lines += ["## Run times", "", "Wall time of each run in seconds.", ""]
    labels = list(dict.fromkeys(run.label for run in runs))
    time_rows = []
    for label in labels:
        cells = []
        for crossing in CROSSINGS:
            run = next((run for run in runs if run.label == label and run.crossing == crossing), None)
            if run is None:
                cells.append("")
            else:
                cells.append(f"{run.seconds:.0f}" + (" (failed)" if run.error else ""))
        time_rows.append([label] + cells)
    lines += table(["Run"] + list(CROSSINGS), time_rows)
    lines += [""]

    if failed:
        lines += ["## Failed runs", "",
                  f"The last lines of each failure. The whole logs are under {OUT}/.", ""]
        for run in failed:
            lines += [f"### {run.crossing}, {run.label}", "", "```", run.error, "```", ""]

    Path(path).write_text("\n".join(lines).rstrip() + "\n")


# MAIN

def plan(blocks):
    runs = []
    for crossing in CROSSINGS:
        runs += [Run(crossing, bench, iload) for bench, iload in WHOLE_RUNS]
        runs += [Run(crossing, bench) for bench in blocks]
    return runs


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} REPORT.md", file=sys.stderr)
        return 2
    report = Path(argv[1]).resolve()
    blocks, problems = block_benches()
    rows = load_rows()
    runs = plan(blocks)

    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for run in pool.map(simulate, runs):
            state = "failed" if run.error else "ran"
            print(f"{run.crossing} {run.label}: {state} in {run.seconds:.0f} s", flush=True)
    wall_seconds = time.monotonic() - start

    verdicts = [verdict for run in runs for verdict in judge_run(run, rows)]
    write_report(report, runs, verdicts, rows, problems, blocks, wall_seconds)

    failed = sum(1 for run in runs if run.error)
    missed = sum(1 for verdict in verdicts if not verdict.met)
    print(f"{len(runs)} runs, {failed} failed, {missed} row checks missed, "
          f"{wall_seconds / 60:.1f} min; written to {argv[1]}")
    return 1 if failed or missed or problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
