# ----------------------------------------------------------------------------
# study.py   SCC topology study of lsup_scc_1
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from safesize import figures as fig

READINGS = Path("benches/scc_readings.cdl")
DECKS    = {"driver": Path("benches/scc1_driven.sp"), "ideal": Path("benches/scc1_paper.sp")}
LIMITS   = Path("signoff/safesize.limits.toml")
OUT      = Path("build/study/scc")
SUMMARY  = Path("doc/scc_study.csv")
PLOT     = Path("doc/figures/scc_study.png")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL     = "lsup_scc_1"

CORNERS  = ("tt", "ss")
SOURCES  = ("driver", "ideal")
VDD      = 1.8
VDDL     = 0.4
TEMP     = 27
JOBS     = max(1, (os.cpu_count() or 2) - 1)

# The benches step at 0.25 ns at most, for edges of a few ns. The study's delays are
# 100 ns and more, so its runs step at 2 ns at most, three times faster.
STUDY_MAX_STEP = "2n"

# Fixed seeds and counts of the two searches
WIDE_SEED     = 1
WIDE_POINTS   = 40
NARROW_SEED   = 2
NARROW_POINTS = 96
NARROW_COUNT  = 4
NARROW_SPAN   = 3.0

# The text's s1 has MP1 on with L low and MP6 on with A high, which asks for MP1 / MP2 gated
# by their own branch node and MP5 / MP6 cross-coupled below the diodes. The narrow search
# and the driver bisection take the best readings overall and the best of this family.
FAMILY = {"gate": "own", "couple": "below"}

# The stated driver and the ends of the driver bisection, NMOS width in um
# Pattern search from the best points of the best readings, on the driven deck at tt and ss.
# A sweep multiplies and divides each size by the step in turn and moves to the best trial
# that grades higher; a sweep with none shortens the step to its square root.
REFINE_COUNT    = 4
REFINE_SWEEPS   = 10
REFINE_STEP     = 1.6
REFINE_DELAY_NS = 100.0
SWING_WEIGHT    = 0.05

DRIVER_UM    = 4.0
DRIVER_ENDS  = (1.0, 64.0)
DRIVER_STEPS = 6
DRIVER_COUNT = 4

# Search ranges in um, sampled on a log scale; paired devices share one size.
# pfet_01v8_hvt starts at 0.47 um: at ss the kit's model stops with a negative
# Dsub below about 0.46 um for L near 0.5 um and from L = 7 um up.
GRID = 0.005
WMIN = 0.42
DIMS = (
    ("wn1",  0.42, 12.0), ("ln1",  0.15, 1.0),
    ("wn2",  0.42, 12.0), ("ln2",  0.15, 1.0),
    ("wp12", 0.47, 4.0),  ("lp12", 0.15, 20.0),
    ("wp34", 0.47, 4.0),  ("lp34", 0.15, 20.0),
    ("wp56", 0.47, 4.0),  ("lp56", 0.5, 20.0),
    ("wp78", 0.47, 4.0),  ("lp78", 0.15, 4.0),
    ("wno",  0.42, 2.0),
    ("wpo",  0.47, 4.0),  ("lpo",  0.15, 1.0),
)
FIXED = {"lno": 0.15}
PAIRS = (("wn1", "ln1"), ("wn2", "ln2"), ("wp12", "lp12"), ("wp12", "lp12"), ("wp34", "lp34"),
         ("wp34", "lp34"), ("wp56", "lp56"), ("wp56", "lp56"), ("wp78", "lp78"), ("wp78", "lp78"),
         ("wno", "lno"), ("wpo", "lpo"))

# The corner's model files, in the order that signoff writes them
MODEL_FILES = (
    "continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/{corner}.spice",
    "corners/{corner}/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)
MC_PARAMS = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
             "mismatch_factor=1")

# Inner nodes written beside the deck's own wave.txt, for the study's grading
INNER = ("r", "l", "rt", "lt", "hr", "hl")
DEVICES = ("xmp1", "xmp2", "xmp3", "xmp4", "xmp5", "xmp6", "xmp7", "xmp8", "xmn1", "xmn2")
OP_PARAMS = ("vgs", "vth", "vds", "vdsat", "id")
MODEL_OF = {"xmn1": "nfet_01v8_lvt", "xmn2": "nfet_01v8_lvt"}

