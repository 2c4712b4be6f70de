# ----------------------------------------------------------------------------
# study.py   SCC topology study of lsup_scc_1
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import shutil
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import NonlinearConstraint, differential_evolution
from scipy.stats import qmc

from safesize import bisection
from safesize import drawable
from safesize import figures as fig
from safesize import runs
from safesize import statements

READINGS    = Path("benches/scc_readings.cdl")
DECKS       = {"driver": Path("benches/scc1_driven.sp"), "ideal": Path("benches/scc1_paper.sp")}
LIMITS      = Path("signoff/safesize.limits.toml")
OUT         = Path("build/study/scc")
SUMMARY     = Path("doc/scc_study.csv")
SEARCHED    = Path("doc/scc_search.csv")
ITEMS_TABLE = Path("doc/scc_items.csv")
PLOT        = Path("doc/figures/scc_study.png")
CELL        = "lsup_scc_1"

CORNERS  = ("tt", "ss")
SOURCES  = ("driver", "ideal")
VDD      = 1.8
VDDL     = 0.4
TEMP     = 27
JOBS     = max(1, (os.cpu_count() or 2) - 1)

# The benches step at 0.25 ns at most, for edges of a few ns. The study's delays are
# 100 ns and more, so its runs step at 2 ns at most, three times faster.
STUDY_MAX_STEP = "2n"

# Fixed seeds and counts of the two Latin-hypercube searches
WIDE_SEED     = 1
WIDE_POINTS   = 40
NARROW_SEED   = 2
NARROW_POINTS = 96
NARROW_COUNT  = 4
NARROW_SPAN   = 3.0
DRAW_BATCHES  = 200

# Readings searched by differential evolution where fewer keep q1 to q5 at some point
SEARCH_LEAST  = 8

# Differential evolution on every reading that keeps q1 to q5 at some point: a first
# population of the first DE_POPSIZE x 15 drawable Latin-hypercube points of DE_SEED, the
# first of them replaced by the reading's best point of the Latin-hypercube searches, then
# DE_GENERATIONS generations with no tolerance, so that every search runs the same count of
# points.
DE_SEED          = 1
DE_POPSIZE       = 4
DE_GENERATIONS   = 100
DE_MUTATION      = (0.5, 1.0)
DE_RECOMBINATION = 0.5

# Objective of one point, smaller is better, in tiers: a run in error; a point that breaks
# q1 to q5 (by their least margin); one that keeps them but does not convert at tt through
# the driver, or converts there but not at ss (each by how close it came); and one that
# converts at both, by its worst delay at ss in us
DE_ERROR   = 1000.0
DE_BROKEN  = 100.0
DE_NOT_TT  = 10.0
DE_NOT_SS  = 3.0

# Worst delays at ss within this many ns are ranked as equal and then go by gate area,
# since the study's runs step at 2 ns
DELAY_BAND_NS = 5.0

# Grade of a driven run that does not convert: the output margin plus this weight on the swing
# of R, so that points whose Y never moves still differ
SWING_WEIGHT = 0.05
GRADE_DELAY_NS = 100.0

# Ends and steps of the driver bisection, NMOS width in um
DRIVER_ENDS  = (1.0, 64.0)
DRIVER_STEPS = 6

# Count of the best searched points that get the driver bisection and the trials of each size
# multiplied and divided by ROBUST_FACTOR
ROBUST_COUNT  = 4
ROBUST_FACTOR = 1.1

# Ranges in um; paired devices share one size. Lengths start at the kit's 0.15 um, and the
# drawable check refuses those under the relaxed 0.18 um. pfet_01v8_hvt starts at 0.47 um: at
# ss the kit's model stops with a negative Dsub below about 0.46 um for L near 0.5 um and
# from L = 7 um up.
GRID = 0.005
WMIN = 0.42
RANGES = (
    ("wn1",  0.42, 12.0), ("ln1",  0.15, 1.0),
    ("wn2",  0.42, 12.0), ("ln2",  0.15, 1.0),
    ("wp12", 0.47, 4.0),  ("lp12", 0.15, 20.0),
    ("wp34", 0.47, 4.0),  ("lp34", 0.15, 20.0),
    ("wp56", 0.47, 4.0),  ("lp56", 0.15, 20.0),
    ("wp78", 0.47, 4.0),  ("lp78", 0.15, 4.0),
    ("wno",  0.42, 2.0),
    ("wpo",  0.47, 4.0),  ("lpo",  0.15, 1.0),
)
FIXED = {"lno": 0.18}
LEAST_DRAWN = 0.18


def drawable_box(ranges=RANGES):
    """Each range with its top lowered to the largest size that can be drawn while every
    other size is at its least, so that the box holds every drawable point."""
    least = {name: max(low, LEAST_DRAWN) if name.startswith("l") else low
             for name, low, _ in ranges}
    least.update(FIXED)
    box = []
    for name, low, high in ranges:
        steps = [round(low + index * GRID, 3) for index in range(int(round((high - low) / GRID)) + 1)]
        start = max(0, next(index for index, value in enumerate(steps) if value >= least[name]))
        if not drawable.admits(dict(least, **{name: steps[start]})):
            raise ValueError(f"{name}: no drawable point with the other sizes at their least")

        # the row's need grows with a size above its least, so the largest fit is bisected
        fits, over = start, len(steps)
        while over - fits > 1:
            middle = (fits + over) // 2
            if drawable.admits(drawable.snap_widths(dict(least, **{name: steps[middle]}))):
                fits = middle
            else:
                over = middle
        box.append((name, low, steps[fits]))
    return tuple(box)


# The searched box: the ranges within the drawable tops, sampled on a log scale
DIMS = drawable_box()
PAIRS = (("wn1", "ln1"), ("wn2", "ln2"), ("wp12", "lp12"), ("wp12", "lp12"), ("wp34", "lp34"),
         ("wp34", "lp34"), ("wp56", "lp56"), ("wp56", "lp56"), ("wp78", "lp78"), ("wp78", "lp78"),
         ("wno", "lno"), ("wpo", "lpo"))

# Reading r41 at the sizes of the release-2 schematic, judged beside the search as a variant
VARIANT = ("scc_r41", {"wn1": 1.56, "ln1": 0.375, "wn2": 4.72, "ln2": 0.73, "wp12": 0.85,
                       "lp12": 0.22, "wp34": 0.61, "lp34": 1.17, "wp56": 1.555, "lp56": 1.19,
                       "wp78": 0.47, "lp78": 0.19, "wno": 0.565, "lno": 0.15, "wpo": 0.93,
                       "lpo": 0.15})

# Inner nodes written beside the deck's own wave.txt, for the study's grades
INNER = ("r", "l", "rt", "lt", "hr", "hl")

