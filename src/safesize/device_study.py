# ----------------------------------------------------------------------------
# device_study.py   device flavour study of both shifters
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from safesize import bisection, drawable, mos, schematic_runs, study

OUT     = Path("build/study/flavours")
TABLE   = Path("doc/device_flavours.csv")
TEXT    = OUT / "table.txt"
LIMITS  = bisection.LIMITS
CORNERS = ("tt", "ss")
JOBS    = max(1, (os.cpu_count() or 2) - 1)
PREFIX  = "sky130_fd_pr__"
BANNER  = f"{TABLE.name}   written by make device-flavours (src/safesize/device_study.py)"

# The kit's 1.8 V flavours of each polarity, lowest threshold first
FLAVOURS = {
    "n": ("nfet_01v8_lvt", "nfet_01v8"),
    "p": ("pfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"),
}

# The bisection ends on a bracket of 3.3 mV, so answers one bracket apart (3.3 mV give or
# take the rounding to 0.1 mV) are ranked as equal and two brackets apart are not
BRACKET  = (bisection.VDDL_ENDS[1] - bisection.VDDL_ENDS[0]) / 2 ** bisection.STEPS
TIE_BAND = 1.5 * BRACKET

# A stack of a role's device takes the device's name and a letter each (MP1A, MP1B)
STACK_SUFFIX = "[A-Z]*"


class FlavourError(Exception):
    """A schematic, a role or a swap that the study can not use."""


@dataclass(frozen=True)
class Role:
    name:     str
    key:      str
    devices:  tuple
    optional: tuple = ()


@dataclass(frozen=True)
class Shifter:
    cell:    str
    netlist: Path
    deck:    Path
    rows:    tuple
    vddls:   tuple
    roles:   tuple


# The DCVS also runs at 0.5 V, since no DCVS form converts 0.4 V at ss
SHIFTERS = (
    Shifter("lsup_scc_1", Path("cells/lsup_scc_1.cdl"), Path("benches/scc1_driven.sp"),
            ("scc1_out_low", "scc1_out_high"), (0.4,), (
                Role("pull-down",        "pull_down",  ("MN1",)),
                Role("pass transistor",  "pass",       ("MN2",)),
                Role("current sources",  "sources",    ("MP1", "MP2")),
                Role("headers",          "headers",    ("MP3", "MP4")),
                Role("pull-ups",         "pull_ups",   ("MP5", "MP6")),
                Role("diodes",           "diodes",     ("MP7", "MP8")),
                Role("output NMOS",      "output_n",   ("MNO",)),
                Role("output PMOS",      "output_p",   ("MPO",)),
            )),
    Shifter("lsup_dcvs_1", Path("cells/lsup_dcvs_1.cdl"), Path("benches/dcvs1_driven.sp"),
            ("dcvs1_out_low", "dcvs1_out_high"), (0.4, 0.5), (
                Role("input inverter NMOS", "input_n",    ("MNI",), ("MNB",)),
                Role("input inverter PMOS", "input_p",    ("MPI",), ("MPB",)),
                Role("pull-downs",          "pull_downs", ("MN1", "MN2")),
                Role("pull-ups",            "pull_ups",   ("MP1", "MP2")),
                Role("output NMOS",         "output_n",   ("MNO",)),
                Role("output PMOS",         "output_p",   ("MPO",)),
            )),
)


@dataclass(frozen=True)
class Device:
    name:   str
    index:  int
    model:  str
    width:  float
    length: float


@dataclass(frozen=True)
class Variant:
    key:   str
    text:  str
    notes: str = ""


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def read_devices(text, where="netlist"):
    """Every MOS instance of the netlist by name, with its line index, model, W and L."""
    devices = {}
    for index, line in enumerate(text.split("\n")):
        if line.startswith("+"):
            raise FlavourError(f"{where}:{index + 1}: continuation lines are not read")
        if line[:1].upper() != "X":
            continue
        device = read_device(line, index)
        if device is None:
            raise FlavourError(f"{where}:{index + 1}: garbled device line '{line.strip()}'")
        if device.name in devices:
            raise FlavourError(f"{where}:{index + 1}: {device.name} given twice")
        devices[device.name] = device
    if not devices:
        raise FlavourError(f"{where}: no device")
    return devices