# ngspice output that stops a run as an error
SIM_ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|singular matrix", re.I | re.M)

FIGURES = ("delay_rise_ns", "delay_fall_ns", "out_low_v", "out_high_v", "power_total_nw",
           "power_static_pw", "pdp_fj", "driver_power_nw", "y_margin_v", "r_low_v", "r_high_v",
           "r_swing_v")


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


def run_deck(deck_path, corner, driver_um=None, probe=False):
    """The run deck as signoff assembles its own: the corner's model includes, seed,
    temperature, vdd and vddl, the cell netlist, then the deck without its title line. The
    study adds its maximum step, the inner nodes and, when probed, the devices' figures."""
    lines = Path(deck_path).read_text().split("\n")[1:]
    head = [f"* study run at {corner}, {VDD} V, {TEMP} C"]
    head += [f".param {param}" for param in MC_PARAMS]
    root = PDK_ROOT / "sky130A/libs.tech/combined"
    head += [f".include {root / name.format(corner=corner)}" for name in MODEL_FILES]
    head += [".option seed=1", f".temp {TEMP}", f".param vdd={VDD}", f".param vddl={VDDL}",
             ".include cells.spice"]
    body = []
    steps = 0
    for line in lines:
        if line.startswith("tran "):
            words = line.split()
            if len(words) != 5:
                raise StudyError(f"{deck_path}: tran line without a maximum step")
            line = " ".join(words[:4] + [STUDY_MAX_STEP])
            steps += 1
        if driver_um is not None and line.startswith(".param driver_um"):
            line = f".param driver_um = {driver_um:g}"
        if line.startswith("tran ") and probe:
            body.append("save all " + " ".join(f"{device_vector(d, p)}" for d in ("xmp3", "xmp4")
                                                for p in ("vdsat", "id")))
        body.append(line)
        if line.startswith("wrdata wave.txt"):
            columns = " ".join(f"v(xdut.{node})" for node in INNER)
            if probe:
                columns += " " + " ".join(device_vector(d, p) for d in ("xmp3", "xmp4")
                                          for p in ("vdsat", "id"))
            body.append(f"wrdata inner.txt {columns}")
        if probe and line.startswith("echo \"a_") and "static.txt" in line:
            state = line.split()[1].strip('"')
            for device in DEVICES:
                for param in OP_PARAMS:
                    body.append(f"let op_value = {device_vector(device, param)}")
                    body.append(f"echo \"{state} {device} {param} $&op_value\" >> ops.txt")
    if steps != 1:
        raise StudyError(f"{deck_path}: {steps} tran lines, not one")
    if driver_um is not None and not any(line.startswith(".param driver_um") for line in body):
        raise StudyError(f"{deck_path}: no .param driver_um line")
    return "\n".join(head + body) + "\n"


def device_vector(device, param):
    model = MODEL_OF.get(device, "pfet_01v8_hvt")
    return f"@m.xdut.{device}.msky130_fd_pr__{model}[{param}]"


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def snap(sizes):
    """Sizes on the 0.005 um grid, no width under 0.42 um, with the fixed lengths."""
    out = dict(FIXED)
    for name, value in sizes.items():
        value = on_grid(value)
        out[name] = max(value, WMIN) if name.startswith("w") else max(value, 0.15)
    return out


def wide_points(count=WIDE_POINTS, seed=WIDE_SEED):
    """Latin hypercube points over DIMS on a log scale."""
    unit = qmc.LatinHypercube(d=len(DIMS), seed=seed).random(count)
    return [snap({name: math.exp(math.log(low) + u * (math.log(high) - math.log(low)))
                  for (name, low, high), u in zip(DIMS, row)}) for row in unit]


def narrow_points(centre, count=NARROW_POINTS, seed=NARROW_SEED, span=NARROW_SPAN):
    """Latin hypercube points within a factor span of centre, inside DIMS."""
    unit = qmc.LatinHypercube(d=len(DIMS), seed=seed).random(count)
    points = []
    for row in unit:
        sizes = {}
        for (name, low, high), u in zip(DIMS, row):
            lo, hi = max(low, centre[name] / span), min(high, centre[name] * span)
            sizes[name] = math.exp(math.log(lo) + u * (math.log(hi) - math.log(lo)))
        points.append(snap(sizes))
    return points