FIGURES = ("delay_rise_ns", "delay_fall_ns", "out_low_v", "out_high_v", "power_total_nw",
           "power_static_pw", "pdp_fj", "driver_power_nw", "y_margin_v", "r_low_v", "r_high_v",
           "r_swing_v")
ITEMS = ("q1", "q2", "q3", "q4", "q5")
CHECKED = ITEMS + ("qualified", "q_margin", "q_why")


class StudyError(Exception):
    """A run, a result or an input of the study that can not be used."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load_limits(path=LIMITS):
    """Highest output low and lowest output high level, from the locked specification."""
    try:
        with open(path, "rb") as handle:
            specs = {entry.get("name"): entry for entry in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    try:
        return {"out_low_v": float(specs["scc1_out_low"]["max"]),
                "out_high_v": float(specs["scc1_out_high"]["min"])}
    except (KeyError, TypeError, ValueError):
        raise StudyError(f"{path}: no scc1_out_low max or scc1_out_high min") from None


def load_readings(path=READINGS):
    """Subcircuit text of each reading and its row of the table, in the file's order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error}") from None
    rows = dict(re.findall(r"^\* (scc_r\d+)  +(\S.*\S)\s*$", text, re.M))
    blocks = re.findall(r"^(\.SUBCKT (scc_r\d+) .*?^\.ENDS \2\n)", text, re.M | re.S)
    if not blocks:
        raise StudyError(f"{path}: no scc_r subcircuit")
    readings = {}
    for block, name in blocks:
        if name not in rows:
            raise StudyError(f"{path}: {name} is not in the table of readings")
        header, place, gate, couple = rows[name].split()
        readings[name] = {"text": block, "header": header, "place": place, "gate": gate,
                          "couple": couple}
    return readings


def cell_netlist(reading, sizes):
    """The reading as lsup_scc_1 with the sizes as its parameter values."""
    text = reading["text"].replace(reading_name(reading), CELL)
    for name, value in sizes.items():
        text, count = re.subn(rf"(?<=[\s+]){name}=[0-9.]+", f"{name}={value:g}", text, count=1)
        if count != 1:
            raise StudyError(f"{reading_name(reading)} has no parameter {name}")
    return text


def reading_name(reading):
    return re.match(r"\.SUBCKT (\S+)", reading["text"]).group(1)


def run_deck(deck_path, corner, driver_um=None, probe=None):
    """The run deck as signoff assembles its own: the corner's model includes, seed,
    temperature, vdd and vddl, the cell netlist, then the deck without its title line. The
    study adds its maximum step, the inner nodes and, for a probed run, the vectors of the
    statement check (probe, a list) in probe.txt."""
    lines = Path(deck_path).read_text().split("\n")[1:]
    head = runs.corner_header(corner, VDD, VDDL, TEMP, "study run") + [".include cells.spice"]
    body = []
    steps = 0
    for line in lines:
        if line.startswith("tran "):
            words = line.split()
            if len(words) != 5:
                raise StudyError(f"{deck_path}: tran line without a maximum step")
            line = " ".join(words[:4] + [STUDY_MAX_STEP])
            steps += 1
            if probe:
                body.append("save all " + " ".join(vector for vector in probe
                                                   if vector.startswith("@")))
        if driver_um is not None and line.startswith(".param driver_um"):
            line = f".param driver_um = {driver_um:g}"
        body.append(line)
        if line.startswith("wrdata wave.txt"):
            body.append("wrdata inner.txt " + " ".join(f"v(xdut.{node})" for node in INNER))
            if probe:
                body.append("wrdata probe.txt " + " ".join(probe))
    if steps != 1:
        raise StudyError(f"{deck_path}: {steps} tran lines, not one")
    if driver_um is not None and not any(line.startswith(".param driver_um") for line in body):
        raise StudyError(f"{deck_path}: no .param driver_um line")
    return "\n".join(head + body) + "\n"


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def snap(sizes):
    """Sizes on the 0.005 um grid with the fixed lengths, each width a whole count of
    fingers that fit the template's band (drawable.snap_widths)."""
    out = dict(FIXED)
    for name, value in sizes.items():
        value = on_grid(value)
        out[name] = max(value, WMIN) if name.startswith("w") else max(value, 0.15)
    return drawable.snap_widths(out)


def scaled(row):
    """Sizes of one unit-cube row over DIMS on a log scale."""
    return {name: math.exp(math.log(low) + u * (math.log(high) - math.log(low)))
            for (name, low, high), u in zip(DIMS, row)}


def drawn_sample(seed, count, sizes_of_row):
    """The first count points that can be drawn, from 'count'-point Latin-hypercube batches
    of one generator, and the number of points drawn to get them."""
    sampler = qmc.LatinHypercube(d=len(DIMS), seed=seed)
    points, tried = [], 0
    for _ in range(DRAW_BATCHES):
        for row in sampler.random(count):
            tried += 1
            sizes = snap(sizes_of_row(row))
            if drawable.admits(sizes):
                points.append(sizes)
                if len(points) == count:
                    return points, tried
    raise StudyError(f"only {len(points)} of {tried} points can be drawn")


def wide_points(count=WIDE_POINTS, seed=WIDE_SEED):
    """Drawable Latin-hypercube points over DIMS on a log scale."""
    return drawn_sample(seed, count, scaled)


def narrow_points(centre, count=NARROW_POINTS, seed=NARROW_SEED, span=NARROW_SPAN):
    """Drawable Latin-hypercube points within a factor span of centre, inside DIMS."""
    def sizes_of_row(row):
        sizes = {}
        for (name, low, high), u in zip(DIMS, row):
            lo, hi = max(low, centre[name] / span), min(high, centre[name] * span)
            sizes[name] = math.exp(math.log(lo) + u * (math.log(hi) - math.log(lo)))
        return sizes
    return drawn_sample(seed, count, sizes_of_row)


