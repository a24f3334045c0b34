"""Figures that benches print as `name = number`."""

import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(text):
    """Every `name = number` line of a log, the last one of each name winning."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_folder(runs, corner, range_l):
    """A run's folder under a bench's runs, named by the row's range (0) or by --at (0.0)."""
    runs = Path(runs)
    for name in (f"{corner}_range_l_{range_l}", f"{corner}_range_l_{float(range_l)}"):
        if (runs / name).is_dir():
            return runs / name
    raise FileNotFoundError(f"missing run: {runs / f'{corner}_range_l_{range_l}'}")