def gate_area(sizes):
    """Sum of W x L over the twelve devices, in um2."""
    return sum(sizes[w] * sizes[l] for w, l in PAIRS)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, reading, sizes, corner, source, driver_um=None, probe=False, limits=None):
    """Figures of one run in its own folder; any failure raises StudyError."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cell_netlist(reading, sizes))
    (folder / "run.sp").write_text(run_deck(DECKS[source], corner, driver_um, probe))
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {run.returncode}")
    found = SIM_ERROR.search(log)
    if found:
        raise StudyError(f"{folder}: ngspice said '{found.group(0).strip()}'")
    return read_run(folder, limits)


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


def run_job(job, limits):
    """One row of the results table; a failure is a row with status error."""
    row = {key: job[key] for key in ("phase", "reading", "point", "corner", "source")}
    row.update(job["sizes"])
    row["area_um2"] = round(gate_area(job["sizes"]), 4)
    try:
        figures = simulate(job["folder"], job["reading_data"], job["sizes"], job["corner"],
                           job["source"], job.get("driver_um"), limits=limits)
        row.update({name: figures.get(name) for name in FIGURES})
        row["converts"] = converts(figures, limits)
        row["status"] = "ok"
        row["error"] = ""
    except StudyError as error:
        row.update({name: None for name in FIGURES})
        row["converts"] = False
        row["status"] = "error"
        row["error"] = str(error)
    return row


def run_all(jobs, limits, workers=JOBS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_job(job, limits), jobs))


def make_jobs(phase, readings, points_of):
    jobs = []
    for name, reading in readings.items():
        for index, sizes in enumerate(points_of[name]):
            for corner in CORNERS:
                for source in SOURCES:
                    jobs.append({"phase": phase, "reading": name, "point": index,
                                 "corner": corner, "source": source, "sizes": sizes,
                                 "reading_data": reading,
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


def as_bool(value):
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if value in ("True", "False"):
        return value == "True"
    raise StudyError(f"converts is {value!r}, not True or False")


def as_float(value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise StudyError(f"{value!r} is not a number") from None
    if not math.isfinite(number):
        raise StudyError(f"{value!r} is not a finite number")
    return number


def rank_points(rows):
    """(key, phase, reading, point, runs) of every point, best first."""
    ranked = [(point_key(runs), phase, reading, point, runs)
              for (phase, reading, point), runs in by_point(rows).items()]
    return sorted(ranked, key=lambda item: (item[0], item[2], item[1], item[3]))


def summarise(rows, readings):
    """One summary row per reading: counts at each corner and source, and its best point."""
    ranked = rank_points(rows)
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
        best = next((item for item in ranked if item[2] == name), None)
        if best is not None:
            key, phase, _, point, runs = best
            out["best"] = f"{phase}/p{point:03d}"
            out["best_area_um2"] = runs[("ss", "driver")]["area_um2"]
            for corner, source in (("ss", "driver"), ("tt", "driver"), ("ss", "ideal")):
                row = runs[(corner, source)]
                tag = f"{corner}_{source}"
                out[f"{tag}_delay_ns"] = worst_delay_text(row)
                out[f"{tag}_power_nw"] = number_text(row.get("power_total_nw"))
            for name in ("y_margin_v", "r_low_v", "r_swing_v"):
                out[f"ss_driver_{name}"] = number_text(runs[("ss", "driver")].get(name))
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
# Driver bisection
# ----------------------------------------------------------------------------

def bisect_driver(passes, ends=DRIVER_ENDS, steps=DRIVER_STEPS):
    """Smallest driver width that passes, by geometric bisection between ends.

    passes(um) returns True or False, or raises StudyError. Both ends are
    simulated first: the low end must fail and the high end pass, else the
    answer is 'not found'. A StudyError stops the search as 'error'.
    """
    low, high = ends
    trace = []
    try:
        for um in (low, high):
            trace.append((um, passes(um)))
        if trace[0][1] or not trace[1][1]:
            return {"status": "not found", "um": None, "trace": trace}
        for _ in range(steps):
            middle = round(math.sqrt(low * high), 3)
            result = passes(middle)
            trace.append((middle, result))
            if result:
                high = middle
            else:
                low = middle
    except StudyError as error:
        return {"status": "error", "um": None, "trace": trace, "error": str(error)}
    return {"status": "found", "um": high, "trace": trace}


def driver_search(reading, sizes, folder, limits):
    """bisect_driver on the driven bench at ss for one point."""
    def passes(um):
        figures = simulate(Path(folder) / f"d{um:g}", reading, sizes, "ss", "driver", driver_um=um)
        return converts(figures, limits)
    return bisect_driver(passes)


# ----------------------------------------------------------------------------
# Statement check
# ----------------------------------------------------------------------------

def read_ops(path):
    """{state: {device: {param: value}}} from lines 'STATE DEVICE PARAM VALUE'."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no operating points")
    ops = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            state, device, param, value = fields
            value = float(value)
        except ValueError:
            raise StudyError(f"{path}:{number}: unparsed line") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: not a finite value")
        ops.setdefault(state, {}).setdefault(device, {})[param] = value
    for state in fig.STATIC_STATES:
        for device in DEVICES:
            for param in OP_PARAMS:
                if param not in ops.get(state, {}).get(device, {}):
                    raise StudyError(f"{path}: no {state} {device} {param}")
    return ops