def gate_area(sizes):
    """Sum of W x L over the twelve devices, in um2."""
    return sum(sizes[w] * sizes[l] for w, l in PAIRS)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, reading, sizes, corner, source, driver_um=None, probe=False, limits=None):
    """Figures of one run in its own folder, with the items q1 to q5 when probed; any
    failure raises StudyError."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = cell_netlist(reading, sizes)
    (folder / "cells.spice").write_text(netlist)
    vectors = statements.probe_vectors(netlist) if probe else None
    (folder / "run.sp").write_text(run_deck(DECKS[source], corner, driver_um, vectors))
    runs.batch(folder, "run.sp", StudyError)
    figures = read_run(folder, limits)
    if probe:
        figures["items"] = check_run(netlist, folder)
    return figures


def tidy(folder):
    """Remove the waveforms of a finished run, keeping its deck, netlist and log: a full
    study writes over 40 GB of them."""
    for name in ("wave.txt", "inner.txt", "probe.txt"):
        (Path(folder) / name).unlink(missing_ok=True)


def check_run(netlist, folder):
    """q1 to q5 of a probed run folder."""
    try:
        return statements.check(netlist, fig.read_wave(Path(folder) / "probe.txt"))
    except (statements.StatementError, fig.FigureError) as error:
        raise StudyError(f"{folder}: {error}") from None


def read_run(folder, limits=None):
    """The deck's figures and the grades of a finished run folder."""
    folder = Path(folder)
    limits = limits or load_limits()
    try:
        wave = fig.read_wave(folder / "wave.txt")
        figures = fig.shifter_figures(wave, fig.read_static(folder / "static.txt"))
        figures["y_margin_v"] = output_margin(wave, limits)
        figures.update(inner_grades(fig.read_wave(folder / "inner.txt")))
    except fig.FigureError as error:
        raise StudyError(str(error)) from None
    return figures


def inner_grades(inner, period=fig.PERIOD, startup=fig.STARTUP):
    """Highest of the lowest R in each A-low half and lowest of the highest R in each A-high
    half, and their difference, the swing of R."""
    key = "v(xdut.r)"
    if key not in inner:
        raise fig.FigureError(f"no column {key}")
    time = inner["time"]
    count = int(math.floor(time[-1] / period + 1e-6)) - startup
    if count < 1:
        raise fig.FigureError("the inner nodes end before one whole period after start-up")
    lows, highs = [], []
    for k in range(startup, startup + count):
        lows.append(fig.window(time, inner[key], k * period, (k + 0.5) * period).min())
        highs.append(fig.window(time, inner[key], (k + 0.5) * period, (k + 1) * period).max())
    low, high = float(max(lows)), float(min(highs))
    return {"r_low_v": low, "r_high_v": high, "r_swing_v": high - low}


def output_margin(wave, limits, period=fig.PERIOD, startup=fig.STARTUP):
    """How far Y came from both limits in V, whether or not it crossed VDDH/2: the least of
    (lowest Y at the end of an A-low half - high limit) and (low limit - highest Y at the
    end of an A-high half). It is at least 0 exactly when both levels are within the limits."""
    if "v(y)" not in wave:
        raise fig.FigureError("no column v(y)")
    time, y = wave["time"], wave["v(y)"]
    count = int(math.floor(time[-1] / period + 1e-6)) - startup
    if count < 1:
        raise fig.FigureError("the waveform ends before one whole period after start-up")
    margins = []
    for k in range(startup, startup + count):
        for start, high in ((k * period, True), ((k + 0.5) * period, False)):
            end = start + period / 2
            tail = fig.window(time, y, end - fig.TAIL * period / 2, end)
            margins.append(tail.min() - limits["out_high_v"] if high
                           else limits["out_low_v"] - tail.max())
    return float(min(margins))


def converts(figures, limits):
    """True when both output levels are given and within the limits."""
    if figures is None:
        raise StudyError("no figures")
    low, high = figures.get("out_low_v"), figures.get("out_high_v")
    if low is None or high is None:
        return False
    for value in (low, high):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"output level {value!r} is not a number")
    return bool(low <= limits["out_low_v"] and high >= limits["out_high_v"])


def worst_delay(figures):
    """The larger of the two delays in ns, or None when either is missing."""
    rise, fall = figures.get("delay_rise_ns"), figures.get("delay_fall_ns")
    if rise is None or fall is None:
        return None
    return max(rise, fall)


def item_columns(items):
    """The items of one probed run as table columns."""
    out = {name: items[name].kept for name in ITEMS}
    out["qualified"] = statements.qualifies(items)
    out["q_margin"] = round(statements.margin(items), 4)
    out["q_why"] = "; ".join(f"{name} {items[name].why}" for name in ITEMS
                             if not items[name].kept)
    return out


def run_job(job, limits):
    """One row of the results table; a failure is a row with status error."""
    row = {key: job[key] for key in ("phase", "reading", "point", "corner", "source")}
    row.update(job["sizes"])
    row["area_um2"] = round(gate_area(job["sizes"]), 4)
    try:
        figures = simulate(job["folder"], job["reading_data"], job["sizes"], job["corner"],
                           job["source"], job.get("driver_um"), job.get("probe", False), limits)
        row.update({name: figures.get(name) for name in FIGURES})
        if "items" in figures:
            row.update(item_columns(figures["items"]))
        row["converts"] = converts(figures, limits)
        row["status"] = "ok"
        row["error"] = ""
    except StudyError as error:
        row.update({name: None for name in FIGURES})
        row["converts"] = False
        row["status"] = "error"
        row["error"] = str(error)
    tidy(job["folder"])
    return row


def run_all(jobs, limits, workers=JOBS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_job(job, limits), jobs))


def make_jobs(phase, readings, points_of):
    """The four runs of each point; the run at tt from the ideal source is probed."""
    jobs = []
    for name, reading in readings.items():
        for index, sizes in enumerate(points_of[name]):
            for corner in CORNERS:
                for source in SOURCES:
                    jobs.append({"phase": phase, "reading": name, "point": index,
                                 "corner": corner, "source": source, "sizes": sizes,
                                 "reading_data": reading,
                                 "probe": (corner, source) == ("tt", "ideal"),
                                 "folder": OUT / phase / name / f"p{index:03d}_{corner}_{source}"})
    return jobs


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

def by_point(rows):
    """Rows grouped as {(phase, reading, point): {(corner, source): row}}."""
    points = {}
    for row in rows:
        points.setdefault((row["phase"], row["reading"], int(row["point"])), {})[
            (row["corner"], row["source"])] = row
    return points


def point_key(runs):
    """Rank of one point, smaller is better. A point that converts at ss with the driver
    ranks by its worst delay there, then gate area. Any other ranks by the conversions at tt
    with the driver, at ss and at tt with the ideal source, then by how close Y came to both
    limits at ss with the driver (to 10 mV), then by the swing of R there, then area. A point
    with a run in error ranks last."""
    needed = [(corner, source) for corner in CORNERS for source in SOURCES]
    missing = [pair for pair in needed if pair not in runs]
    if missing:
        raise StudyError(f"point without its {missing[0][0]} {missing[0][1]} run")
    if any(runs[pair]["status"] != "ok" for pair in needed):
        return (2, 1, 1, 1, math.inf, math.inf, math.inf)
    ss = runs[("ss", "driver")]
    area = as_float(ss["area_um2"])
    if as_bool(ss["converts"]):
        delay = as_float(ss["delay_rise_ns"]), as_float(ss["delay_fall_ns"])
        return (0, 0, 0, 0, max(delay), 0.0, area)
    return (1, int(not as_bool(runs[("tt", "driver")]["converts"])),
            int(not as_bool(runs[("ss", "ideal")]["converts"])),
            int(not as_bool(runs[("tt", "ideal")]["converts"])),
            -round(as_float(ss["y_margin_v"]), 2), -as_float(ss["r_swing_v"]), area)


