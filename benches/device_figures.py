#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# device_figures.py   device choice figures read and tabled
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

# Candidates of support_devices.sp, named NMOS_PMOS by threshold flavour
PAIRS = ("svt_hvt", "svt_svt", "svt_lvt", "lvt_hvt", "lvt_svt", "lvt_lvt")
TIES  = ("svt_hvt", "svt_svt", "lvt_hvt")
BUFS  = ("svt_hvt",)

NMOS = {"svt": "nfet_01v8", "lvt": "nfet_01v8_lvt"}
PMOS = {"svt": "pfet_01v8", "lvt": "pfet_01v8_lvt", "hvt": "pfet_01v8_hvt"}

INVERTER_FIGURES = ("threshold", "leak_a_low", "leak_a_high", "rise", "fall")
TIE_FIGURES      = ("hi", "lo", "leak")
BUF_FIGURES      = ("rise", "fall")

FIGURE = re.compile(r"^([a-z0-9_]+(?:\.[a-z0-9_]+)+) =(.*)$")


class FigureError(ValueError):
    """Simulator output that does not hold the expected figures."""


# ----------------------------------------------------------------------------
# Figures printed by a deck
# ----------------------------------------------------------------------------

def read_figures(text):
    """Every 'name = number' line of a run, with dotted names."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("Error") or line.endswith("failed!"):
            raise FigureError(f"line {number}: {line}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            figure = float(value)
        except ValueError:
            raise FigureError(f"line {number}: {name} is '{value}', not a number") from None
        if not math.isfinite(figure):
            raise FigureError(f"line {number}: {name} is {value}")
        if name in figures:
            raise FigureError(f"line {number}: {name} is given twice")
        figures[name] = figure
    if not figures:
        raise FigureError("no figures in the output")
    return figures


def expected_names():
    names  = [f"inv.{pair}.{kind}" for pair in PAIRS for kind in INVERTER_FIGURES]
    names += [f"buf.{pair}.{kind}" for pair in BUFS for kind in BUF_FIGURES]
    names += [f"tie.{pair}.{kind}" for pair in TIES for kind in TIE_FIGURES]
    return names


def read_bench(path):
    """Figures of one corner's support_devices.sp output, all of them present."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} does not exist")
    figures = read_figures(path.read_text())
    missing = [name for name in expected_names() if name not in figures]
    if missing:
        raise FigureError(f"{path}: {', '.join(missing)} missing")
    return figures


# ----------------------------------------------------------------------------
# Waveforms written by wrdata
# ----------------------------------------------------------------------------

def read_waveform(path, names):
    """Columns of a wrdata file with one time column and a header of names."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["time", *names]:
        raise FigureError(f"{path}: header is not time {' '.join(names)}")
    columns = [[] for _ in range(len(names) + 1)]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(columns):
            raise FigureError(f"{path} line {number}: {len(fields)} columns, {len(columns)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"{path} line {number}: not a number") from None
        if columns[0] and values[0] < columns[0][-1]:
            raise FigureError(f"{path} line {number}: time runs backwards")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise FigureError(f"{path}: fewer than two time points")
    return columns[0], dict(zip(names, columns[1:]))


def crossing(times, values, level, edge, after=0.0):
    """Time at which values first pass level on a rising or falling edge after 'after'.

    Reaching the level counts as passing it. The time is interpolated linearly
    between the two points either side.
    """
    if edge not in ("rise", "fall"):
        raise FigureError(f"edge is '{edge}', not rise or fall")
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if edge == "rise":
            passed = before < level <= now
        else:
            passed = before > level >= now
        if passed:
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise FigureError(f"no {edge} through {level} V after {after} s")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def pair_name(pair):
    nmos, pmos = pair.split("_")
    return f"{NMOS[nmos]} / {PMOS[pmos]}"


def table(corners):
    """Text tables of the figures, one column group for each corner."""
    names = list(corners)
    lines = ["Inverter candidates (threshold V, leakage pA, FO4 delay ps)"]
    head = f"{'NMOS / PMOS':34}" + "".join(
        f"  {corner + ' Vm':>8} {'leak lo':>8} {'leak hi':>8} {'rise':>6} {'fall':>6}" for corner in names)
    lines += [head, "-" * len(head)]
    for pair in PAIRS:
        row = f"{pair_name(pair):34}"
        for corner in names:
            figure = corners[corner]
            key = f"inv.{pair}"
            row += (f"  {figure[key + '.threshold']:8.3f} {figure[key + '.leak_a_low'] * 1e12:8.4g}"
                    f" {figure[key + '.leak_a_high'] * 1e12:8.4g} {figure[key + '.rise'] * 1e12:6.1f}"
                    f" {figure[key + '.fall'] * 1e12:6.1f}")
        lines.append(row)

    lines += ["", "buf_2 (FO4 delay ps)"]
    head = f"{'NMOS / PMOS':34}" + "".join(f"  {corner + ' rise':>8} {'fall':>6}" for corner in names)
    lines += [head, "-" * len(head)]
    for pair in BUFS:
        row = f"{pair_name(pair):34}"
        for corner in names:
            figure = corners[corner]
            row += f"  {figure[f'buf.{pair}.rise'] * 1e12:8.1f} {figure[f'buf.{pair}.fall'] * 1e12:6.1f}"
        lines.append(row)

    lines += ["", "tie_1 (levels V, leakage A)"]
    head = f"{'NMOS / PMOS':34}" + "".join(f"  {corner + ' HI':>8} {'LO':>9} {'leak':>9}" for corner in names)
    lines += [head, "-" * len(head)]
    for pair in TIES:
        row = f"{pair_name(pair):34}"
        for corner in names:
            figure = corners[corner]
            row += (f"  {figure[f'tie.{pair}.hi']:8.4f} {figure[f'tie.{pair}.lo']:9.1e}"
                    f" {figure[f'tie.{pair}.leak']:9.1e}")
        lines.append(row)
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: device_figures.py FOLDER CORNER ...", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        corners = {corner: read_bench(folder / corner / "bench.out") for corner in argv[1:]}
    except FigureError as error:
        print(f"device_figures: {error}", file=sys.stderr)
        return 1
    print(table(corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
