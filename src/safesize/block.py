# ----------------------------------------------------------------------------
# block.py   pin-via doubling, GDS and figures of the routed block
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from safesize import rules, techlef
from safesize.cells import CELLS as LIBRARY
from safesize.layers import LAYERS
from safesize.rules import RuleError
from safesize.template import CELL_HEIGHT

TOP        = "safesize_block"
# Every cell of the library is in the block: the flow adds taps and fill, and
# the written netlist must use every other cell
CELLS      = tuple(LIBRARY)
FLOW_CELLS = ("tap_1", "fill_1")
ROW_CELLS  = tuple(name for name in CELLS if name not in FLOW_CELLS)
DEFAULT_VIAS = ("M1M2_2V", "M2M3_2H")    # the router's default vias, as in block/flow.tcl
CHECK_LIMIT  = 300                       # seconds a router check may take
ROUNDS       = 8

# A routed via in a DEF path: the layer, the point and the via's name
VIA_IN_PATH = re.compile(r"(?P<head>(?:NEW|\+ ROUTED)\s+(?P<layer>\w+)\s+)"
                         r"\(\s*(?P<x>-?\d+)\s+(?P<y>-?\d+)(?:\s+-?\d+)?\s*\)\s+(?P<via>\w+)(?=\s|;)")
VIOLATION   = re.compile(r"violation type:\s*(?P<kind>.+?)\s*\n\s*srcs:(?P<srcs>.*?)\n\s*bbox = "
                         r"\(\s*(?P<x0>-?[\d.]+),\s*(?P<y0>-?[\d.]+)\)\s*-\s*\(\s*(?P<x1>-?[\d.]+),\s*"
                         r"(?P<y1>-?[\d.]+)\)\s*on Layer\s+(?P<layer>\S+)")


class BlockError(Exception):
    """A block input or step that can not be used, so nothing was judged."""


# ----------------------------------------------------------------------------
# DEF reading
# ----------------------------------------------------------------------------

def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such DEF file")
    text = path.read_text()
    if "\nNETS" not in text or "END DESIGN" not in text:
        raise BlockError(f"{path}: not a routed DEF (no NETS section or no END DESIGN)")
    return text


def _section(text, name):
    match = re.search(rf"^{name} (\d+) ;\n(.*?)^END {name}", text, re.S | re.M)
    if match is None:
        raise BlockError(f"DEF has no {name} section")
    return match.group(2), match.start(2), match.end(2)


def _units(text):
    match = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if match is None:
        raise BlockError("DEF has no UNITS DISTANCE MICRONS line")
    return int(match.group(1))


@dataclass
class PinVia:
    net:   str
    start: int      # span of the via's text in the DEF
    end:   int
    head:  str
    x:     int
    y:     int
    name:  str      # the single-cut via


def pin_vias(text):
    """Every single-cut via in the NETS section, with its net."""
    body, offset, _ = _section(text, "NETS")
    found = []
    net = None
    position = 0
    for line in body.splitlines(keepends=True):
        start = line.lstrip()
        if start.startswith("- "):
            net = start[2:].split()[0]
        for match in VIA_IN_PATH.finditer(line):
            if match.group("via").endswith("_1"):
                found.append(PinVia(net, offset + position + match.start(), offset + position + match.end(),
                                    match.group("head"), int(match.group("x")), int(match.group("y")),
                                    match.group("via")))
        position += len(line)
    return found


# ----------------------------------------------------------------------------
# Doubling
# ----------------------------------------------------------------------------

def candidates(table, units):
    """Two-cut replacements of each single-cut via: (name, dx, dy, shapes) in order of preference.

    The pair is centred on the single cut first, then moved by half a cut pitch
    either way, which leaves one of its cuts where the router put the single one.
    """
    relaxed = rules.Relaxed(table)
    found = {}
    for layer in techlef.STACK:
        if not isinstance(layer, techlef.Cut):
            continue
        shapes = techlef.vias(layer, relaxed)
        half = round((relaxed[layer.size] + relaxed[layer.spacing]) / 2 * units)
        base = techlef.VIA_NAMES[layer.name]
        found[f"{base}_1"] = [(f"{base}_{form}", dx, dy, shapes[f"{base}_{form}"])
                              for form, moves in (("2V", ((0, 0), (0, half), (0, -half))),
                                                  ("2H", ((0, 0), (half, 0), (-half, 0))))
                              for dx, dy in moves]
    return found