def qualified(runs):
    """True when the point's probed run keeps q1 to q5."""
    probed = runs.get(("tt", "ideal"))
    if probed is None or probed["status"] != "ok":
        return False
    return as_bool(probed["qualified"])


def as_bool(value):
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if value in ("True", "False"):
        return value == "True"
    raise StudyError(f"{value!r} is not True or False")


def as_float(value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise StudyError(f"{value!r} is not a number") from None
    if not math.isfinite(number):
        raise StudyError(f"{value!r} is not a finite number")
    return number


def rank_points(rows, keeping=False):
    """(key, phase, reading, point, runs) of every point, best first; with keeping, only the
    points that keep q1 to q5."""
    ranked = [(point_key(runs), phase, reading, point, runs)
              for (phase, reading, point), runs in by_point(rows).items()
              if not keeping or qualified(runs)]
    return sorted(ranked, key=lambda item: (item[0], item[2], item[1], item[3]))


def chosen_points(rows, readings):
    """{reading: (phase, point, runs)}: each reading's best point that keeps q1 to q5, or its
    best point where none does."""
    chosen = {}
    for ranked in (rank_points(rows), rank_points(rows, keeping=True)):
        for _, phase, name, point, runs in reversed(ranked):
            chosen[name] = (phase, point, runs)
    return {name: chosen[name] for name in readings if name in chosen}


def best_readings(rows, count, keeping=False):
    """(reading, phase, point, sizes) of the best point of each of the count best readings,
    leaving out points with a run in error."""
    chosen = []
    for key, phase, reading, point, runs in rank_points(rows, keeping):
        if key[0] < 2 and reading not in [item[0] for item in chosen]:
            chosen.append((reading, phase, point, sizes_of(runs[("ss", "driver")])))
            if len(chosen) == count:
                break
    return chosen


def summarise(rows, readings):
    """One summary row per reading: counts at each corner and source, the points that keep
    q1 to q5, and its chosen point with its items."""
    chosen = chosen_points(rows, readings)
    summary = []
    for name in readings:
        out = {"reading": name}
        out.update({key: readings[name][key] for key in ("header", "place", "gate", "couple")})
        mine = [row for row in rows if row["reading"] == name]
        out["points"] = len({(row["phase"], row["point"]) for row in mine})
        for corner in CORNERS:
            for source in SOURCES:
                these = [row for row in mine if row["corner"] == corner and row["source"] == source]
                out[f"{corner}_{source}_run"] = len(these)
                out[f"{corner}_{source}_conv"] = sum(1 for row in these if row["status"] == "ok"
                                                     and as_bool(row["converts"]))
                out[f"{corner}_{source}_err"] = sum(1 for row in these if row["status"] != "ok")
        out["keeping"] = sum(1 for runs in by_point(mine).values() if qualified(runs))
        if name in chosen:
            phase, point, runs = chosen[name]
            out["chosen"] = f"{phase}/p{point:03d}"
            out["chosen_area_um2"] = runs[("ss", "driver")]["area_um2"]
            for corner, source in (("ss", "driver"), ("tt", "driver"), ("ss", "ideal")):
                row = runs[(corner, source)]
                tag = f"{corner}_{source}"
                out[f"{tag}_delay_ns"] = worst_delay_text(row)
                out[f"{tag}_power_nw"] = number_text(row.get("power_total_nw"))
            for key in ("y_margin_v", "r_low_v", "r_swing_v"):
                out[f"ss_driver_{key}"] = number_text(runs[("ss", "driver")].get(key))
            probed = runs[("tt", "ideal")]
            for key in CHECKED:
                out[key] = probed.get(key, "") if probed["status"] == "ok" else ""
        summary.append(out)
    return summary


def worst_delay_text(row):
    if row["status"] != "ok" or not as_bool(row["converts"]):
        return ""
    return number_text(max(as_float(row["delay_rise_ns"]), as_float(row["delay_fall_ns"])))


def number_text(value):
    if value in (None, ""):
        return ""
    return f"{as_float(value):.4g}"


# ----------------------------------------------------------------------------
# Driver bisection and size trials
# ----------------------------------------------------------------------------

def bisect_driver(passes, ends=DRIVER_ENDS, steps=DRIVER_STEPS):
    """Smallest driver width that passes, by geometric bisection between ends.

    passes(um) returns True or False, or raises StudyError, which stops the
    search as 'error' (bisection.bisect, which simulates both ends first).
    """
    def judged(um):
        try:
            return passes(um), ""
        except StudyError as error:
            raise bisection.SearchError(str(error)) from None

    found = bisection.bisect(judged, ends, steps, geometric=True, digits=3)
    out = {"status": found["status"], "um": found["value"],
           "trace": [(um, passed) for um, passed, _ in found["trace"]]}
    if found["status"] == "error":
        out["error"] = found["reason"]
    return out


def driver_search(reading, sizes, folder, limits):
    """bisect_driver on the driven bench at ss for one point."""
    def passes(um):
        run = Path(folder) / f"d{um:g}"
        try:
            return converts(simulate(run, reading, sizes, "ss", "driver", driver_um=um,
                                     limits=limits), limits)
        finally:
            tidy(run)
    return bisect_driver(passes)


def size_trials(sizes, factor=ROBUST_FACTOR):
    """(name, sense, sizes) with each searched size multiplied, then divided, by factor."""
    trials = []
    for name, _, _ in DIMS:
        for sense, scale in (("up", factor), ("down", 1 / factor)):
            trials.append((name, sense, snap(dict(sizes, **{name: sizes[name] * scale}))))
    return trials


def trial_count(results):
    """Trials that convert, that can be drawn, and that ended in error, of (drawable, row)."""
    return {"trials": len(results),
            "convert": sum(1 for _, row in results if row["status"] == "ok"
                           and as_bool(row["converts"])),
            "drawable": sum(1 for draw, _ in results if draw),
            "errors": sum(1 for _, row in results if row["status"] != "ok")}


# ----------------------------------------------------------------------------
# Differential evolution
# ----------------------------------------------------------------------------

def corner_grade(figures, limits):
    """Grade of one driven run, larger is better. A run that converts grades above 1, higher
    the shorter its worst delay. Any other grades below 1 by how close Y came to both limits,
    plus a small weight on the swing of R, so that points whose Y never moves still differ."""
    for name in ("y_margin_v", "r_swing_v"):
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name} is {value!r}, not a number")
    if converts(figures, limits):
        delay = worst_delay(figures)
        if delay is None or not math.isfinite(delay) or delay <= 0:
            raise StudyError(f"a converting run with worst delay {delay!r}")
        return 1.0 + GRADE_DELAY_NS / delay
    return figures["y_margin_v"] + SWING_WEIGHT * figures["r_swing_v"]


