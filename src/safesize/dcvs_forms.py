# ----------------------------------------------------------------------------
# dcvs_forms.py   DCVS form study of lsup_dcvs_1
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from safesize import bisection, mos, pdk, schematic_runs, study
from safesize import figures as fig
from safesize.cells import lsup_dcvs_1
from safesize.template import CELL_HEIGHT, SITE_WIDTH

CELL = "lsup_dcvs_1"

# Model, finger width and length of each device kind, in um
PULL_DOWN_W = 1.51
INVERTER_N  = ("nfet_01v8_lvt", 0.95, 0.35)
INVERTER_P  = ("pfet_01v8_lvt", 0.80, 0.35)
PULL_DOWN   = ("nfet_01v8_lvt", PULL_DOWN_W, 0.35)
PULL_UP     = "pfet_01v8_hvt"
OUTPUT_N    = ("nfet_01v8", 1.00, 0.18)
OUTPUT_P    = ("pfet_01v8_hvt", 0.92, 0.18)


class FormError(ValueError):
    """A form that can not be written or drawn."""


@dataclass(frozen=True)
class Form:
    buffered:  bool  = False    # a second VDDL inverter drives MN1
    fingers:   int   = 11       # pull-down fingers a side
    stack:     int   = 1        # pull-ups in series a side
    length_um: float = 7.4      # length of each pull-up
    width_um:  float = 0.55     # width of each pull-up
    inverter:  int   = 1        # fingers of each input inverter device

    @property
    def name(self):
        kind = "buffered" if self.buffered else "classic"
        return (f"{kind}_n{self.fingers}_s{self.stack}_l{self.length_um:g}_w{self.width_um:g}"
                f"_i{self.inverter}")


# The first drawn cell, and the form that lsup_dcvs_1 is: the drawn form with the lowest
# working VDDL at ss in the map of make dcvs-forms
FIRST_CUT = Form()
CHOSEN    = Form(fingers=11, stack=1, length_um=7.0, width_um=0.47, inverter=1)


# ----------------------------------------------------------------------------
# Schematic and generator sizes
# ----------------------------------------------------------------------------

def device(name, drain, gate, source, body, model, width, length, count=1):
    line = f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width:g} L={length:g}"
    return line + (f" m={count}" if count > 1 else "")


def pull_up_chain(side, gate, drain, form):
    """One side's pull-ups from VPWR down to drain, each W by L, in series."""
    nodes = ["VPWR"] + [f"P{side}{k}" for k in range(1, form.stack)] + [drain]
    if form.stack == 1:
        names = [f"MP{side}"]
    else:
        names = [f"MP{side}{chr(ord('A') + k)}" for k in range(form.stack)]
    return [device(names[k], nodes[k + 1], gate, nodes[k], "VPWR", PULL_UP, form.width_um,
                   form.length_um) for k in range(form.stack)]


