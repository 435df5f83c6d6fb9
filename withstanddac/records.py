"""Tables written by ngspice's wrdata, with wr_singlescale and wr_vecnames set."""

import math
import re
from pathlib import Path

import numpy as np


# a figure as a bench prints it, "name = value"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RecordError(ValueError):
    """A bench record that is missing, cut short or unreadable."""


def read_table(path, columns):
    """Return {name: array} for the named columns of a wrdata table, in file order.

    The header names every column, and the name scale stands for the first (time, v-sweep and so on).
    Every row must hold one finite number per column.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")
    header, rows = lines[0], lines[1:]
    index = {name: 0 if name == "scale" else header.index(name) for name in columns if name == "scale" or name in header}
    missing = [name for name in columns if name not in index]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    if not rows:
        raise RecordError(f"{path}: header but no data")
    data = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise RecordError(f"{path}:{number}: {len(row)} fields where the header has {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{' '.join(row)}'") from None
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: value is not finite")
        data.append(values)
    table = np.array(data)
    return {name: table[:, index[name]] for name in columns}


def report(figures):
    """Print figures as 'name = value', the form that the benches use."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench_figures(folder, bench, log):
    """{where: {figure: value}} from every run folder of a bench, read from its log."""
    runs = {}
    top = folder / bench
    if not top.is_dir():
        raise RecordError(f"{top}: no runs of bench {bench}")
    for run in sorted(top.iterdir()):
        path = run / log
        if not path.is_file():
            raise RecordError(f"{path}: no log")
        found = {}
        for line in path.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    continue
        runs[run.name.replace("_sample_", " sample ")] = found
    if not runs:
        raise RecordError(f"{top}: no runs")
    return runs