def point_grade(by_corner, limits):
    """The lower of the tt and ss grades of one point on the driven deck."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise StudyError(f"point without its {missing[0]} run")
    return min(corner_grade(by_corner[corner], limits) for corner in CORNERS)


def objective(record, limits):
    """The search's objective of one evaluated point, smaller is better."""
    if record["status"] != "ok":
        return DE_ERROR
    if not record["qualified"]:
        return DE_BROKEN - min(record["q_margin"], 0.0)
    if not converts(record["tt"], limits):
        return DE_NOT_TT - corner_grade(record["tt"], limits)
    if not converts(record["ss"], limits):
        return DE_NOT_SS - corner_grade(record["ss"], limits)
    return worst_delay(record["ss"]) / 1000


def drawable_margin(sizes):
    """Spare width of the row in um, or how far a length or finger falls short, as the
    search's constraint: at least 0 exactly when the point can be drawn."""
    fit = drawable.row(sizes)
    if fit.admitted:
        return fit.slack_um
    return min(fit.slack_um, drawable.shortfall(sizes), -GRID)


def evaluate(reading, sizes, folder, limits):
    """One record of the search's table. The probed run at tt from the ideal source judges
    q1 to q5; a point that keeps them runs through the driver at tt, then at ss where tt
    converts, and at ss from the ideal source where ss through the driver does not."""
    record = {"status": "ok", "error": "", "runs": 0, "qualified": False, "q_margin": None}
    try:
        probed = simulate(folder / "tt_ideal", reading, sizes, "tt", "ideal", probe=True,
                          limits=limits)
        record["runs"] += 1
        record.update(item_columns(probed.pop("items")))
        record["tt_ideal"] = probed
        if record["qualified"]:
            for corner in CORNERS:
                record[corner] = simulate(folder / f"{corner}_driver", reading, sizes, corner,
                                          "driver", limits=limits)
                record["runs"] += 1
                if not converts(record[corner], limits):
                    break
            if "ss" in record and not converts(record["ss"], limits):
                record["ss_ideal"] = simulate(folder / "ss_ideal", reading, sizes, "ss", "ideal",
                                              limits=limits)
                record["runs"] += 1
    except StudyError as error:
        record.update(status="error", error=str(error))
    for run in ("tt_ideal", "tt_driver", "ss_driver", "ss_ideal"):
        tidy(folder / run)
    return record


def de_search(name, reading, limits, seed=DE_SEED, generations=DE_GENERATIONS,
              popsize=DE_POPSIZE, workers=JOBS, first=None):
    """Differential evolution over DIMS on a log scale, constrained to drawable points;
    first, where given, takes the place of the first member of the first population."""
    names = [dim[0] for dim in DIMS]
    bounds = [(math.log(low), math.log(high)) for _, low, high in DIMS]
    seen, records, lock = {}, [], threading.Lock()

    def sizes_at(x):
        return snap(dict(zip(names, np.exp(x))))

    def cost(x):
        sizes = sizes_at(x)
        key = tuple(sorted(sizes.items()))
        with lock:
            if key in seen:
                return seen[key]
            index = len(records)
            records.append(None)
        record = evaluate(reading, sizes, OUT / "de" / name / f"e{index:05d}", limits)
        record.update(reading=name, seed=seed, index=index, sizes=sizes,
                      area_um2=round(gate_area(sizes), 4))
        try:
            record["objective"] = objective(record, limits)
        except StudyError as error:
            record.update(status="error", error=str(error), objective=DE_ERROR)
        with lock:
            records[index] = record
            seen[key] = record["objective"]
        return record["objective"]

    # the first population is drawable, since few points of the box are
    start, _ = drawn_sample(seed, popsize * len(DIMS), scaled)
    if first is not None:
        start[0] = first
    init = np.clip(np.log([[sizes[name] for name in names] for sizes in start]),
                   [low for low, _ in bounds], [high for _, high in bounds])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        differential_evolution(cost, bounds, rng=seed, maxiter=generations,
                               tol=0, atol=0, polish=False, init=init,
                               mutation=DE_MUTATION, recombination=DE_RECOMBINATION,
                               updating="deferred", workers=pool.map,
                               constraints=NonlinearConstraint(
                                   lambda x: drawable_margin(sizes_at(x)), 0, np.inf))
    return [record for record in records if record is not None]


DE_COLUMNS = (("reading", "seed", "index", "status", "runs", "objective", "tt_converts",
               "ss_converts", "ss_ideal_converts", "ss_delay_ns", "tt_delay_ns", "ss_power_nw",
               "tt_power_nw", "ss_y_margin_v") + CHECKED + ("area_um2", "slack_um") + tuple(
               name for name, _, _ in DIMS) + tuple(FIXED) + ("error",))


def de_row(record, limits):
    """A record of the search as a row of de.csv."""
    row = {key: record.get(key) for key in ("reading", "seed", "index", "status", "runs",
                                            "objective", "area_um2", "error")}
    row.update(record["sizes"])
    row["slack_um"] = round(drawable.row(record["sizes"]).slack_um, 3)
    for corner in CORNERS:
        figures = record.get(corner)
        if figures is None:
            continue
        row[f"{corner}_converts"] = converts(figures, limits)
        row[f"{corner}_delay_ns"] = worst_delay(figures)
        row[f"{corner}_power_nw"] = figures.get("power_total_nw")
    if record.get("ss"):
        row["ss_y_margin_v"] = record["ss"].get("y_margin_v")
    if record.get("ss_ideal"):
        row["ss_ideal_converts"] = converts(record["ss_ideal"], limits)
    if "q1" in record:
        row.update({key: record[key] for key in CHECKED})
    return row


def ranked_searched(rows):
    """Rows of the points that keep q1 to q5 and convert at tt and ss through the driver,
    best first: by worst delay at ss to DELAY_BAND_NS, then gate area."""
    kept = [row for row in rows if row["status"] == "ok" and row.get("qualified") == "True"
            and row.get("tt_converts") == "True" and row.get("ss_converts") == "True"]
    return sorted(kept, key=lambda row: (round(as_float(row["ss_delay_ns"]) / DELAY_BAND_NS),
                                         as_float(row["area_um2"]), row["reading"],
                                         int(row["index"])))


