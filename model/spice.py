import os
import re
import subprocess

import numpy as np


class SimulationError(Exception):
    """A deck that did not run, or a table that cannot be read."""


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"no such command|unable to open|undefined parameter|failed!", re.I)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Runner:
    """Writes each deck into its own folder under the run folder and runs ngspice on it."""

    def __init__(self, folder, header, netlist, root):
        for path in (header, netlist):
            if not path or not os.path.isfile(path):
                raise SimulationError(f"no such file: {path!r}")
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root

    def run(self, name, title, body, timeout_s=None):
        """Runs one deck and returns (printed figures, run folder)."""
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        text = "\n".join([title, f'.include "{self.header}"', f'.include "{self.netlist}"', body, ".end", ""])
        text = text.replace("$ROOT", self.root)
        deck = os.path.join(folder, "run.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        # stderr goes to a file of its own, because ngspice's notes on it are unbuffered and can
        # land inside a figure line that is still in stdout's buffer
        with open(os.path.join(folder, "run.log"), "w") as log, open(os.path.join(folder, "run.err"), "w") as err:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=err,
                                    timeout=timeout_s)
        with open(os.path.join(folder, "run.log")) as log, open(os.path.join(folder, "run.err")) as err:
            lines = log.read().splitlines()
            messages = err.read().splitlines()
        errors = [line for line in lines + messages if ERROR_LINE.search(line)]
        if result.returncode != 0 or errors:
            shown = "; ".join(errors[:3]) or f"exit {result.returncode}"
            raise SimulationError(f"{name}: {shown} (see {folder}/run.log and run.err)")
        return parse_figures(lines, name), folder


def parse_figures(lines, name="deck"):
    """name = number lines of a log; a value that is not a number is an error."""
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{name}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not np.isfinite(value):
            raise SimulationError(f"{name}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{where}: missing {', '.join(missing)}")
    return [figures[name] for name in names]


def read_columns(path, count):
    """A wrdata table of count columns (wr_singlescale, no names), at least two rows."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != count:
        raise SimulationError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns, {count} expected")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    return data
