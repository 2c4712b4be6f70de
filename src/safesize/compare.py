# ----------------------------------------------------------------------------
# compare.py   shifters beside the kit's, from a signoff run
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from safesize import bisection
from safesize import kit

RUNS    = Path("build/signoff/safesize/spec")
OUT     = Path("doc/shifter_compare.csv")
CORNERS = ("tt_027C_1v80", "ss_027C_1v80")
KIT     = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"

# cell, bench of its driven deck, level rows, LEF (None for the kit's hd LEF)
SHIFTERS = (
    ("lsup_scc_1",  "scc1",      ("scc1_out_low", "scc1_out_high"),   Path("lef/lsup_scc_1.lef")),
    ("lsup_dcvs_1", "dcvs1",     ("dcvs1_out_low", "dcvs1_out_high"), Path("lef/lsup_dcvs_1.lef")),
    (KIT,           "kit_lsbuf", ("scc1_out_low", "scc1_out_high"),   None),
)

COLUMNS = ("cell", "corner", "area_um2", "vddl_min_v", "driver_min_um", "converts",
           "delay_ns", "power_total_nw", "power_static_pw")

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
NOT_FOUND   = re.compile(r"^bisection: (\w+) not found: (.+)$")
GENERATOR   = "make compare (src/safesize/compare.py)"


class CompareError(Exception):
    """A run folder whose log is missing or can not be read."""


# ----------------------------------------------------------------------------
# Logs of the run folders
# ----------------------------------------------------------------------------

def read_figures(path):
    """Every 'name = number' line of a bench log, by name."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no log")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CompareError(f"{path}:{number}: unparsed value of {match.group(1)}") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}:{number}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    return found


def bisected(path, figure):
    """The bisected figure of a command log, or 'not found' with its reason."""
    path = Path(path)
    found = read_figures(path)
    if figure in found:
        return found[figure]
    for line in path.read_text().split("\n"):
        match = NOT_FOUND.match(line.strip())
        if match and match.group(1) == figure:
            return f"not found: {match.group(2)}"
    raise CompareError(f"{path}: neither {figure} nor its 'not found' line")


def worst_delay(figures):
    delays = [figures[name] for name in ("delay_rise_ns", "delay_fall_ns") if name in figures]
    return max(delays) if len(delays) == 2 else None


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def rows(runs=RUNS, limits_path=bisection.LIMITS, hd_lef=None, shifters=SHIFTERS, corners=CORNERS):
    runs = Path(runs)
    kit_lef = hd_lef or kit.hd_lef()
    out = []
    for cell, bench, level_rows, lef_path in shifters:
        try:
            width, height = kit.sizes(lef_path or kit_lef, [cell])[cell]
        except kit.KitError as error:
            raise CompareError(str(error)) from None
        try:
            limits = bisection.level_limits(level_rows, limits_path)
        except bisection.SearchError as error:
            raise CompareError(str(error)) from None
        for corner in corners:
            figures = read_figures(runs / bench / corner / "post.log")
            good = bisection.meets_levels(figures, limits)
            out.append({
                "cell": cell, "corner": corner, "area_um2": round(width * height, 4),
                "vddl_min_v": bisected(runs / f"{bench}_vmin" / corner / "command.log", "vddl_min_v"),
                "driver_min_um": bisected(runs / f"{bench}_driver" / corner / "command.log",
                                          "driver_min_um"),
                "converts": "yes" if good else "no",
                "delay_ns": worst_delay(figures) if good else None,
                "power_total_nw": figures.get("power_total_nw") if good else None,
                "power_static_pw": figures.get("power_static_pw") if good else None,
            })
    return out


def cell_text(value):
    if value is None:
        return "-"
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def write(path, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {path.name}   written by {GENERATOR}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in table:
            writer.writerow({key: cell_text(row[key]) for key in COLUMNS})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.compare",
                                     description="the shifters beside the kit's shifter, from the run "
                                                 "folders of a signoff run")
    parser.add_argument("--runs", default=str(RUNS), help="signoff's spec folder")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        table = rows(args.runs)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    write(args.out, table)
    texts = [list(COLUMNS)] + [[cell_text(row[name]) for name in COLUMNS] for row in table]
    widths = [max(len(line[index]) for line in texts) for index in range(len(COLUMNS))]
    for line in texts:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    print(f"compare: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