def check(form):
    for name in ("fingers", "stack", "inverter"):
        value = getattr(form, name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise FormError(f"{form.name}: {name} {value!r} is not a count of one or more")
    for name in ("length_um", "width_um"):
        if not getattr(form, name) > 0:
            raise FormError(f"{form.name}: {name} is not positive")


def netlist(form):
    """lsup_dcvs_1 of the form as a CDL subcircuit, written from the topology."""
    check(form)
    mn1_gate = "AA" if form.buffered else "A"
    lines = [f".SUBCKT {CELL} A VDDL VGND VPWR Y",
             device("MNI", "AB", "A", "VGND", "VGND", *INVERTER_N, form.inverter),
             device("MPI", "AB", "A", "VDDL", "VDDL", *INVERTER_P, form.inverter)]
    if form.buffered:
        lines += [device("MNB", "AA", "AB", "VGND", "VGND", *INVERTER_N, form.inverter),
                  device("MPB", "AA", "AB", "VDDL", "VDDL", *INVERTER_P, form.inverter)]
    lines += [device("MN1", "L", mn1_gate, "VGND", "VGND", *PULL_DOWN, form.fingers),
              device("MN2", "R", "AB", "VGND", "VGND", *PULL_DOWN, form.fingers)]
    lines += pull_up_chain(1, "R", "L", form) + pull_up_chain(2, "L", "R", form)
    lines += [device("MNO", "Y", "R", "VGND", "VGND", *OUTPUT_N),
              device("MPO", "Y", "R", "VPWR", "VPWR", *OUTPUT_P),
              f".ENDS {CELL}"]
    return "\n".join(lines) + "\n"


def generator_sizes(form):
    """Keyword arguments of lsup_dcvs_1.build for the form."""
    check(form)
    sizes = {"MNI": INVERTER_N + (form.inverter,), "MPI": INVERTER_P + (form.inverter,),
             "MN1": PULL_DOWN + (form.fingers,), "MN2": PULL_DOWN + (form.fingers,),
             "MP1": (PULL_UP, form.width_um, form.length_um, 1),
             "MP2": (PULL_UP, form.width_um, form.length_um, 1)}
    if form.buffered:
        sizes["MNB"] = sizes["MNI"]
        sizes["MPB"] = sizes["MPI"]
    return {"sizes": sizes, "stack": form.stack, "buffered": form.buffered}


# ----------------------------------------------------------------------------
# Study grid
# ----------------------------------------------------------------------------

# Pull-down fingers a side, pull-ups in series a side, their total length a side in um, and
# fingers of each input inverter device. The pull-ups are 0.47 um wide, the least at which
# ngspice with its model parameter check runs the kit's ss model of pfet_01v8_hvt at every
# length of the grid.
FINGERS       = (4, 6, 8, 9, 10, 11, 12)
STACKS        = (1, 2, 3)
TOTAL_LENGTHS = (2.0, 4.0, 6.0, 7.0)
INVERTERS     = (1, 2, 3)
GRID_W        = 0.47
KINDS         = (False, True)

# Latches wider than a row cell, simulated only to learn whether any DCVS meets the rows at
# ss through the stated driver: pull-ups of 6.5 um in series, and larger input inverters
WIDE_FINGERS   = (20, 30, 40)
WIDE_STACKS    = (3, 4)
WIDE_LENGTH    = 6.5
WIDE_INVERTERS = (2, 4, 6)

CORNERS = ("tt", "ss")
ROWS    = ("dcvs1_out_low", "dcvs1_out_high")
DECK    = Path("benches/dcvs1_driven.sp")
OUT     = Path("build/study/dcvs_forms")
TABLE   = Path("doc/dcvs_forms.csv")
PLOT    = Path("doc/figures/dcvs_forms.png")
JOBS    = max(1, (os.cpu_count() or 2) - 1)

# Cause of the buffered form's failure: each pair is one latch, classic and buffered, run
# at tt with VDDL = 0.4 V and its inner nodes saved. The second pair is wider than a row
# cell, a latch of the size that converts 0.4 V at tt through the stated driver.
CAUSE_VDDL  = 0.4
CAUSE_PAIRS = {
    "drawn": FIRST_CUT,
    "wide":  Form(fingers=27, stack=3, length_um=6.5, width_um=0.47, inverter=4),
}
CAUSE_TABLE = Path("doc/dcvs_buffered.csv")
CAUSE_PLOT  = Path("doc/figures/dcvs_buffered.png")
INNER       = ("ab", "aa", "l", "r")

TABLE_BANNER = "Generated by safesize.dcvs_forms (make dcvs-forms) from the run folders of build/study/dcvs_forms."


def grid():
    """Every form of the grid, then the first-cut cell's form."""
    forms = []
    for buffered, fingers, stack, total, inverter in itertools.product(
            KINDS, FINGERS, STACKS, TOTAL_LENGTHS, INVERTERS):
        forms.append(Form(buffered, fingers, stack, round(total / stack, 3), GRID_W, inverter))
    forms.append(FIRST_CUT)
    return forms


def wide_grid():
    """Forms wider than a row cell, simulated whether or not the generator draws them."""
    return [Form(buffered, fingers, stack, WIDE_LENGTH, GRID_W, inverter)
            for buffered, fingers, stack, inverter in itertools.product(
                KINDS, WIDE_FINGERS, WIDE_STACKS, WIDE_INVERTERS)]


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def drawn(form, relaxed=None):
    """(sites, area in um2, '') of the form as the generator draws it, or (None, None, reason)
    when the generator refuses it."""
    relaxed = relaxed or pdk.relaxed()
    try:
        canvas = lsup_dcvs_1.build(relaxed, **generator_sizes(form))
    except mos.DeviceError as error:
        return None, None, str(error)
    return canvas.sites, round(canvas.sites * SITE_WIDTH * CELL_HEIGHT, 4), ""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_job(job, limits):
    """One form at one corner: the lowest working VDDL and the run count."""
    form, corner = job["form"], job["corner"]
    folder = OUT / form.name / corner
    start = time.monotonic()
    found = schematic_runs.lowest_vddl(folder, netlist(form), DECK, corner, limits)
    return {"form": form, "corner": corner, "status": found["status"], "vddl_min_v": found["value"],
            "runs": len(found["trace"]), "reason": found["reason"],
            "seconds": round(time.monotonic() - start, 1)}


def run_all(forms, limits, jobs=JOBS):
    work = [{"form": form, "corner": corner} for form in forms for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda job: run_job(job, limits), work))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

