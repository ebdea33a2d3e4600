#!/usr/bin/env python3
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import CODES, MeasureError, dnl  # noqa: E402


def read_levels(path):
    """Levels from a table with the header 'code level' and one row per code, in code order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if [name.lower() for name in header] != ["code", "level"]:
            raise MeasureError(f"{path}: header is not 'code level'")
        levels = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 2")
            try:
                code, level = int(fields[0]), float(fields[1])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            if code != len(levels):
                raise MeasureError(f"{path}:{number}: code {fields[0]} out of order")
            if not math.isfinite(level):
                raise MeasureError(f"{path}:{number}: level is not finite")
            levels.append(level)
    if len(levels) != CODES:
        raise MeasureError(f"{path}: {len(levels)} levels, expected {CODES}")
    return levels


def main(argv):
    if len(argv) != 2:
        print("usage: dac.py LEVELS", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    try:
        figure = dnl(read_levels(path))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