def read_device(line, index):
    """A Device from one instance line, or None when the line is not a kit MOS."""
    words = line.split()
    if len(words) < 8 or not words[5].startswith(PREFIX):
        return None
    model = words[5][len(PREFIX):]
    if model not in mos.MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        try:
            params[key.lower()] = float(value) if equals else None
        except ValueError:
            return None
    if set(params) - {"w", "l", "m"} or None in params.values():
        return None
    if "w" not in params or "l" not in params or params["w"] <= 0 or params["l"] <= 0:
        return None
    return Device(words[0][1:], index, model, params["w"], params["l"])


def role_devices(devices, role, where="netlist"):
    """Names of the role's devices, stacks included; a required device that is missing fails."""
    taken = []
    for base in role.devices + role.optional:
        found = [name for name in devices if re.fullmatch(re.escape(base) + STACK_SUFFIX, name)]
        if not found and base in role.devices:
            raise FlavourError(f"{where}: no device {base} for the {role.name}")
        taken += sorted(found)
    return taken


def role_model(devices, names, role, where="netlist"):
    """The one model of the role's devices."""
    models = sorted({devices[name].model for name in names})
    if len(models) != 1:
        raise FlavourError(f"{where}: the {role.name} mix {' and '.join(models)}")
    return models[0]


def shifter_roles(shifter, text):
    """(role, device names, CDL model) of each role; a device in two roles fails."""
    where = str(shifter.netlist)
    devices = read_devices(text, where)
    out, owner = [], {}
    for role in shifter.roles:
        names = role_devices(devices, role, where)
        for name in names:
            if name in owner:
                raise FlavourError(f"{where}: {name} is in the {owner[name]} and the {role.name}")
            owner[name] = role.name
        out.append((role, names, role_model(devices, names, role, where)))
    return devices, out


# ----------------------------------------------------------------------------
# Swap
# ----------------------------------------------------------------------------

def floors(model):
    """Least gate length and least width of a model, in um."""
    return mos.LEAST_LENGTH.get(model, 0.0), drawable.LEAST_WIDTH.get(model, 0.0)


def set_param(line, key, value):
    """The line with parameter key (W or L, either case) set to value."""
    new, count = re.subn(rf"(?<=\s)({key}|{key.lower()})=\S+",
                         lambda match: f"{match.group(1)}={value:g}", line)
    if count != 1:
        raise FlavourError(f"'{line.strip()}': not one {key}= parameter")
    return new


def swap(text, names, model, where="netlist"):
    """The netlist with the named devices on model, each gate raised to the model's least
    length and width, and a note of each size raised."""
    if model not in mos.MODELS:
        raise FlavourError(f"{model}: not a kit MOS")
    devices = read_devices(text, where)
    lines = text.split("\n")
    least_length, least_width = floors(model)
    notes = []
    for name in names:
        if name not in devices:
            raise FlavourError(f"{where}: no device {name}")
        device = devices[name]
        if mos.MODELS[device.model][0] != mos.MODELS[model][0]:
            raise FlavourError(f"{where}: {name} is not of the polarity of {model}")
        line = re.sub(rf"(?<=\s){re.escape(PREFIX + device.model)}(?=\s|$)", PREFIX + model,
                      lines[device.index], count=1)
        if device.length + 1e-9 < least_length:
            line = set_param(line, "L", least_length)
            notes.append(f"{name} L {device.length:g} to {least_length:g} um")
        if device.width + 1e-9 < least_width:
            line = set_param(line, "W", least_width)
            notes.append(f"{name} W {device.width:g} to {least_width:g} um")
        lines[device.index] = line
    return "\n".join(lines), "; ".join(notes)


def variants(shifter, text):
    """The CDL as it is (the chosen point), then each role on each other flavour of its
    polarity, and the roles with the variant key of each of their flavours."""
    _, roles = shifter_roles(shifter, text)
    out = [Variant("chosen", text)]
    plan = []
    for role, names, model in roles:
        keys = {}
        for flavour in FLAVOURS[mos.MODELS[model][0]]:
            if flavour == model:
                keys[flavour] = "chosen"
                continue
            swapped, notes = swap(text, names, flavour, str(shifter.netlist))
            key = f"{role.key}-{flavour}"
            out.append(Variant(key, swapped, notes))
            keys[flavour] = key
        plan.append((role, names, model, keys))
    return out, plan


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def worst_delay(figures):
    """The larger of the two delays in ns, or None when either edge does not cross."""
    rise, fall = figures.get("delay_rise_ns"), figures.get("delay_fall_ns")
    if rise is None or fall is None:
        return None
    return max(float(rise), float(fall))