def best_searched(rows):
    """{reading: row} of the best point of each search by ranked_searched, best first."""
    best = {}
    for row in ranked_searched(rows):
        best.setdefault(row["reading"], row)
    return best


def ranked_fallback(rows):
    """Rows of the points that keep q1 to q5, convert at tt through the driver and at ss
    through the driver or from the ideal source, best first by the search's objective, then
    gate area. Only needed where no point converts at ss through the driver."""
    kept = [row for row in rows if row["status"] == "ok" and row.get("qualified") == "True"
            and row.get("tt_converts") == "True" and (row.get("ss_converts") == "True"
                                                      or row.get("ss_ideal_converts") == "True")]
    return sorted(kept, key=lambda row: (as_float(row["objective"]), as_float(row["area_um2"]),
                                         row["reading"], int(row["index"])))


def best_fallback(rows):
    """{reading: row} of the best point of each search by ranked_fallback, best first."""
    best = {}
    for row in ranked_fallback(rows):
        best.setdefault(row["reading"], row)
    return best


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

SIZE_NAMES = tuple(name for name, _, _ in DIMS) + tuple(FIXED)
RUN_COLUMNS = (("phase", "reading", "point", "corner", "source", "status", "converts")
               + FIGURES + CHECKED + ("area_um2",) + SIZE_NAMES + ("error",))


def sizes_of(row):
    return {name: as_float(row[name]) for name in SIZE_NAMES}


