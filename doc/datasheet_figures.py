#!/usr/bin/env python3
"""Reads the figures that signoff's runs printed, for the datasheet and its plots.

A run folder of signoff holds the bench's log: run.log for a deck, post.log for a
deck's post script, command.log for a command. Each figure is a line `name = number`; a line of that form whose value is not
a number is garbled and stops the reader, as does a missing folder or a log with no figure.
Folder names are CORNER, CORNER_sample_N, CORNER_vdd_V, CORNER_temp_T, CORNER_spell_S,
CORNER_trim_steps_S and their combinations.
"""

import re
import statistics
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class FiguresError(Exception):
    pass


def read_log(path):
    """The figures of one log, as a dict; a garbled figure or a log without any fails."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"no log {path}")
    figures = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        m = FIGURE.match(line.strip())
        if not m:
            continue
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            raise FiguresError(f"{path}:{n}: figure {m.group(1)} is not a number: {m.group(2)!r}")
    if not figures:
        raise FiguresError(f"{path} holds no figure")
    return figures


def run_figures(folder):
    """Every figure that one run folder's logs printed (run.log, then post.log)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FiguresError(f"no run folder {folder}")
    figures = {}
    found = False
    for name in ("run.log", "post.log", "command.log"):
        if (folder / name).is_file():
            try:
                figures.update(read_log(folder / name))
                found = True
            except FiguresError as e:
                if "holds no figure" not in str(e):
                    raise
    if not found or not figures:
        raise FiguresError(f"{folder} holds no figure")
    return figures


PARAMETERS = "vdd|temp|spell|trim_steps"


def parse_folder(name):
    """CORNER[_PARAMETER_V ...][_sample_N] -> (corner, {parameter: value}, sample or None); the
    parameters are those of PARAMETERS."""
    m = re.fullmatch(rf"([a-z][a-z0-9]*(?:_[a-z][a-z0-9]*)*?)((?:_(?:{PARAMETERS})_[-0-9.]+)*)(?:_sample_(\d+))?", name)
    if not m:
        raise FiguresError(f"run folder name not understood: {name}")
    at = {k: float(v) for k, v in re.findall(rf"_({PARAMETERS})_([-0-9.]+)", m.group(2))}
    return m.group(1), at, int(m.group(3)) if m.group(3) else None


def bench_runs(spec_dir, bench):
    """All runs of one bench: a list of (corner, at, sample, figures)."""
    root = Path(spec_dir) / bench
    if not root.is_dir():
        raise FiguresError(f"no runs of bench {bench} in {spec_dir}")
    runs = []
    for folder in sorted(p for p in root.iterdir() if p.is_dir()):
        corner, at, sample = parse_folder(folder.name)
        runs.append((corner, at, sample, run_figures(folder)))
    if not runs:
        raise FiguresError(f"bench {bench} has no run folder in {spec_dir}")
    return runs


def spread(values):
    """(lowest, highest, mean, sample standard deviation) of a list of at least two values."""
    if len(values) < 2:
        raise FiguresError(f"a spread needs two values or more, not {len(values)}")
    return min(values), max(values), statistics.fmean(values), statistics.stdev(values)