def run_lowest(job):
    """The bisected lowest working VDDL of one variant at one corner."""
    found = schematic_runs.lowest_vddl(job["folder"], job["variant"].text, job["deck"],
                                       job["corner"], job["limits"])
    runs = len(found["trace"]) + (1 if found["status"] == "error" else 0)
    return {"status": found["status"], "value": found["value"], "reason": found["reason"],
            "runs": runs}


def run_figures(job):
    """The bench figures of one variant at one corner and VDDL."""
    try:
        figures = schematic_runs.figures_at(job["folder"], job["variant"].text, job["deck"],
                                            job["corner"], job["vddl"])
    except (schematic_runs.PointError, OSError) as error:
        return {"status": "error", "reason": str(error), "runs": 1}
    return {"status": "ok", "figures": figures, "runs": 1,
            "converts": bisection.meets_levels(figures, job["limits"])}


def run_job(job):
    if job["kind"] == "lowest":
        try:
            return run_lowest(job)
        except OSError as error:
            return {"status": "error", "value": None, "reason": str(error), "runs": 1}
    return run_figures(job)


def make_jobs(shifter, found, limits, out=OUT):
    """A bisection and a figures run at each VDDL for each variant and corner."""
    jobs = []
    for kind in ("lowest", "figures"):
        for variant in found:
            for corner in CORNERS:
                base = (out / shifter.cell / variant.key / corner).resolve()
                common = {"cell": shifter.cell, "variant": variant, "corner": corner,
                          "deck": shifter.deck, "limits": limits, "kind": kind}
                if kind == "lowest":
                    jobs.append(dict(common, folder=base / "lowest", vddl=None))
                else:
                    jobs += [dict(common, folder=base / f"at_{vddl:g}V", vddl=vddl)
                             for vddl in shifter.vddls]
    return jobs


def run_all(jobs, workers=JOBS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_job, jobs))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def vddl_tag(vddl):
    """0.4 V as 0v4, for column names."""
    return f"{vddl:.1f}".replace(".", "v")


AT_COLUMNS = ("at_{tag}", "delay_{tag}_ns", "power_{tag}_nw", "static_{tag}_pw")
VDDLS      = tuple(sorted({vddl for shifter in SHIFTERS for vddl in shifter.vddls}))
COLUMNS    = (("cell", "role", "devices", "flavour", "chosen", "corner", "status",
               "vddl_min_v", "least_vddl")
              + tuple(column.format(tag=vddl_tag(vddl)) for vddl in VDDLS for column in AT_COLUMNS)
              + ("raised", "note", "error"))


def least_vddl(rows, band=TIE_BAND):
    """The flavours of one role and corner whose lowest working VDDL is the least to within
    band, rows in error or without a VDDL left out."""
    values = [row["vddl_min_v"] for row in rows
              if row["status"] == "ok" and row["vddl_min_v"] is not None]
    if not values:
        return []
    least = min(values)
    return [row["flavour"] for row in rows
            if row["status"] == "ok" and row["vddl_min_v"] is not None
            and row["vddl_min_v"] - least < band]


def role_rows(shifter, plan, results, raised):
    """One row for each role, flavour and corner, from the results by (variant, corner, kind,
    vddl) and the sizes raised by variant; a row with a run in error holds its reasons and
    no figure."""
    rows = []
    for role, names, model, keys in plan:
        for corner in CORNERS:
            group = []
            for flavour, key in keys.items():
                row = {"cell": shifter.cell, "role": role.name, "devices": " ".join(names),
                       "flavour": flavour, "chosen": "yes" if key == "chosen" else "",
                       "corner": corner, "vddl_min_v": None}
                errors, notes = [], []
                lowest = results[(key, corner, "lowest", None)]
                if lowest["status"] == "error":
                    errors.append(f"lowest VDDL: {lowest['reason']}")
                elif lowest["status"] == "not found":
                    notes.append(f"lowest VDDL not found: {lowest['reason']}")
                else:
                    row["vddl_min_v"] = lowest["value"]
                for vddl in shifter.vddls:
                    tag = vddl_tag(vddl)
                    found = results[(key, corner, "figures", vddl)]
                    if found["status"] == "error":
                        errors.append(f"at {vddl:g} V: {found['reason']}")
                        continue
                    figures = found["figures"]
                    row[f"at_{tag}"] = "converts" if found["converts"] else "not converting"
                    row[f"delay_{tag}_ns"] = worst_delay(figures)
                    row[f"power_{tag}_nw"] = figures.get("power_total_nw")
                    row[f"static_{tag}_pw"] = figures.get("power_static_pw")
                row["raised"] = raised.get(key, "")
                row["note"] = "; ".join(notes)
                if errors:
                    row = {column: row.get(column) for column in
                           ("cell", "role", "devices", "flavour", "chosen", "corner", "raised")}
                    row.update({"status": "error", "error": "; ".join(errors)})
                else:
                    row.update({"status": "ok", "error": ""})
                group.append(row)
            best = least_vddl(group)
            for row in group:
                row["least_vddl"] = "yes" if row["flavour"] in best else ""
            rows += group
    return rows