# Gate and source nodes of MP1 to MP4 in each reading, for Vgs from node voltages
def gate_source(reading, device):
    text = reading["text"]
    found = re.search(rf"^X{device[1:].upper()} +(\S+) +(\S+) +(\S+) ", text, re.M)
    if not found:
        raise StudyError(f"{reading_name(reading)}: no {device}")
    return found.group(2).lower(), found.group(3).lower()


def node_volts(inner, node, at):
    if node == "vpwr":
        return VDD
    if node == "vgnd":
        return 0.0
    key = f"v(xdut.{node})"
    if key not in inner:
        raise StudyError(f"no column {key}")
    return fig.sample(inner["time"], inner[key], at)


def vgs_at(reading, inner, device, at):
    gate, source = gate_source(reading, device)
    return node_volts(inner, gate, at) - node_volts(inner, source, at)


def on_at(reading, inner, vth, device, at):
    """On when |Vgs| from the node voltages exceeds the model's |Vth| from the operating point."""
    return abs(vgs_at(reading, inner, device, at)) > abs(vth[device])


S2_MARGIN = 0.2
S3_MARGIN = 0.1
S4_BAND   = (0.5, 1.5)
S1_AT     = 2.95
S3_AT     = 2.45


def statements(reading, folder, period=fig.PERIOD):
    """s1 to s4 of the reading from a probed run folder: True, False or the reason it can not hold."""
    folder = Path(folder)
    ops = read_ops(folder / "ops.txt")
    inner = fig.read_wave(folder / "inner.txt")
    time = inner["time"]
    vth_high = {device: ops["a_high"][device]["vth"] for device in DEVICES}
    vth_low = {device: ops["a_low"][device]["vth"] for device in DEVICES}
    out = {}

    # s1: A steady high (end of the third period), L low, R high, MP5, MP2, MP7 off, MP6, MP1 on
    at = S1_AT * period
    l_level, r_level = node_volts(inner, "l", at), node_volts(inner, "r", at)
    off = [d for d in ("xmp5", "xmp2", "xmp7") if on_at(reading, inner, vth_high, d, at)]
    on = [d for d in ("xmp6", "xmp1") if not on_at(reading, inner, vth_high, d, at)]
    out["s1"] = l_level < VDD / 2 < r_level and not off and not on
    out["s1_why"] = (f"L {l_level:.2f} V, R {r_level:.2f} V"
                     + "".join(f", {d[1:].upper()} on" for d in off)
                     + "".join(f", {d[1:].upper()} off" for d in on))

    # s2: at R's fall through VDDH/2 after A falls, MP2 off and MP4's |Vgs| below VDDH - margin
    r_falls = fig.crossings(time, inner["v(xdut.r)"], VDD / 2, rising=False)
    r_falls = r_falls[(r_falls > 2 * period) & (r_falls < 2.5 * period)]
    if not r_falls.size:
        out["s2"] = False
        out["s2_why"] = "R does not fall through VDDH/2"
    else:
        at = r_falls[0]
        mp2_on = on_at(reading, inner, vth_high, "xmp2", at)
        vgs4 = abs(vgs_at(reading, inner, "xmp4", at))
        out["s2"] = not mp2_on and vgs4 < VDD - S2_MARGIN
        out["s2_why"] = f"MP2 {'on' if mp2_on else 'off'}, MP4 |Vgs| {vgs4:.2f} V"

    # s3: A steady low (end of the A-low half), MP1 off and L high but below VDDH - margin
    at = S3_AT * period
    l_level = node_volts(inner, "l", at)
    mp1_on = on_at(reading, inner, vth_low, "xmp1", at)
    out["s3"] = not mp1_on and VDD / 2 < l_level <= VDD - S3_MARGIN
    out["s3_why"] = f"MP1 {'on' if mp1_on else 'off'}, L {l_level:.2f} V"

    # s4: at the peak header current of each charging half, the header drop against its Vdsat
    ratios = []
    for device, node, start in (("xmp3", "hl", 2.0), ("xmp4", "hr", 2.5)):
        inside = (time > start * period) & (time < (start + 0.5) * period)
        for key in (device_vector(device, "id"), device_vector(device, "vdsat")):
            if key.lower() not in inner:
                raise StudyError(f"no column {key}")
        current = np.abs(inner[device_vector(device, "id").lower()][inside])
        index = int(np.argmax(current))
        drop = VDD - inner[f"v(xdut.{node})"][inside][index]
        vdsat = abs(inner[device_vector(device, "vdsat").lower()][inside][index])
        ratios.append(drop / vdsat if vdsat > 0 else math.inf)
    out["s4"] = all(S4_BAND[0] <= ratio <= S4_BAND[1] for ratio in ratios)
    out["s4_why"] = f"drop/Vdsat MP3 {ratios[0]:.2f}, MP4 {ratios[1]:.2f}"
    return out


