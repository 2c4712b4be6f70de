# ----------------------------------------------------------------------------
# cli.py   safesize command line
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from safesize import lef, pdk
from safesize.rules import RuleError
from safesize.template import CELL_HEIGHT, SITE_NAME, WidthError


def build_cells(names, gds_dir, lef_dir, rules_path=None):
    """Draw each cell, write its GDS and LEF, and return (name, sites, width, area) rows."""
    relaxed = pdk.activate(rules_path)
    from safesize.cells import CELLS

    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise SystemExit(f"safesize: unknown cells {', '.join(unknown)}")
    gds_dir, lef_dir = Path(gds_dir), Path(lef_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    lef.write_site(lef_dir / f"{SITE_NAME}.lef")

    rows = []
    for name in names or list(CELLS):
        module = CELLS[name]
        canvas = module.build(relaxed)
        gds_path = gds_dir / f"{name}.gds"
        canvas.component().write_gds(gds_path, with_metadata=False)
        lef.write_cell(gds_path, name, module.PORTS, getattr(module, "DIRECTIONS", {}),
                       module.LEF_CLASS, lef_dir / f"{name}.lef")
        rows.append((name, canvas.sites, canvas.width, round(canvas.width * CELL_HEIGHT, 4)))
    return rows


def print_table(rows, out=None):
    out = out or sys.stdout
    out.write(f"{'cell':<14} {'sites':>5} {'width_um':>9} {'area_um2':>9}\n")
    for name, sites, width, area in rows:
        out.write(f"{name:<14} {sites:>5} {width:>9.2f} {area:>9.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="safesize", description="safesize level shifter library")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="draw cells and write their GDS and LEF")
    cells.add_argument("names", nargs="*", help="cells to draw (default: all)")
    cells.add_argument("--gds", default="build/gds", help="GDS folder")
    cells.add_argument("--lef", default="build/lef", help="LEF folder")
    cells.add_argument("--rules", default=None, help="rule table (default: tech/rules.csv)")
    args = parser.parse_args(argv)

    try:
        rows = build_cells(args.names, args.gds, args.lef, args.rules)
    except (RuleError, WidthError, lef.LefError) as error:
        print(f"safesize: {error}", file=sys.stderr)
        return 1
    print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