COLUMNS = ("form", "buffered", "fingers", "stack", "length_um", "width_um", "inverter", "sites",
           "area_um2", "vddl_min_tt_v", "vddl_min_ss_v", "status_tt", "status_ss", "runs", "reason")


def rows_of(forms, areas, results):
    """One table row per form, drawn or not, with its two corners' answers."""
    by_form = {(result["form"], result["corner"]): result for result in results}
    rows = []
    for form in forms:
        sites, area, refusal = areas[form]
        row = {"form": form.name, "buffered": form.buffered, "fingers": form.fingers,
               "stack": form.stack, "length_um": form.length_um, "width_um": form.width_um,
               "inverter": form.inverter, "sites": sites, "area_um2": area, "runs": 0,
               "reason": refusal}
        reasons = [refusal] if refusal else []
        for corner in CORNERS:
            result = by_form.get((form, corner))
            if result is None:
                row[f"vddl_min_{corner}_v"], row[f"status_{corner}"] = None, "not drawn"
                continue
            row[f"vddl_min_{corner}_v"] = result["vddl_min_v"]
            row[f"status_{corner}"] = result["status"]
            row["runs"] += result["runs"]
            if result["reason"]:
                reasons.append(f"{corner}: {result['reason']}")
        row["reason"] = "; ".join(reasons)
        rows.append(row)
    return rows


def write_table(rows, path=TABLE):
    study.write_table(path, rows, COLUMNS, TABLE_BANNER)