def statement_check(readings, rows, limits, drivers=()):
    """s1 to s4 of every reading at its best point, and at the point of each reading that
    needs the smallest driver at ss where that is another point; tt, ideal source, probed."""
    ranked = rank_points(rows)
    points = by_point(rows)
    jobs = []
    for name, reading in readings.items():
        best = next((item for item in ranked if item[2] == name), None)
        if best is None:
            raise StudyError(f"{name} has no point in the results")
        _, phase, _, point, runs = best
        jobs.append((name, reading, phase, point, sizes_of(runs[("tt", "ideal")])))
        found = [item for item in drivers if item["reading"] == name and item["status"] == "found"]
        if found:
            least = min(found, key=lambda item: as_float(item["driver_um"]))
            phase_d, point_d = least["point"].split("/p")
            if (phase_d, int(point_d)) != (phase, point):
                runs = points[(phase_d, name, int(point_d))]
                jobs.append((name, reading, phase_d, int(point_d),
                             sizes_of(runs[("tt", "ideal")])))

    def check(job):
        name, reading, phase, point, sizes = job
        folder = OUT / "statements" / f"{name}_{phase}_p{point:03d}"
        out = {"reading": name, "point": f"{phase}/p{point:03d}"}
        try:
            figures = simulate(folder, reading, sizes, "tt", "ideal", probe=True)
            out["converts"] = converts(figures, limits)
            out.update(statements(reading, folder))
            out["status"] = "ok"
        except (StudyError, fig.FigureError) as error:
            out.update({"status": "error", "error": str(error)})
        return out

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(check, jobs))


# ----------------------------------------------------------------------------
# Pattern search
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
        return 1.0 + REFINE_DELAY_NS / delay
    return figures["y_margin_v"] + SWING_WEIGHT * figures["r_swing_v"]


def point_grade(by_corner, limits):
    """The lower of the tt and ss grades of one point on the driven deck."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise StudyError(f"point without its {missing[0]} run")
    return min(corner_grade(by_corner[corner], limits) for corner in CORNERS)


def neighbours(sizes, step):
    """Each searched size multiplied and divided by step, inside DIMS and on the grid."""
    trials = []
    for name, low, high in DIMS:
        for factor in (step, 1 / step):
            trial = dict(sizes)
            trial[name] = min(high, max(low, sizes[name] * factor))
            trial = snap(trial)
            if trial != sizes and trial not in trials:
                trials.append(trial)
    return trials


def refine_jobs(readings, points, sweep):
    """Driven runs at tt and ss of each reading's points, as {(reading, index): sizes}."""
    jobs = []
    for (name, index), sizes in points.items():
        for corner in CORNERS:
            jobs.append({"phase": "refine", "reading": name, "point": index, "corner": corner,
                         "source": "driver", "sizes": sizes, "reading_data": readings[name],
                         "folder": OUT / "refine" / name / f"s{sweep:02d}_t{index:02d}_{corner}"})
    return jobs