def apply(text, vias, choice, options):
    """The DEF text with each via replaced by its chosen candidate (None keeps the single cut)."""
    pieces, last = [], 0
    for index, via in enumerate(vias):
        pick = choice[index]
        if pick is None:
            continue
        name, dx, dy, _ = options[via.name][pick]
        pieces.append(text[last:via.start])
        pieces.append(f"{via.head}( {via.x + dx} {via.y + dy} ) {name}")
        last = via.end
    pieces.append(text[last:])
    return "".join(pieces)


def violations(report):
    """(kind, nets, layer, box in um) of each violation in a router check report."""
    found = []
    for match in VIOLATION.finditer(report):
        nets = set(re.findall(r"net:(\S+)", match.group("srcs")))
        box = tuple(float(match.group(key)) for key in ("x0", "y0", "x1", "y1"))
        found.append((match.group("kind"), nets, match.group("layer"), box))
    if report.count("violation type") != len(found):
        raise BlockError("router check report has a violation that could not be read")
    return found


def _touches(via, option, box, units, margin):
    _, dx, dy, shapes = option
    x0, y0, x1, y1 = box
    for rects in shapes.values():
        for left, bottom, right, top in rects:
            cx, cy = (via.x + dx) / units, (via.y + dy) / units
            if (cx + left - margin <= x1 and cx + right + margin >= x0
                    and cy + bottom - margin <= y1 and cy + top + margin >= y0):
                return True
    return False


def double(text, check, table, log=print):
    """Double every single-cut via where the router's own check stays clean.

    check(text) returns the violations of a DEF text. Each round gives every
    via blamed for a violation its next candidate; a via with none left keeps
    its single cut. Returns the new text and the vias left single.
    """
    units = _units(text)
    vias = pin_vias(text)
    options = candidates(table, units)
    unknown = sorted({via.name for via in vias} - set(options))
    if unknown:
        raise BlockError(f"single-cut vias with no two-cut form: {', '.join(unknown)}")

    before = check(text)
    if before:
        raise BlockError(f"the routed block has {len(before)} violations before doubling")

    margin = max(rules.Relaxed(table)[name] for name in ("li.3", "m1.2", "m2.2", "m3.2", "ct.2", "via.2"))
    choice = [0] * len(vias)
    for round_number in range(1, ROUNDS + 1):
        doubled = apply(text, vias, choice, options)
        found = check(doubled)
        log(f"doubling round {round_number}: {sum(pick is not None for pick in choice)} of {len(vias)} "
            f"pin vias doubled, {len(found)} violations")
        if not found:
            return doubled, [via for via, pick in zip(vias, choice) if pick is None]
        blamed = set()
        for _, nets, _, box in found:
            for index, via in enumerate(vias):
                pick = choice[index]
                if pick is not None and (not nets or via.net in nets) and \
                        _touches(via, options[via.name][pick], box, units, margin):
                    blamed.add(index)
        if not blamed:
            raise BlockError(f"{len(found)} violations after doubling that no doubled via explains")
        for index in blamed:
            following = choice[index] + 1
            choice[index] = following if following < len(options[vias[index].name]) else None
    raise BlockError(f"doubling did not settle in {ROUNDS} rounds")