def format_cell(value):
    if value is None:
        return ""
    if isinstance(value, float) or hasattr(value, "dtype"):
        return f"{float(value):.4g}"
    return str(value)


def write_table(rows, path=TABLE, banner=BANNER):
    study.write_table(path, rows, COLUMNS, banner)


def text_table(rows):
    """Aligned lines of the rows, the chosen flavour starred and the least VDDL marked."""
    heads = ["cell", "role", "flavour", "corner", "VDDL min V"]
    for vddl in VDDLS:
        heads += [f"{vddl:g} V", "delay ns", "power nW", "static pW"]
    heads += ["sizes raised, notes and errors"]
    lines = []
    for row in rows:
        flavour = row["flavour"] + (" *" if row["chosen"] else "")
        vmin = format_cell(row.get("vddl_min_v")) + (" <" if row.get("least_vddl") else "")
        cells = [row["cell"], row["role"], flavour, row["corner"],
                 "error" if row["status"] == "error" else (vmin or "not found")]
        for vddl in VDDLS:
            tag = vddl_tag(vddl)
            verdict = {"converts": "yes", "not converting": "no"}.get(row.get(f"at_{tag}"), "")
            delay = format_cell(row.get(f"delay_{tag}_ns")) or ("-" if verdict else "")
            cells += [verdict, delay, format_cell(row.get(f"power_{tag}_nw")),
                      format_cell(row.get(f"static_{tag}_pw"))]
        cells.append("; ".join(row[key] for key in ("raised", "note", "error") if row.get(key)))
        lines.append(cells)
    widths = [max(len(str(item)) for item in column) for column in zip(heads, *lines)]
    out = ["  ".join(f"{item:<{width}}" for item, width in zip(heads, widths)).rstrip()]
    out += ["  ".join(f"{item:<{width}}" for item, width in zip(line, widths)).rstrip()
            for line in lines]
    out.append("* the CDL's own flavour; < the least lowest VDDL of the role and corner, to "
               "one bisection bracket; yes or no: both levels met at that VDDL; - no crossing")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.device_study",
                                     description="lowest VDDL, delay and static power of both "
                                                 "shifters with each role on each device flavour")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help="parallel runs, one ngspice thread each (default: every core but one)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    start = time.monotonic()
    try:
        studied = []
        for shifter in SHIFTERS:
            if not shifter.netlist.is_file():
                raise FlavourError(f"{shifter.netlist}: no such file")
            found, plan = variants(shifter, shifter.netlist.read_text())
            limits = bisection.level_limits(shifter.rows, LIMITS)
            studied.append((shifter, found, plan, make_jobs(shifter, found, limits)))
            print(f"flavours: {shifter.cell}: {len(plan)} roles, {len(found)} variants")
    except (FlavourError, bisection.SearchError) as error:
        print(f"flavours: {error}", file=sys.stderr)
        return 2

    # every bisection goes ahead of the single runs, so that the pool ends on short jobs
    jobs = sorted((job for *_, mine in studied for job in mine),
                  key=lambda job: job["kind"] != "lowest")
    answers = run_all(jobs, args.jobs)
    rows = []
    for shifter, found, plan, _ in studied:
        results = {}
        for job, answer in zip(jobs, answers):
            if job["cell"] == shifter.cell:
                results[(job["variant"].key, job["corner"], job["kind"], job["vddl"])] = answer
        rows += role_rows(shifter, plan, results, {variant.key: variant.notes for variant in found})
    count = sum(answer["runs"] for answer in answers)

    write_table(rows)
    TEXT.parent.mkdir(parents=True, exist_ok=True)
    TEXT.write_text(text_table(rows))
    sys.stdout.write(text_table(rows))
    errors = sum(1 for row in rows if row["status"] == "error")
    print(f"flavours: {len(rows)} rows, {errors} in error; table in {TABLE} and {TEXT}")
    seconds = time.monotonic() - start
    print(f"flavours: {count} ngspice runs in {seconds:.0f} s on {args.jobs} workers")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