def graded(rows, limits):
    """{(reading, index): grade} of the points whose runs at both corners finished."""
    runs = {}
    for row in rows:
        runs.setdefault((row["reading"], row["point"]), {})[row["corner"]] = row
    grades = {}
    for key, by_corner in runs.items():
        if all(row["status"] == "ok" for row in by_corner.values()):
            grades[key] = point_grade(by_corner, limits)
    return grades


def phase_refine(readings, rows, limits):
    """The pattern search, then every run of its end points; the rows gain those runs."""
    starts = best_readings([row for row in rows if row["phase"] != "refine"], readings,
                           REFINE_COUNT)
    state = {name: {"sizes": sizes, "step": REFINE_STEP, "grade": None}
             for name, _, _, sizes in starts}
    trace, count = [], 0

    first = run_all(refine_jobs(readings, {(name, 0): item["sizes"]
                                           for name, item in state.items()}, 0), limits)
    count += len(first)
    for (name, _), grade in graded(first, limits).items():
        state[name]["grade"] = grade
    for name, item in state.items():
        if item["grade"] is None:
            raise StudyError(f"refine: the start point of {name} did not run at both corners")
        trace.append({"reading": name, "sweep": 0, "trial": 0, "grade": item["grade"],
                      "step": item["step"], **item["sizes"]})

    for sweep in range(1, REFINE_SWEEPS + 1):
        trials = {}
        for name, item in state.items():
            for index, sizes in enumerate(neighbours(item["sizes"], item["step"])):
                trials[(name, index)] = sizes
        done = run_all(refine_jobs(readings, trials, sweep), limits)
        count += len(done)
        grades = graded(done, limits)
        for name, item in state.items():
            mine = {key: grade for key, grade in grades.items() if key[0] == name}
            best = max(mine, key=lambda key: (mine[key], -key[1]), default=None)
            if best is not None and mine[best] > item["grade"]:
                item["sizes"], item["grade"] = trials[best], mine[best]
            else:
                item["step"] = math.sqrt(item["step"])
            trace.append({"reading": name, "sweep": sweep, "trial": best[1] if best else "",
                          "grade": item["grade"], "step": item["step"], **item["sizes"]})
            print(f"study: refine {name} sweep {sweep}: grade {item['grade']:.4f}, "
                  f"{len(mine)} of {sum(1 for key in trials if key[0] == name)} trials ran",
                  flush=True)
    write_table(OUT / "refine.csv", trace,
                ["reading", "sweep", "trial", "grade", "step"] + list(SIZE_NAMES))

    ends = make_jobs("refine", {name: readings[name] for name in state},
                     {name: [item["sizes"]] for name, item in state.items()})
    ended = run_all(ends, limits)
    count += len(ended)
    rows = [row for row in rows if row["phase"] != "refine"] + ended
    write_table(OUT / "runs.csv", rows, RUN_COLUMNS)
    return rows, count


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

SIZE_NAMES = tuple(name for name, _, _ in DIMS) + tuple(FIXED)
RUN_COLUMNS = (("phase", "reading", "point", "corner", "source", "status", "converts")
               + FIGURES + ("area_um2",) + SIZE_NAMES + ("error",))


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
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