def write_table(path, rows, columns=None, banner=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = columns or list(rows[0])
    with open(path, "w", newline="") as handle:
        if banner:
            handle.write(f"# {banner}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: format_cell(row.get(key)) for key in columns})


def format_cell(value):
    if value is None:
        return ""
    if isinstance(value, (float, np.floating)):
        return f"{float(value):.6g}"
    if isinstance(value, np.bool_):
        return str(bool(value))
    return value


def read_rows(path, columns, kind):
    """Rows of a CSV table with every named column; a missing file or column fails."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no {kind}")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in columns if column not in (reader.fieldnames or [])]
    if missing:
        raise StudyError(f"{path}: no column {missing[0]}")
    return list(reader)


def read_table(path, columns=RUN_COLUMNS):
    """Rows of a results table; a missing file or column fails."""
    rows = read_rows(path, columns, "results table")
    for number, row in enumerate(rows, start=2):
        if None in row.values() or row["status"] not in ("ok", "error"):
            raise StudyError(f"{path}:{number}: garbled row")
        if row["status"] == "ok":
            as_bool(row["converts"])
            if row["corner"] == "tt" and row["source"] == "ideal":
                for key in ITEMS + ("qualified",):
                    if key in columns:
                        as_bool(row[key])
    return rows


def read_searched(path):
    """Rows of the search table; a missing file or column or a garbled row fails."""
    rows = read_rows(path, DE_COLUMNS, "search table")
    for number, row in enumerate(rows, start=2):
        if None in row.values() or row["status"] not in ("ok", "error"):
            raise StudyError(f"{path}:{number}: garbled row")
        as_float(row["objective"])
    return rows


DRIVER_COLUMNS = ("reading", "point", "status", "driver_um", "area_um2", "runs", "trace", "error")
TRIAL_COLUMNS = ("reading", "point", "trials", "convert", "drawable", "errors", "failing")


def read_drivers(path):
    """Rows of the driver table; a missing file or column or a garbled row fails."""
    rows = read_rows(path, DRIVER_COLUMNS, "driver table")
    for number, row in enumerate(rows, start=2):
        if None in row.values() or row["status"] not in ("found", "not found", "error"):
            raise StudyError(f"{path}:{number}: garbled row")
        if row["status"] == "found":
            as_float(row["driver_um"])
    return rows


# The datasheet's table of every reading: its conversions and the items at its chosen point
ITEMS_COLUMNS = ("reading", "header", "place", "gate", "couple", "points", "tt_driver_conv",
                 "ss_driver_conv", "tt_ideal_conv", "ss_ideal_conv", "keeping", "chosen") + ITEMS

SUMMARY_COLUMNS = (
    "reading", "header", "place", "gate", "couple", "points",
    "tt_driver_run", "tt_driver_conv", "tt_driver_err", "ss_driver_run", "ss_driver_conv",
    "ss_driver_err", "tt_ideal_run", "tt_ideal_conv", "tt_ideal_err", "ss_ideal_run",
    "ss_ideal_conv", "ss_ideal_err", "keeping", "chosen", "chosen_area_um2",
    "ss_driver_delay_ns", "ss_driver_power_nw", "tt_driver_delay_ns", "tt_driver_power_nw",
    "ss_ideal_delay_ns", "ss_ideal_power_nw", "ss_driver_y_margin_v", "ss_driver_r_low_v",
    "ss_driver_r_swing_v") + CHECKED


# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------

def timed(label, work):
    """work() returns (result, runs); prints the runs and the wall time."""
    start = time.monotonic()
    result, runs = work()
    print(f"study: {label}: {runs} runs in {time.monotonic() - start:.0f} s on {JOBS} workers",
          flush=True)
    return result, runs


def phase_wide(readings, limits, count=WIDE_POINTS):
    """The wide search: the same drawable Latin-hypercube points for every reading."""
    print("study: search box (um): " + ", ".join(f"{name} {low:g} to {high:g}"
                                                 for name, low, high in DIMS))
    points, tried = wide_points(count)
    print(f"study: wide search: {count} drawable points of {tried} drawn (seed {WIDE_SEED})")
    jobs = make_jobs("wide", readings, {name: points for name in readings})
    rows, _ = timed("wide search", lambda: (run_all(jobs, limits), len(jobs)))
    write_table(OUT / "runs.csv", rows, RUN_COLUMNS)
    return rows


def closest_points(rows, count):
    """(reading, sizes) of the point with the largest least margin of q1 to q5 in each of the
    count readings that came closest to keeping them, best first; ties go by rank. Readings
    whose netlist breaks q4 can never keep them and are left out."""
    ranked = rank_points(rows)
    best = {}
    for order, (key, _, reading, _, runs) in enumerate(ranked):
        probed = runs[("tt", "ideal")]
        if key[0] == 2 or probed["status"] != "ok" or not as_bool(probed["q4"]):
            continue
        grade = (as_float(probed["q_margin"]), -order)
        if reading not in best or grade > best[reading][0]:
            best[reading] = (grade, sizes_of(runs[("ss", "driver")]))
    chosen = sorted(best.items(), key=lambda item: item[1][0], reverse=True)[:count]
    return [(reading, sizes) for reading, (_, sizes) in chosen]


def narrow_centres(rows, readings):
    """{reading: sizes} among the readings whose netlist keeps q4: the best points of the
    NARROW_COUNT best readings, then the points closest to keeping q1 to q5 of the
    NARROW_COUNT readings that came closest, which take the place of a reading's best point
    where both are chosen."""
    looped = {name for name, reading in readings.items()
              if statements.q4(cell_netlist(reading, {})).kept}
    rows = [row for row in rows if row["reading"] in looped]
    centres = {reading: sizes for reading, _, _, sizes in best_readings(rows, NARROW_COUNT)}
    centres.update(closest_points(rows, NARROW_COUNT))
    return centres


def phase_narrow(readings, rows, limits, count=NARROW_POINTS):
    """The narrow search around the centres of the wide one."""
    rows = [row for row in rows if row["phase"] == "wide"]
    near = {}
    for name, centre in narrow_centres(rows, readings).items():
        near[name], tried = narrow_points(centre, count)
        print(f"study: narrow search of {name}: {count} drawable points of {tried} drawn "
              f"(seed {NARROW_SEED})")
    jobs = make_jobs("narrow", {name: readings[name] for name in near}, near)
    rows = rows + timed("narrow search", lambda: (run_all(jobs, limits), len(jobs)))[0]
    write_table(OUT / "runs.csv", rows, RUN_COLUMNS)
    return rows


def searched_readings(rows, readings, least=SEARCH_LEAST):
    """Readings with at least one point that keeps q1 to q5, in the file's order; where
    fewer than least do, the readings that came closest make up the count."""
    names = {name for (_, name, _), runs in by_point(rows).items() if qualified(runs)}
    for name, _ in closest_points(rows, least):
        if len(names) >= least:
            break
        names.add(name)
    return [name for name in readings if name in names]


def start_point(rows, name):
    """Sizes of the reading's best point that keeps q1 to q5, or of the point that came
    closest to keeping them, from the Latin-hypercube searches."""
    mine = [row for row in rows if row["reading"] == name]
    kept = best_readings(mine, 1, keeping=True)
    if kept:
        return kept[0][3]
    closest = closest_points(mine, 1)
    return closest[0][1] if closest else None


def phase_search(readings, rows, limits):
    """Differential evolution on every reading that keeps q1 to q5 at some point."""
    names = searched_readings(rows, readings)
    print(f"study: differential evolution on {len(names)} readings: {' '.join(names)}")
    table, runs = [], 0
    write_table(OUT / "de.csv", table, DE_COLUMNS)
    for name in names:
        start = time.monotonic()
        records = de_search(name, readings[name], limits, first=start_point(rows, name))
        count = sum(record["runs"] for record in records)
        runs += count
        table += [de_row(record, limits) for record in records]
        write_table(OUT / "de.csv", table, DE_COLUMNS)
        best = [record["objective"] for record in records]
        print(f"study: search {name}: {len(records)} points, {count} runs in "
              f"{time.monotonic() - start:.0f} s, best objective {min(best):.4g}", flush=True)
    return table, runs


def phase_drivers(readings, searched, limits, count=ROBUST_COUNT):
    """Smallest driver at ss and the size trials of the count best searched points (by the
    fallback's ranking where no point converts at ss through the driver), and the smallest
    driver of the variant."""
    best = (ranked_searched(searched) or ranked_fallback(searched))[:count]
    jobs = [(row["reading"], f"de/e{int(row['index']):05d}", sizes_of(row)) for row in best]
    jobs.append((VARIANT[0], "variant", dict(VARIANT[1])))

    def search(item):
        name, point, sizes = item
        folder = OUT / "drivers" / f"{name}_{point.replace('/', '_')}"
        found = driver_search(readings[name], sizes, folder, limits)
        return {"reading": name, "point": point, "status": found["status"],
                "driver_um": found["um"], "area_um2": round(gate_area(sizes), 4),
                "runs": len(found["trace"]),
                "trace": " ".join(f"{um:g}:{'pass' if ok else 'fail'}" for um, ok in found["trace"]),
                "error": found.get("error", "")}

    trial_jobs = []
    for name, point, sizes in jobs[:-1]:
        for size, sense, trial in size_trials(sizes):
            trial_jobs.append({"phase": "trial", "reading": name, "point": point, "corner": "ss",
                               "source": "driver", "sizes": trial, "size": size, "sense": sense,
                               "reading_data": readings[name],
                               "folder": OUT / "trials" / f"{name}_{point.replace('/', '_')}"
                                         / f"{size}_{sense}"})
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = list(pool.map(search, jobs))
        done = list(pool.map(lambda job: (drawable.admits(job["sizes"]), run_job(job, limits)),
                             trial_jobs))
    trials = []
    for name, point, _ in jobs[:-1]:
        mine = [(draw, row, job) for (draw, row), job in zip(done, trial_jobs)
                if job["reading"] == name and job["point"] == point]
        counted = trial_count([(draw, row) for draw, row, _ in mine])
        failing = [f"{job['size']} {job['sense']}" for _, row, job in mine
                   if not (row["status"] == "ok" and as_bool(row["converts"]))]
        trials.append({"reading": name, "point": point, **counted, "failing": " ".join(failing)})
    return (found, trials), sum(item["runs"] for item in found) + len(trial_jobs)


def phase_variant(readings, limits):
    """The four runs of the variant point at its own sizes, which are not all drawable."""
    jobs = make_jobs("variant", {VARIANT[0]: readings[VARIANT[0]]}, {VARIANT[0]: [dict(VARIANT[1])]})
    return run_all(jobs, limits)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.study",
                                     description="SCC topology study of lsup_scc_1")
    parser.add_argument("step", choices=("all", "narrow", "search", "finish", "plot"),
                        help="all: every step; narrow, search: from that step on, with the "
                             "tables of the earlier ones; finish: the variant, drivers, size "
                             "trials and summary from the tables; plot: the figure")
    args = parser.parse_args(argv)
    start = time.monotonic()
    total = 0
    try:
        if args.step == "plot":
            plot(OUT / "runs.csv", OUT / "de.csv", PLOT)
            return 0
        limits = load_limits()
        readings = load_readings()
        if args.step == "all":
            rows = phase_wide(readings, limits)
            total += len(rows)
        if args.step in ("all", "narrow"):
            rows = phase_narrow(readings, read_table(OUT / "runs.csv"), limits)
            total += sum(1 for row in rows if row["phase"] == "narrow")
        if args.step in ("all", "narrow", "search"):
            rows = read_table(OUT / "runs.csv")
            _, runs = timed("differential evolution", lambda: phase_search(readings, rows, limits))
            total += runs

        # every later step reads the tables, so that each gives the same from them alone
        rows = read_table(OUT / "runs.csv")
        searched = read_searched(OUT / "de.csv")
        variant = phase_variant(readings, limits)
        total += len(variant)
        write_table(OUT / "variant.csv", variant, RUN_COLUMNS)
        summary = summarise(rows, readings)
        write_table(OUT / "summary.csv", summary, SUMMARY_COLUMNS)
        write_table(SUMMARY, summary, SUMMARY_COLUMNS,
                    banner=f"{SUMMARY.name}   written by make scc-study (src/safesize/study.py)")
        shown = [dict(row, **{key: {"True": "kept", "False": "not"}.get(str(row.get(key)), "")
                              for key in ITEMS}) for row in summary]
        write_table(ITEMS_TABLE, shown, ITEMS_COLUMNS,
                    banner=f"{ITEMS_TABLE.name}   written by make scc-study (src/safesize/study.py)")
        searched_summary = search_summary(searched, readings)
        write_table(SEARCHED, searched_summary, SEARCH_SUMMARY_COLUMNS,
                    banner=f"{SEARCHED.name}   written by make scc-study (src/safesize/study.py)")
        errors = sum(1 for row in rows if row["status"] != "ok")
        print(f"study: {len(rows)} Latin-hypercube runs, {errors} errors; summary in {SUMMARY}")

        (found, trials), runs = timed("driver bisection and size trials",
                                      lambda: phase_drivers(readings, searched, limits))
        total += runs
        write_table(OUT / "drivers.csv", found, DRIVER_COLUMNS)
        write_table(OUT / "trials.csv", trials, TRIAL_COLUMNS)
        for item in found:
            print(f"study: driver {item['reading']} {item['point']}: {item['status']} "
                  f"{item['driver_um'] or ''} ({item['trace']}) {item['error']}")
        for item in trials:
            print(f"study: trials {item['reading']} {item['point']}: {item['convert']} of "
                  f"{item['trials']} convert at ss, {item['drawable']} drawable, "
                  f"{item['errors']} errors; failing: {item['failing'] or 'none'}")
        print(f"study: {total} ngspice runs in this command")
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 2
    print(f"study: wall time {time.monotonic() - start:.0f} s")
    return 0


SEARCH_SUMMARY_COLUMNS = ("reading", "points", "runs", "errors", "keeping", "tt_drv",
                          "both_drv", "fallback", "best", "best_area_um2", "ss_delay_ns",
                          "tt_delay_ns", "ss_power_nw", "tt_power_nw", "slack_um",
                          ) + tuple(SIZE_NAMES)


def search_summary(searched, readings):
    """One row per searched reading: its points and runs, the points that keep q1 to q5, of
    those the ones that convert at tt and at both corners through the driver, and its best
    point."""
    best, fallback = best_searched(searched), best_fallback(searched)
    out = []
    for name in readings:
        mine = [row for row in searched if row["reading"] == name]
        if not mine:
            continue
        kept = [row for row in mine if row["status"] == "ok" and row["qualified"] == "True"]
        row = {"reading": name, "points": len(mine),
               "runs": sum(int(item["runs"]) for item in mine),
               "errors": sum(1 for item in mine if item["status"] != "ok"),
               "keeping": len(kept),
               "tt_drv": sum(1 for item in kept if item["tt_converts"] == "True"),
               "both_drv": sum(1 for item in kept if item["tt_converts"] == "True"
                               and item["ss_converts"] == "True")}
        top = best.get(name)
        if top is None and name in fallback:
            top, row["fallback"] = fallback[name], "yes"
        if top is not None:
            row.update({"best": f"de/e{int(top['index']):05d}", "best_area_um2": top["area_um2"]})
            row.update({key: top[key] for key in ("ss_delay_ns", "tt_delay_ns", "ss_power_nw",
                                                  "tt_power_nw", "slack_um") + SIZE_NAMES})
        out.append(row)
    return out


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(table, searched_table, out):
    """Worst ss delay against gate area of points that convert at tt and ss through the
    driver: Latin-hypercube points by reading, and the points of the differential evolution,
    with those that keep q1 to q5 filled and the best of them starred."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = []
    for key, phase, reading, point, runs in rank_points(read_table(table)):
        ss = runs[("ss", "driver")]
        if key[0] == 0 and as_bool(runs[("tt", "driver")]["converts"]):
            points.append((reading, as_float(ss["area_um2"]), key[4], qualified(runs)))
    for row in read_searched(searched_table):
        if (row["status"] == "ok" and row.get("ss_converts") == "True"
                and row.get("tt_converts") == "True"):
            points.append((row["reading"], as_float(row["area_um2"]),
                           as_float(row["ss_delay_ns"]), row.get("qualified") == "True"))
    if not points:
        raise StudyError(f"{table}, {searched_table}: no point converts at ss through the driver")
    figure, axes = plt.subplots(figsize=(8.4, 4.2), dpi=100)
    markers = "os^vD<>phX*P"
    names = sorted({item[0] for item in points})
    for index, name in enumerate(names):
        colour = f"C{index % 10}"
        for keeping in (True, False):
            mine = [item for item in points if item[0] == name and item[3] is keeping]
            if not mine:
                continue
            axes.scatter([item[1] for item in mine], [item[2] for item in mine],
                         marker=markers[index % len(markers)], s=24 if keeping else 14,
                         facecolors=colour if keeping else "none", edgecolors=colour,
                         label=f"{name.removeprefix('scc_')} {'keeps' if keeping else 'breaks'} q1-q5")
    best = ranked_searched(read_searched(searched_table))
    if best:
        top = best[0]
        axes.scatter([as_float(top["area_um2"])], [as_float(top["ss_delay_ns"])], marker="*",
                     s=120, facecolors="none", edgecolors="black",
                     label=f"best, {top['reading'].removeprefix('scc_')} de/e{int(top['index']):05d}")
    axes.set_xscale("log")
    axes.set_xlabel("gate area, sum of W x L (um2)")
    axes.set_ylabel("worst delay at ss through the driver (ns)")
    axes.set_title("lsup_scc_1 points converting 0.4 V at tt and ss through the stated driver:\n"
                   "filled where they keep q1 to q5, hollow where they do not", fontsize=9)
    axes.legend(fontsize=6, ncol=1, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Software": "make scc-plot (src/safesize/study.py)"})
    print(f"study: {sum(1 for item in points if item[3])} points keeping q1 to q5 and "
          f"{sum(1 for item in points if not item[3])} others, of {len(names)} readings, in {out}")


if __name__ == "__main__":
    sys.exit(main())
