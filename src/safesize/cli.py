# ----------------------------------------------------------------------------
# cli.py   safesize command line
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

import klayout.db as kdb

from safesize import cells as library
from safesize import check, kit, lef, proof, rules
from safesize.canvas import PinError
from safesize.mos import DeviceError
from safesize.rules import RuleError
from safesize.template import SITE_NAME, SITE_WIDTH, WidthError


def build_cells(names, gds_dir, lef_dir, rules_path=None):
    """Draw each cell, write its GDS and LEF, and return (name, sites, width, area) rows."""
    library.activate(rules_path)

    unknown = [name for name in names if name not in library.CELLS]
    if unknown:
        raise SystemExit(f"safesize: unknown cells {', '.join(unknown)}")
    gds_dir, lef_dir = Path(gds_dir), Path(lef_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    lef.write_site(lef_dir / f"{SITE_NAME}.lef")

    rows = []
    for name in names or list(library.CELLS):
        module = library.CELLS[name]
        gds_path = gds_dir / f"{name}.gds"
        library.FUNCTIONS[name]().write_gds(gds_path, with_metadata=False)
        lef.write_cell(gds_path, name, module.PORTS, getattr(module, "DIRECTIONS", {}),
                       module.LEF_CLASS, lef_dir / f"{name}.lef")
        layout = kdb.Layout()
        layout.read(str(gds_path))
        width, height = lef.outline(layout, layout.cell(name))
        rows.append((name, round(width / SITE_WIDTH), width, round(width * height, 4)))
    return rows


def compare(rows, kit_lef=None):
    """Each row with the kit cell of the same function and drive, its area and the ratio."""
    names = {row[0]: library.CELLS[row[0]].KIT for row in rows}
    kit_areas = kit.areas(kit_lef or kit.hd_lef(), names.values())
    return [row + (names[row[0]], kit_areas[names[row[0]]], round(row[3] / kit_areas[names[row[0]]], 2))
            for row in rows]


def print_table(rows, out=None):
    out = out or sys.stdout
    out.write(f"{'cell':<14} {'sites':>5} {'width_um':>9} {'area_um2':>9}  "
              f"{'kit cell':<50} {'kit_um2':>8} {'ratio':>6}\n")
    for name, sites, width, area, kit_cell, kit_area, ratio in rows:
        out.write(f"{name:<14} {sites:>5} {width:>9.2f} {area:>9.3f}  "
                  f"{kit_cell:<50} {kit_area:>8.3f} {ratio:>6.2f}\n")


def run_check(args):
    """Judge the library and its pairs, or the GDS files named; 0 clean, 1 violations, 2 unreadable."""
    start = time.perf_counter()
    try:
        table_path = Path(args.rules or os.environ.get("SAFESIZE_RULES", rules.DEFAULT_TABLE))
        checker = check.Checker(rules.load(table_path))
        if args.gds:
            cells = {str(path): check.read(path, args.top) for path in args.gds}
            result = check.layouts(checker, cells)
            sources = args.gds
        else:
            folder = Path(args.library)
            cells = {name: check.read(folder / f"{name}.gds", name) for name in library.CELLS}
            result = check.library(checker, cells)
            sources = [folder]
    except (check.CheckError, RuleError) as error:
        print(f"safesize check: {error}", file=sys.stderr)
        return 2

    result.seconds = time.perf_counter() - start
    try:
        table_path = table_path.resolve().relative_to(Path.cwd())
    except ValueError:
        pass
    print("\n".join(check.write_report(result, args.report, table_path, sources)))
    return 1 if result.findings else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="safesize", description="safesize level shifter library")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="draw cells, write their GDS and LEF, compare with the kit")
    cells.add_argument("names", nargs="*", help="cells to draw (default: all)")
    cells.add_argument("--gds", default="build/gds", help="GDS folder")
    cells.add_argument("--lef", default="build/lef", help="LEF folder")
    cells.add_argument("--rules", default=None, help="rule table (default: tech/rules.csv)")
    cells.add_argument("--kit-lef", default=None,
                       help="the kit's hd LEF (default: $PDK_ROOT/$PDK/" + str(kit.HD_LEF) + ")")
    judge = commands.add_parser("check", help="judge layouts against the relaxed rules and the two-cut rule")
    judge.add_argument("gds", nargs="*", help="GDS files, each judged alone (default: the library and its pairs)")
    judge.add_argument("--top", default=None, help="top cell of the named GDS files (default: the one top cell)")
    judge.add_argument("--library", default="build/gds", help="folder of the library's GDS")
    judge.add_argument("--rules", default=None, help="rule table (default: tech/rules.csv)")
    judge.add_argument("--report", default="build/check/report.txt", help="report file")
    fault_proof = commands.add_parser("fault-proof", help="plant the DFM faults and judge the kit and the checker")
    proof.add_arguments(fault_proof)
    args = parser.parse_args(argv)

    if args.command == "check":
        return run_check(args)
    if args.command == "fault-proof":
        return proof.run_proof(args)

    try:
        rows = compare(build_cells(args.names, args.gds, args.lef, args.rules), args.kit_lef)
    except (RuleError, WidthError, DeviceError, PinError, lef.LefError, kit.KitError) as error:
        print(f"safesize: {error}", file=sys.stderr)
        return 1
    print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