def read_table(path=TABLE):
    """Rows of the table with numbers as floats and None for blanks; a garbled table fails."""
    path = Path(path)
    if not path.is_file():
        raise FormError(f"{path}: no table")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
        raise FormError(f"{path}: columns are not {', '.join(COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            for key in ("fingers", "stack", "inverter", "runs"):
                row[key] = int(row[key])
            for key in ("length_um", "width_um", "sites", "area_um2", "vddl_min_tt_v", "vddl_min_ss_v"):
                row[key] = float(row[key]) if row[key] != "" else None
            if row["buffered"] not in ("True", "False"):
                raise ValueError(row["buffered"])
            row["buffered"] = row["buffered"] == "True"
        except (TypeError, ValueError) as error:
            raise FormError(f"{path}:{number}: unparsed row ({error})") from None
        for corner in CORNERS:
            found = row[f"status_{corner}"] == "found"
            if found != (row[f"vddl_min_{corner}_v"] is not None):
                raise FormError(f"{path}:{number}: status and value of {corner} disagree")
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Decision
# ----------------------------------------------------------------------------

def best(rows):
    """The drawn form with the lowest working VDDL at ss, then at tt, then the least area;
    None when no drawn form has a figure at both corners."""
    candidates = [row for row in rows if row["sites"] is not None
                  and row["vddl_min_ss_v"] is not None and row["vddl_min_tt_v"] is not None]
    if not candidates:
        return None
    return min(candidates, key=lambda row: (row["vddl_min_ss_v"], row["vddl_min_tt_v"],
                                            row["area_um2"], row["form"]))


def meets_at_ss(row, vddl=schematic_runs.VDDL):
    """True when the form's lowest working VDDL at ss is at or under the rows' VDDL."""
    return row["vddl_min_ss_v"] is not None and row["vddl_min_ss_v"] <= vddl + 1e-9


# ----------------------------------------------------------------------------
# Cause of the buffered form's failure
# ----------------------------------------------------------------------------

# Edges of A after start-up that the events are timed from, in s
A_RISE = 1.5e-6
A_FALL = 2.0e-6

# Node, threshold as a fraction of its supply, its supply, and its direction after A rises
EVENTS = (
    ("ab", 0.5, "vddl", False),
    ("aa", 0.5, "vddl", True),
    ("l",  0.5, "vdd",  False),
    ("r",  0.5, "vdd",  True),
    ("y",  0.5, "vdd",  False),
)


def event_times(wave, inner, vddl, vdd=1.8, rise=A_RISE, fall=A_FALL, half=0.5e-6):
    """Time in ns from each edge of A to each node's crossing of half its supply in the
    half-period that follows, None where it does not cross."""
    columns = dict(inner)
    columns["v(y)"] = wave["v(y)"]
    times = {}
    for edge, start, flip in (("a_rise", rise, False), ("a_fall", fall, True)):
        for node, fraction, supply, rising in EVENTS:
            key = f"v(xdut.{node})" if node != "y" else "v(y)"
            if key not in columns:
                continue
            level = fraction * (vddl if supply == "vddl" else vdd)
            time_axis = wave["time"] if node == "y" else inner["time"]
            crossings = fig.crossings(time_axis, columns[key], level, rising=rising != flip)
            first = fig.first_between(crossings, start, start + half)
            times[f"{node}_{edge}_ns"] = None if first is None else round((first - start) * 1e9, 1)
    return times


def cause(out=OUT / "cause", table=CAUSE_TABLE, plot_path=CAUSE_PLOT, limits=None):
    """Each pair of CAUSE_PAIRS, classic and buffered, at tt and CAUSE_VDDL with its inner
    nodes: the event table and the plot of the waveforms."""
    limits = limits or bisection.level_limits(ROWS)
    rows, waves = [], {}
    for pair, form in CAUSE_PAIRS.items():
        for buffered in KINDS:
            kind = "buffered" if buffered else "classic"
            member = dataclasses.replace(form, buffered=buffered)
            folder = out / f"{pair}_{kind}"
            nodes = INNER if buffered else tuple(node for node in INNER if node != "aa")
            figures = schematic_runs.figures_at(folder, netlist(member), DECK, "tt", CAUSE_VDDL,
                                                keep=True, inner=nodes)
            wave, inner = fig.read_wave(folder / "wave.txt"), fig.read_wave(folder / "inner.txt")
            row = {"pair": pair, "form": member.name, "kind": kind,
                   "converts": bisection.meets_levels(figures, limits)}
            row.update(event_times(wave, inner, CAUSE_VDDL))
            rows.append(row)
            waves[(pair, kind)] = (wave, inner)
    columns = ["pair", "form", "kind", "converts"] + [
        f"{node}_{edge}_ns" for edge in ("a_rise", "a_fall") for node, *_ in EVENTS]
    study.write_table(table, rows, columns, TABLE_BANNER.replace(
        "run folders of build/study/dcvs_forms", "cause runs in build/study/dcvs_forms/cause"))
    plot_cause(waves, plot_path)
    return rows


def plot_cause(waves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pairs = list(CAUSE_PAIRS)
    figure, axes = plt.subplots(len(pairs), 2, figsize=(12, 3.6 * len(pairs)), sharex=True)
    for row, pair in enumerate(pairs):
        for column, kind in enumerate(("classic", "buffered")):
            wave, inner = waves[(pair, kind)]
            axis = axes[row][column]
            low = axis.twinx()
            window = (wave["time"] > 1.3e-6) & (wave["time"] < 2.6e-6)
            inner_window = (inner["time"] > 1.3e-6) & (inner["time"] < 2.6e-6)
            micro = wave["time"][window] * 1e6
            inner_micro = inner["time"][inner_window] * 1e6
            axis.plot(inner_micro, inner["v(xdut.l)"][inner_window], color="tab:blue", label="L")
            axis.plot(inner_micro, inner["v(xdut.r)"][inner_window], color="tab:red", label="R")
            axis.plot(micro, wave["v(y)"][window], color="black", label="Y")
            low.plot(micro, wave["v(a)"][window], color="tab:green", linestyle="--", label="A")
            low.plot(inner_micro, inner["v(xdut.ab)"][inner_window], color="tab:orange",
                     linestyle="--", label="AB")
            if "v(xdut.aa)" in inner:
                low.plot(inner_micro, inner["v(xdut.aa)"][inner_window], color="tab:purple",
                         linestyle="--", label="AA")
            axis.set_ylim(-0.3, 1.9)
            low.set_ylim(-0.3 * CAUSE_VDDL / 1.8, 1.9 * CAUSE_VDDL / 1.8)
            axis.set_title(f"{pair} latch, {kind}: {dataclasses.replace(CAUSE_PAIRS[pair], buffered=kind == 'buffered').name}",
                           fontsize=9)
            axis.set_ylabel("L, R, Y (V)")
            low.set_ylabel("A, AB, AA (V)")
            if row == len(pairs) - 1:
                axis.set_xlabel("time (us)")
            if row == 0 and column == 1:
                lines = axis.get_lines() + low.get_lines()
                axis.legend(lines, [line.get_label() for line in lines], loc="center right", fontsize=8)
    figure.suptitle(f"lsup_dcvs_1 forms at tt, VDDL = {CAUSE_VDDL} V, stated driver (make dcvs-forms)",
                    fontsize=10)
    figure.tight_layout()
    figure.subplots_adjust(wspace=0.45)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Plot of the map
# ----------------------------------------------------------------------------

def plot(rows, path=PLOT):
    """Lowest working VDDL at ss against drawn area, one marker shape for each form and one
    colour for each stack count, the best form and the first-cut cell marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5.2))
    colours = {1: "tab:blue", 2: "tab:orange", 3: "tab:green"}
    for buffered, marker in ((False, "o"), (True, "^")):
        for stack, colour in colours.items():
            points = [(row["area_um2"], row["vddl_min_ss_v"]) for row in rows
                      if row["buffered"] == buffered and row["stack"] == stack
                      and row["sites"] is not None and row["vddl_min_ss_v"] is not None
                      and row["width_um"] == GRID_W]
            if points:
                x, y = zip(*points)
                kind = "buffered" if buffered else "classic"
                axis.scatter(x, y, marker=marker, s=22, color=colour, alpha=0.75,
                             label=f"{kind}, {stack} in series")
    first = [row for row in rows if row["form"] == FIRST_CUT.name and row["vddl_min_ss_v"] is not None]
    if first:
        axis.scatter([first[0]["area_um2"]], [first[0]["vddl_min_ss_v"]], marker="s", s=60,
                     facecolors="none", edgecolors="black", label="first cut (0.55 um pull-ups)")
    chosen = best(rows)
    if chosen:
        axis.scatter([chosen["area_um2"]], [chosen["vddl_min_ss_v"]], marker="*", s=160,
                     color="gold", edgecolors="black", label="lowest at ss")
    axis.axhline(schematic_runs.VDDL, color="grey", linestyle=":", label="VDDL of the rows, 0.4 V")
    axis.set_xlabel("drawn area (um2)")
    axis.set_ylabel("lowest working VDDL at ss (V)")
    axis.set_title("DCVS forms on the schematic, stated driver (make dcvs-forms)", fontsize=10)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def summary(rows):
    """Lines of the decision: the best drawn form and whether it meets the rows at ss."""
    drawn_rows = [row for row in rows if row["sites"] is not None]
    lines = [f"dcvs-forms: {len(rows)} forms, {len(drawn_rows)} drawn within 52 sites, "
             f"{sum(row['runs'] for row in rows)} runs"]
    wide_rows = [row for row in rows if row["sites"] is None and row["runs"]]
    meeting = [row["form"] for row in wide_rows if meets_at_ss(row)]
    lines.append(f"dcvs-forms: {len(wide_rows)} forms wider than a row simulated, "
                 f"{len(meeting)} meeting the rows at ss{': ' + ', '.join(meeting) if meeting else ''}")
    chosen = best(rows)
    if chosen is None:
        lines.append("dcvs-forms: no drawn form has a lowest working VDDL at both corners")
        return lines
    lines.append(f"dcvs-forms: lowest at ss {chosen['form']}: {chosen['vddl_min_ss_v']:.4f} V at ss, "
                 f"{chosen['vddl_min_tt_v']:.4f} V at tt, {chosen['sites']:.0f} sites, "
                 f"{chosen['area_um2']:.2f} um2")
    verdict = "meets" if meets_at_ss(chosen) else "does not meet"
    lines.append(f"dcvs-forms: it {verdict} dcvs1_out_low and dcvs1_out_high at ss with VDDL = "
                 f"{schematic_runs.VDDL} V")
    return lines


def best_by_group(rows):
    """The best drawn form of each kind and stack count, then the best wide form of each kind,
    each by best()."""
    groups = []
    for buffered, stack in itertools.product(KINDS, STACKS):
        chosen = best([row for row in rows if row["buffered"] == buffered and row["stack"] == stack])
        if chosen:
            groups.append(("drawn", chosen))
    for buffered in KINDS:
        wide = [dict(row, sites=0, area_um2=0.0) for row in rows
                if row["buffered"] == buffered and row["sites"] is None and row["runs"]]
        chosen = best(wide)
        if chosen:
            groups.append(("wider than a row", dict(chosen, sites=None, area_um2=None)))
    return groups


def group_lines(rows):
    lines = []
    for where, row in best_by_group(rows):
        sites = f"{row['sites']:.0f} sites" if row["sites"] is not None else "not drawn"
        lines.append(f"dcvs-forms: best {where:<16} {row['form']:<34} tt {row['vddl_min_tt_v']:.4f} V  "
                     f"ss {row['vddl_min_ss_v']:.4f} V  {sites}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.dcvs_forms",
                                     description="map the lowest working VDDL of DCVS forms against drawn area")
    parser.add_argument("step", choices=("map", "cause", "plot"))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if args.step == "map":
            forms, wide = grid(), wide_grid()
            areas = {form: drawn(form) for form in forms + wide}
            shown = [form for form in forms if areas[form][0] is not None] + wide
            results = run_all(shown, bisection.level_limits(ROWS), args.jobs)
            forms += wide
            rows = rows_of(forms, areas, results)
            write_table(rows)
            for line in summary(rows):
                print(line)
            print(f"dcvs-forms: {sum(result['runs'] for result in results)} runs on {args.jobs} "
                  f"workers in {time.monotonic() - start:.0f} s")
        elif args.step == "cause":
            for row in cause():
                print("dcvs-forms cause: " + ", ".join(f"{key} {value}" for key, value in row.items()))
            print(f"dcvs-forms: cause runs in {time.monotonic() - start:.0f} s")
        else:
            rows = read_table()
            plot(rows)
            for line in summary(rows) + group_lines(rows):
                print(line)
    except (FormError, bisection.SearchError, schematic_runs.PointError) as error:
        print(f"dcvs-forms: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