def read_rows(path, columns, kind):
    """Rows of a CSV table with every named column; a missing file or column fails."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no {kind}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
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
    return rows


# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------

def timed(label, work):
    start = time.monotonic()
    result, runs = work()
    print(f"study: {label}: {runs} runs in {time.monotonic() - start:.0f} s on {JOBS} workers",
          flush=True)
    return result


def phase_wide(readings, limits, count=WIDE_POINTS):
    """The wide search: the same Latin hypercube points for every reading."""
    points = wide_points(count)
    jobs = make_jobs("wide", readings, {name: points for name in readings})
    rows = timed("wide search", lambda: (run_all(jobs, limits), len(jobs)))
    write_table(OUT / "runs.csv", rows, RUN_COLUMNS)
    return rows


def best_readings(rows, readings, count):
    """(reading, phase, point, sizes) of the best point of each of the count best readings,
    then of each of the count best readings of FAMILY not already taken, best first. Points
    with a run in error are left out."""
    ranked = [item for item in rank_points(rows) if item[0][0] < 2]
    chosen = {}
    for family in (None, FAMILY):
        seen = []
        for key, phase, reading, point, runs in ranked:
            if family and any(readings[reading][k] != v for k, v in family.items()):
                continue
            if reading in seen:
                continue
            seen.append(reading)
            chosen.setdefault(reading, (reading, phase, point, sizes_of(runs[("ss", "driver")])))
            if len(seen) == count:
                break
    return list(chosen.values())


def phase_narrow(readings, rows, limits, count=NARROW_POINTS):
    """The narrow search around the best point of each of the best readings of the wide one."""
    rows = [row for row in rows if row["phase"] == "wide"]
    centres = {reading: sizes for reading, _, _, sizes in best_readings(rows, readings,
                                                                          NARROW_COUNT)}
    near = {name: narrow_points(centre, count) for name, centre in centres.items()}
    jobs = make_jobs("narrow", {name: readings[name] for name in near}, near)
    rows = rows + timed("narrow search", lambda: (run_all(jobs, limits), len(jobs)))
    write_table(OUT / "runs.csv", rows, RUN_COLUMNS)
    return rows


def phase_drivers(readings, rows, limits, count=DRIVER_COUNT):
    """Smallest driver at ss for the best point of each of the best readings, then for every
    other point of those readings that converts at tt with the driver."""
    chosen = [(phase, reading, point, sizes)
              for reading, phase, point, sizes in best_readings(rows, readings, count)]
    names = {item[1] for item in chosen}
    taken = {item[:3] for item in chosen}
    for (phase, reading, point), runs in sorted(by_point(rows).items()):
        tt = runs.get(("tt", "driver"))
        if (reading in names and (phase, reading, point) not in taken and tt is not None
                and tt["status"] == "ok" and as_bool(tt["converts"])):
            chosen.append((phase, reading, point, sizes_of(runs[("ss", "driver")])))

    def search(item):
        phase, reading, point, sizes = item
        folder = OUT / "drivers" / f"{reading}_{phase}_p{point:03d}"
        found = driver_search(readings[reading], sizes, folder, limits)
        return {"reading": reading, "point": f"{phase}/p{point:03d}", "status": found["status"],
                "driver_um": found["um"], "area_um2": round(gate_area(sizes), 4),
                "runs": len(found["trace"]),
                "trace": " ".join(f"{um:g}:{'pass' if ok else 'fail'}" for um, ok in found["trace"]),
                "error": found.get("error", "")}

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = list(pool.map(search, chosen))
    return found, sum(item["runs"] for item in found)


DRIVER_COLUMNS = ("reading", "point", "status", "driver_um", "area_um2", "runs", "trace", "error")


def read_drivers(path):
    """Rows of the driver table; a missing file or column or a garbled row fails."""
    rows = read_rows(path, DRIVER_COLUMNS, "driver table")
    for number, row in enumerate(rows, start=2):
        if None in row.values() or row["status"] not in ("found", "not found", "error"):
            raise StudyError(f"{path}:{number}: garbled row")
        if row["status"] == "found":
            as_float(row["driver_um"])
    return rows


SUMMARY_COLUMNS = (
    "reading", "header", "place", "gate", "couple", "points",
    "tt_driver_run", "tt_driver_conv", "tt_driver_err", "ss_driver_run", "ss_driver_conv",
    "ss_driver_err", "tt_ideal_run", "tt_ideal_conv", "tt_ideal_err", "ss_ideal_run",
    "ss_ideal_conv", "ss_ideal_err", "best", "best_area_um2", "ss_driver_delay_ns",
    "ss_driver_power_nw", "tt_driver_delay_ns", "tt_driver_power_nw", "ss_ideal_delay_ns",
    "ss_ideal_power_nw", "ss_driver_y_margin_v", "ss_driver_r_low_v", "ss_driver_r_swing_v")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.study",
                                     description="SCC topology study of lsup_scc_1")
    parser.add_argument("step", choices=("all", "narrow", "refine", "summary", "drivers",
                                         "statements", "plot"),
                        help="all: the three searches, summary, drivers and statements; narrow, "
                             "refine: from that search on, with the earlier runs of runs.csv; "
                             "summary, drivers, statements: that step alone, with runs.csv; "
                             "plot: the figure")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if args.step == "plot":
            plot(OUT / "runs.csv", PLOT)
            return 0
        limits = load_limits()
        readings = load_readings()
        refined = 0
        if args.step == "all":
            rows = phase_narrow(readings, phase_wide(readings, limits), limits)
        elif args.step == "narrow":
            rows = phase_narrow(readings, read_table(OUT / "runs.csv"), limits)
        if args.step in ("all", "narrow", "refine"):
            searched = read_table(OUT / "runs.csv")

            def refine():
                result = phase_refine(readings, searched, limits)
                return result, result[1]

            rows, refined = timed("pattern search", refine)
        # every later step reads the table, so that each gives the same from runs.csv alone
        rows = read_table(OUT / "runs.csv")
        summary = summarise(rows, readings)
        write_table(OUT / "summary.csv", summary, SUMMARY_COLUMNS)
        write_table(SUMMARY, summary, SUMMARY_COLUMNS,
                    banner=f"{SUMMARY.name}   written by make scc-study (src/safesize/study.py)")
        errors = sum(1 for row in rows if row["status"] != "ok")
        print(f"study: {len(rows)} search runs, {errors} errors; summary in {SUMMARY}")
        total = {"all": sum(1 for row in rows if row["phase"] != "refine"),
                 "narrow": sum(1 for row in rows if row["phase"] == "narrow")}.get(args.step, 0)
        total += refined
        if args.step in ("all", "narrow", "refine", "drivers"):
            found = timed("driver bisection", lambda: phase_drivers(readings, rows, limits))
            total += sum(item["runs"] for item in found)
            write_table(OUT / "drivers.csv", found, DRIVER_COLUMNS)
            for item in found:
                print(f"study: driver {item['reading']} {item['point']}: {item['status']} "
                      f"{item['driver_um'] or ''} ({item['trace']}) {item['error']}")
        if args.step in ("all", "narrow", "refine", "statements"):
            if args.step not in ("all", "narrow", "refine"):
                found = read_drivers(OUT / "drivers.csv")

            def check_all():
                checked = statement_check(readings, rows, limits, found)
                return checked, len(checked)

            checked = timed("statement check", check_all)
            total += len(checked)
            write_table(OUT / "statements.csv", checked,
                        ["reading", "point", "status", "converts", "s1", "s1_why", "s2", "s2_why",
                         "s3", "s3_why", "s4", "s4_why", "error"])
        print(f"study: {total} ngspice runs in this command")
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 2
    print(f"study: wall time {time.monotonic() - start:.0f} s")
    return 0


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(table, out):
    """Worst ss delay against gate area of converting points, one marker per reading: filled
    through the stated driver, hollow from the ideal source."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_table(table)
    picked = {source: [row for row in rows if row["corner"] == "ss" and row["source"] == source
                       and row["status"] == "ok" and as_bool(row["converts"])]
              for source in SOURCES}
    if not picked["driver"] and not picked["ideal"]:
        raise StudyError(f"{table}: no point converts at ss with either source")
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    markers = "os^vD<>phX*P"
    names = sorted({row["reading"] for source in SOURCES for row in picked[source]})
    for index, name in enumerate(names):
        marker = markers[index % len(markers)]
        for source in SOURCES:
            mine = [row for row in picked[source] if row["reading"] == name]
            if not mine:
                continue
            colour = f"C{index % 10}"
            axes.scatter([as_float(row["area_um2"]) for row in mine],
                         [max(as_float(row["delay_rise_ns"]), as_float(row["delay_fall_ns"]))
                          for row in mine],
                         marker=marker, s=30 if source == "driver" else 18,
                         facecolors=colour if source == "driver" else "none", edgecolors=colour,
                         label=f"{name} {'driver' if source == 'driver' else 'ideal'}")
    axes.set_xscale("log")
    axes.set_xlabel("gate area, sum of W x L (um2)")
    axes.set_ylabel("worst delay at ss, both edges (ns)")
    axes.set_title("lsup_scc_1 readings converting 0.4 V at ss: filled through the stated "
                   "driver,\nhollow from the ideal source", fontsize=9)
    axes.legend(fontsize=6, ncol=2, loc="best")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Software": "make scc-plot (src/safesize/study.py)"})
    print(f"study: {len(picked['driver'])} points through the driver and {len(picked['ideal'])} "
          f"from the ideal source, of {len(names)} readings, in {out}")


if __name__ == "__main__":
    sys.exit(main())