def router_check(lef_files, work):
    """A check function that runs the detailed router's own check on a DEF text."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    counter = Counter()

    def check(text):
        counter["run"] += 1
        stem = work / f"check_{counter['run']}"
        def_path, report = stem.with_suffix(".def"), stem.with_suffix(".rpt")
        def_path.write_text(text)
        if report.exists():
            report.unlink()
        script = stem.with_suffix(".tcl")
        lines = [f"read_lef {path}" for path in lef_files]
        lines += [f"read_def {def_path}"]
        lines += [f"drt::detailed_route_set_default_via {via}" for via in DEFAULT_VIAS]
        lines += [f"drt::check_drc -output_file {report}"]
        script.write_text("\n".join(lines) + "\n")
        try:
            run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True,
                                 text=True, timeout=CHECK_LIMIT)
        except FileNotFoundError:
            raise BlockError("openroad is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BlockError(f"router check took over {CHECK_LIMIT} s") from None
        if run.returncode != 0 or "[ERROR" in run.stdout:
            tail = (run.stdout + run.stderr).strip().splitlines()[-3:]
            raise BlockError(f"router check failed: {' / '.join(tail)}")
        if not report.is_file():
            raise BlockError(f"router check wrote no report {report}")
        return violations(report.read_text())

    return check


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

# Routing layers: DEF name, drawing, pin and label layers; cut layers: DEF name, drawing
METALS = [("li1", LAYERS.LI1_DRAWING, LAYERS.LI1_PIN, LAYERS.LI1_LABEL),
          ("met1", LAYERS.MET1_DRAWING, LAYERS.MET1_PIN, LAYERS.MET1_LABEL),
          ("met2", LAYERS.MET2_DRAWING, LAYERS.MET2_PIN, LAYERS.MET2_LABEL),
          ("met3", LAYERS.MET3_DRAWING, LAYERS.MET3_PIN, LAYERS.MET3_LABEL)]
CUTS = [("mcon", LAYERS.MCON_DRAWING), ("via", LAYERS.VIA_DRAWING), ("via2", LAYERS.VIA2_DRAWING)]


def layer_map():
    """The KLayout LEF/DEF layer map of the routed layers."""
    lines = []
    for name, drawing, pin, label in METALS:
        lines.append(f"{name} NET,SPNET,VIA {drawing[0]} {drawing[1]}")
        lines.append(f"{name} PIN {pin[0]} {pin[1]}")
        lines.append(f"NAME {name}/PIN {label[0]} {label[1]}")
    for name, drawing in CUTS:
        lines.append(f"{name} NET,SPNET,VIA {drawing[0]} {drawing[1]}")
    return "\n".join(lines) + "\n"


def write_gds(def_path, lef_files, gds_dir, out, work):
    """Read the routed DEF with the cells' own GDS as their layouts, and write the block GDS."""
    cells = kdb.Layout()
    for name in CELLS:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise BlockError(f"{path}: no cell GDS")
        cells.read(str(path))
    for path in lef_files:
        if not Path(path).is_file():
            raise BlockError(f"{path}: no LEF file")

    map_path = Path(work) / "layers.map"
    map_path.parent.mkdir(parents=True, exist_ok=True)
    map_path.write_text(layer_map())
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(Path(path).resolve()) for path in lef_files]
    config.map_file = str(map_path.resolve())
    config.macro_resolution_mode = 2
    config.macro_layouts = [cells]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    config.produce_regions = False
    config.produce_placement_blockages = False
    config.produce_routing_blockages = False
    config.produce_obstructions = False

    layout = kdb.Layout()
    layout.read(str(def_path), options)
    top = layout.cell(TOP)
    if top is None:
        raise BlockError(f"{def_path}: no top cell {TOP}")

    # Block pins on their metal too, not only on the pin layer, and the names
    # of the vertical pins on the edges turned to read along them
    for name, drawing, pin, label in METALS:
        pins = kdb.Region(top.shapes(layout.layer(*pin)))
        top.shapes(layout.layer(*drawing)).insert(pins)
        if techlef.DIRECTIONS[name] == "VERTICAL":
            texts = top.shapes(layout.layer(*label))
            for shape in list(texts.each(kdb.Shapes.STexts)):
                text = shape.text
                turned = kdb.Text(text.string, kdb.Trans(kdb.Trans.R90, text.trans.disp))
                texts.erase(shape)
                texts.insert(turned)

    missing = [name for name in CELLS if layout.cell(name) is None or layout.cell(name).bbox().empty()]
    if missing:
        raise BlockError(f"cells with no layout in the block GDS: {', '.join(missing)}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(text):
    """Die size, cell counts, utilisation and routed wire length of a routed DEF."""
    units = _units(text)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if die is None:
        raise BlockError("DEF has no DIEAREA")
    x0, y0, x1, y1 = (int(value) / units for value in die.groups())

    body, _, _ = _section(text, "COMPONENTS")
    counts = Counter(re.findall(r"^\s*- \S+ (\w+)", body, re.M))
    rows = re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0", text, re.M)
    if not rows:
        raise BlockError("DEF has no rows")

    # Each path is a list of points, where '*' repeats the last coordinate
    nets, _, _ = _section(text, "NETS")
    length = 0
    for path in re.findall(r"(?:NEW|\+ ROUTED)\s+\w+((?:\s+\d+)?(?:\s*\([^)]*\))+)", nets):
        last = None
        for point in re.findall(r"\(\s*(\*|-?\d+)\s+(\*|-?\d+)(?:\s+-?\d+)?\s*\)", path):
            x, y = (int(value) if value != "*" else None for value in point)
            if last is not None:
                x = last[0] if x is None else x
                y = last[1] if y is None else y
                length += abs(x - last[0]) + abs(y - last[1])
            elif x is None or y is None:
                raise BlockError("a DEF path starts with '*'")
            last = (x, y)
    return {"die_width_um": round(x1 - x0, 3), "die_height_um": round(y1 - y0, 3),
            "rows": len(rows), "sites_per_row": int(rows[0][2]), "counts": dict(sorted(counts.items())),
            "wire_um": round(length / units, 2)}


# ----------------------------------------------------------------------------
# Taps of the placed block
# ----------------------------------------------------------------------------

TAP_DISTANCE = 15.0     # um, the kit's latch-up distance from any point to a tap


def placements(text):
    """(name, cell, x, y) in DEF units of every placed component."""
    body, _, _ = _section(text, "COMPONENTS")
    found = []
    for match in re.finditer(r"^\s*- (\S+) (\w+)(.*?);", body, re.M | re.S):
        place = re.search(r"\+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \)", match.group(3))
        if place is None:
            raise BlockError(f"component {match.group(1)} is not placed")
        found.append((match.group(1), match.group(2), int(place.group(1)), int(place.group(2))))
    return found


def tap_faults(text, widths):
    """Faults of the taps of a placed block, and the farthest distance found in um.

    Every row holds taps, at the same places as every other row, and every
    point of every other cell lies within the kit's distance of a tap's centre
    in its own row.
    """
    units = _units(text)
    rows = {int(y) for _, y in re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+)", text, re.M)}
    if not rows:
        raise BlockError("DEF has no rows")
    taps, others = {row: [] for row in rows}, []
    for name, cell, x, y in placements(text):
        if cell not in widths:
            raise BlockError(f"component {name} is a {cell}, which has no LEF width")
        if y not in rows:
            raise BlockError(f"component {name} is not on a row")
        if cell == "tap_1":
            taps[y].append(x / units + widths[cell] / 2)
        else:
            others.append((name, y, x / units, x / units + widths[cell]))

    faults = [f"row at y = {y / units:.2f} um has no tap" for y in sorted(rows) if not taps[y]]
    farthest = 0.0
    columns = {y: sorted(centres) for y, centres in taps.items() if centres}
    if len({tuple(centres) for centres in columns.values()}) > 1:
        faults.append("taps are not in the same columns in every row")
    for name, y, left, right in others:
        centres = columns.get(y)
        if not centres:
            continue
        # The farthest point of a cell from every tap is one of its ends or a midpoint between taps
        points = [left, right] + [(a + b) / 2 for a, b in zip(centres, centres[1:]) if left <= (a + b) / 2 <= right]
        far = max(min(abs(point - centre) for centre in centres) for point in points)
        farthest = max(farthest, far)
        if far > TAP_DISTANCE + 1e-9:
            faults.append(f"{name} reaches {far:.2f} um from the nearest tap, over {TAP_DISTANCE:.1f} um")
    return faults, farthest


def utilisation(counts, widths, core_area):
    """Share of the core that cells other than fill take."""
    used = sum(widths[name] * CELL_HEIGHT * count for name, count in counts.items() if name != "fill_1")
    return used / core_area


def instances(path):
    """{instance: cell} of a structural Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such netlist")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    found = {}
    for cell, name in re.findall(r"^\s*(\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", text, re.M):
        if cell in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        found[name.lstrip("\\")] = cell
    return found


def compare_netlists(written, routed):
    """Faults of a routed netlist against the hand-written one: lost, renamed or swapped cells."""
    faults = [f"{name} ({cell}) is missing after routing" for name, cell in written.items() if name not in routed]
    faults += [f"{name} is {routed[name]} after routing, {cell} before" for name, cell in written.items()
               if name in routed and routed[name] != cell]
    faults += [f"{name} ({cell}) was added by the flow" for name, cell in routed.items()
               if name not in written and cell not in FLOW_CELLS]
    unused = sorted(set(ROW_CELLS) - set(written.values()))
    faults += [f"row cell {name} is not used by the block" for name in unused]
    return faults


def report_lines(numbers, widths, faults):
    core_sites = numbers["rows"] * numbers["sites_per_row"]
    core_area = core_sites * widths["fill_1"] * CELL_HEIGHT
    lines = [f"die          {numbers['die_width_um']:.2f} um x {numbers['die_height_um']:.2f} um",
             f"core         {numbers['rows']} rows of {numbers['sites_per_row']} sites, {core_area:.1f} um2",
             f"utilisation  {100 * utilisation(numbers['counts'], widths, core_area):.1f} % "
             f"(every cell but fill_1)",
             f"wire         {numbers['wire_um']:.1f} um of routed signal wire"]
    lines += [f"cell         {name:<12} {count:>4}" for name, count in numbers["counts"].items()]
    lines += [f"netlist      {fault}" for fault in faults] or ["netlist      every cell of the written netlist "
                                                             "is in the routed one"]
    return lines


# ----------------------------------------------------------------------------
# Checker findings against the pending list
# ----------------------------------------------------------------------------

# A finding line of the checker's report, and its summary line
FINDING = re.compile(r"^(?P<rule>\S+)\s+layout \S+\s+\((?P<x>-?[\d.]+), (?P<y>-?[\d.]+)\) "
                     r"\(-?[\d.]+, -?[\d.]+\)\s+(?P<text>.+)$")
SUMMARY = re.compile(r"^check: (\d+) cells, (\d+) pairs, (\d+) violations")
PENDING_PREFIX = "block:check:"


def finding_keys(report):
    """{pending key: the checker's words} of each finding in a checker report on the block."""
    lines = report.splitlines()
    summary = [SUMMARY.match(line) for line in lines if line.startswith("check: ")]
    if len(summary) != 1 or summary[0] is None:
        raise BlockError("checker report has no summary line")
    expected = int(summary[0].group(3))
    found = {}
    for line in lines:
        match = FINDING.match(line)
        if match:
            key = f"{PENDING_PREFIX}{match.group('rule')}@{match.group('x')},{match.group('y')}"
            found[key] = match.group("text").strip()
    if len(found) != expected:
        raise BlockError(f"checker report lists {expected} violations, {len(found)} read")
    return found


def pending_keys(pending):
    """{key: reason} of the pending rows for the block's checker findings."""
    rows = {}
    for line in pending.splitlines():
        if line.startswith(PENDING_PREFIX):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def findings_faults(report, pending):
    """Findings with no pending row that quotes them, and rows with no finding."""
    found, rows = finding_keys(report), pending_keys(pending)
    faults = [f"{key} has no pending row" for key in found if key not in rows]
    faults += [f"{key} does not quote the checker ('{text}')" for key, text in found.items()
               if key in rows and text not in rows[key]]
    faults += [f"{key} is pending but the checker finds nothing there: remove the row" for key in rows
               if key not in found]
    return faults, len(found)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def cell_width(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no cell LEF")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY", path.read_text(), re.M)
    if match is None:
        raise BlockError(f"{path}: no SIZE line")
    return float(match.group(1))


def cell_widths(lef_dir):
    return {name: cell_width(Path(lef_dir) / f"{name}.lef") for name in CELLS}


def _lef_files(lef_dir):
    folder = Path(lef_dir)
    return [folder / "safesize_tech.lef", folder / "safesize_site.lef"] + [folder / f"{name}.lef" for name in CELLS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.block",
                                     description="steps of make block after routing")
    steps = parser.add_subparsers(dest="step", required=True)
    doubling = steps.add_parser("double", help="double the single-cut pin vias of a routed DEF")
    doubling.add_argument("routed")
    doubling.add_argument("--out", required=True)
    doubling.add_argument("--lef", default="lef")
    doubling.add_argument("--rules", default=None)
    doubling.add_argument("--work", default="build/block/doubling")
    gds = steps.add_parser("gds", help="merge the cells' GDS into the routed DEF")
    gds.add_argument("routed")
    gds.add_argument("--out", required=True)
    gds.add_argument("--lef", default="lef")
    gds.add_argument("--gds", default="build/gds")
    gds.add_argument("--work", default="build/block")
    taps = steps.add_parser("taps", help="the taps of a placed block against the kit's distance")
    taps.add_argument("placed", help="the placed block's DEF")
    taps.add_argument("--lef", default="lef")
    report = steps.add_parser("report", help="figures of the routed block and its netlist against the written one")
    report.add_argument("routed")
    report.add_argument("written", help="the hand-written Verilog netlist")
    report.add_argument("final", help="the netlist written after routing")
    report.add_argument("--lef", default="lef")
    report.add_argument("--out", default="build/block/report.txt")
    pending = steps.add_parser("findings", help="the checker's findings on the block against signoff/pending")
    pending.add_argument("report", help="the checker's report on the block GDS")
    pending.add_argument("pending", help="the pending list")
    args = parser.parse_args(argv)

    start = time.perf_counter()
    try:
        if args.step == "double":
            text = read_def(args.routed)
            check = router_check([str(path) for path in _lef_files(args.lef)], args.work)
            doubled, single = double(text, check, rules.load(args.rules))
            Path(args.out).write_text(doubled)
            for via in single:
                print(f"doubling: {via.name} of {via.net} at ({via.x}, {via.y}) kept single, "
                      f"no two-cut form passes the router's check")
            count = len(pin_vias(text))
            print(f"doubling: {count - len(single)} of {count} pin vias doubled "
                  f"in {time.perf_counter() - start:.1f} s")
        elif args.step == "findings":
            paths = [Path(args.report), Path(args.pending)]
            for path in paths:
                if not path.is_file():
                    raise BlockError(f"{path}: no such file")
            faults, count = findings_faults(paths[0].read_text(), paths[1].read_text())
            for fault in faults:
                print(f"findings: {fault}")
            print(f"findings: {count} checker findings on the block, {len(faults)} without a true pending row")
            if faults:
                return 1
        elif args.step == "taps":
            widths = cell_widths(args.lef)
            text = read_def(args.placed)
            faults, farthest = tap_faults(text, widths)
            for fault in faults:
                print(f"taps: {fault}")
            count = sum(1 for _, cell, _, _ in placements(text) if cell == "tap_1")
            print(f"taps: {count} taps, every other cell within {farthest:.2f} um of one, {len(faults)} faults")
            if faults:
                return 1
        elif args.step == "gds":
            out = write_gds(args.routed, _lef_files(args.lef), args.gds, args.out, args.work)
            print(f"block gds: {out}")
        else:
            widths = cell_widths(args.lef)
            faults = compare_netlists(instances(args.written), instances(args.final))
            lines = report_lines(figures(read_def(args.routed)), widths, faults)
            Path(args.out).write_text("# figures of the routed block, written by python -m safesize.block report\n"
                                      + "\n".join(lines) + "\n")
            print("\n".join(lines))
            if faults:
                return 1
    except (BlockError, RuleError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
