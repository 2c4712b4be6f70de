# ----------------------------------------------------------------------------
# check.py   relaxed-rule and two-cut checker of drawn layouts
# ----------------------------------------------------------------------------

import itertools
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from safesize.layers import LAYERS

DBU = 0.001
EUCLIDIAN = kdb.Metrics.Euclidian
PROJECTION = kdb.Metrics.Projection

# Drawn layers under the names of the rule table
DRAWN = {
    "nwell": LAYERS.NWELL_DRAWING,
    "diff":  LAYERS.DIFF_DRAWING,
    "tap":   LAYERS.TAP_DRAWING,
    "nsdm":  LAYERS.NSDM_DRAWING,
    "psdm":  LAYERS.PSDM_DRAWING,
    "lvtn":  LAYERS.LVTN_DRAWING,
    "hvtp":  LAYERS.HVTP_DRAWING,
    "npc":   LAYERS.NPC_DRAWING,
    "poly":  LAYERS.POLY_DRAWING,
    "licon": LAYERS.LICON1_DRAWING,
    "li1":   LAYERS.LI1_DRAWING,
    "mcon":  LAYERS.MCON_DRAWING,
    "met1":  LAYERS.MET1_DRAWING,
    "via":   LAYERS.VIA_DRAWING,
    "met2":  LAYERS.MET2_DRAWING,
    "via2":  LAYERS.VIA2_DRAWING,
    "met3":  LAYERS.MET3_DRAWING,
}

# Derived layers: gates, the gate edges facing source and drain, contacts on poly
DERIVED = {"gate", "gate_sd", "poly_licon"}
EDGE_LAYERS = {"gate_sd"}
BASES = {"gate": ("diff", "poly"), "gate_sd": ("diff", "poly"), "poly_licon": ("licon", "poly", "diff", "tap")}

# A contact on field poly needs npc around it wherever it is, so an enclosure
# of poly_licon judges every one, not only those that overlap the outer layer
ENCLOSED_EVERYWHERE = {"poly_licon"}

# Each cut layer with the conducting layers below it and the one above
CUTS = {
    "licon": (("diff", "tap", "poly"), "li1"),
    "mcon":  (("li1",), "met1"),
    "via":   (("met1",), "met2"),
    "via2":  (("met2",), "met3"),
}
LEAST_CUTS = 2

# Operand counts of each kind; width, exact and area judge each named layer alone
OPERANDS = {"width": None, "exact": None, "area": None, "spacing": (1, 2),
            "enclosure": (2,), "enclosure_one": (2,), "extension": (2,)}

# Placements of a row cell, by their DEF names
ORIENTATIONS = ("N", "FN", "FS", "S")


class CheckError(Exception):
    """An input that the checker can not read, so nothing was judged."""


def _dbu(value):
    return int(round(value / DBU))


def _um(value):
    return value * DBU


# ----------------------------------------------------------------------------
# Shapes of one cell or placement
# ----------------------------------------------------------------------------

@dataclass
class Shapes:
    """Merged regions of the drawn layers and the outline, in database units of 1 nm."""
    regions: dict
    outline: kdb.Box

    def __getitem__(self, name):
        region = self.regions.get(name)
        return region if region is not None else kdb.Region()

    def placed(self, orientation):
        """The shapes turned to a DEF orientation, with the outline's lower left corner at 0, 0."""
        box = self.outline
        turns = {
            "N":  kdb.Trans(kdb.Trans.R0,   kdb.Vector(-box.left, -box.bottom)),
            "FN": kdb.Trans(kdb.Trans.M90,  kdb.Vector(box.right, -box.bottom)),
            "FS": kdb.Trans(kdb.Trans.M0,   kdb.Vector(-box.left, box.top)),
            "S":  kdb.Trans(kdb.Trans.R180, kdb.Vector(box.right, box.top)),
        }
        if orientation not in turns:
            raise CheckError(f"unknown orientation {orientation}")
        return self.moved(turns[orientation])

    def moved(self, trans):
        return Shapes({name: region.transformed(trans) for name, region in self.regions.items()},
                      self.outline.transformed(trans))

    def near(self, band):
        """Whole shapes of every layer that touch the band."""
        return Shapes({name: region.interacting(band) for name, region in self.regions.items()}, self.outline)

    def clipped(self, box, names, cache):
        """The named layers cut to a box, each cut once for a cache keyed by box and layer."""
        regions = {}
        for name in names:
            key = (box.left, box.bottom, box.right, box.top, name)
            if key not in cache:
                cache[key] = self[name] & box
            regions[name] = cache[key]
        return Shapes(regions, self.outline)

    def __add__(self, other):
        names = set(self.regions) | set(other.regions)
        return Shapes({name: (self[name] + other[name]).merged() for name in names},
                      self.outline + other.outline)


def read(path, top=None):
    """The drawn layers of a GDS file's top cell, flattened and merged."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{path}: top cell {top} is not found")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path}: {len(tops)} top cells ({names}), so --top must name one")
        cell = tops[0]

    scale = kdb.ICplxTrans(layout.dbu / DBU)
    regions = {}
    for name, layer in DRAWN.items():
        index = layout.find_layer(*layer)
        if index is not None:
            regions[name] = kdb.Region(cell.begin_shapes_rec(index)).transformed(scale).merged()

    # The standard-cell outline where there is one, else the cell's bounding box
    index = layout.find_layer(*LAYERS.AREAID_STANDARDC)
    outline = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).transformed(scale)
    box = outline.bbox() if not outline.is_empty() else cell.bbox().transformed(scale)
    if box.empty():
        raise CheckError(f"{path}: top cell {cell.name} holds no shapes")
    return Shapes(regions, box)


# ----------------------------------------------------------------------------
# Findings
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Finding:
    rule:     str
    box:      tuple     # x0, y0, x1, y1 in database units
    measured: float     # um, um2 or a count of cuts
    limit:    float
    text:     str

    def moved(self, trans):
        box = kdb.Box(*self.box).transformed(trans)
        return Finding(self.rule, (box.left, box.bottom, box.right, box.top), self.measured, self.limit, self.text)


def _finding(rule, box, measured, text):
    return Finding(rule.name, (box.left, box.bottom, box.right, box.top), round(measured, 4), rule.relaxed, text)


class Sides:
    """Vertical cell sides with no neighbour drawn, where row layers are cut off."""

    def __init__(self, segments=()):
        self.spans = defaultdict(list)
        for x, y0, y1 in segments:
            self.spans[x].append((y0, y1))

    def cuts(self, edge):
        """True for a vertical edge that lies on an open side."""
        if edge.x1 != edge.x2 or edge.x1 not in self.spans:
            return False
        low, high = sorted((edge.y1, edge.y2))
        for y0, y1 in sorted(self.spans[edge.x1]):
            if y0 <= low:
                low = max(low, y1)
        return low >= high

    def touches(self, box):
        return any(y0 < box.top and y1 > box.bottom
                   for x in (box.left, box.right) for y0, y1 in self.spans.get(x, ()))


@dataclass(frozen=True)
class Joint:
    """The shared edge of an abutted pair: along x at a cell side, along y at a shared rail."""
    axis:  str
    at:    int
    frame: kdb.Box

    # Rails and wells may reach past the outline across the joint
    MARGIN = 2000

    def band(self, distance):
        frame, margin = self.frame, self.MARGIN
        if self.axis == "x":
            return kdb.Box(self.at - distance, frame.bottom - margin, self.at + distance, frame.top + margin)
        return kdb.Box(frame.left - margin, self.at - distance, frame.right + margin, self.at + distance)


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

class Checker:
    """The relaxed rules of one rule table and the two-cut rule."""

    def __init__(self, table):
        self.rules = list(table.values())
        self.operands = {rule.name: self._operands(rule) for rule in self.rules}

    @staticmethod
    def _operands(rule):
        """The rule's operands, each a tuple of layer names merged into one layer."""
        operands = [tuple(token.split("+")) for token in rule.layers]
        for name in itertools.chain.from_iterable(operands):
            if name not in DRAWN and name not in DERIVED:
                raise CheckError(f"rule {rule.name} names layer '{name}', which is not in the layer map")
        counts = OPERANDS.get(rule.kind)
        if counts is not None and len(operands) not in counts:
            raise CheckError(f"rule {rule.name}: a {rule.kind} rule takes "
                             f"{' or '.join(map(str, counts))} layers, not {len(operands)}")
        for index, operand in enumerate(operands):
            if EDGE_LAYERS & set(operand) and (rule.kind != "spacing" or index != 1 or len(operand) != 1):
                raise CheckError(f"rule {rule.name}: an edge layer stands only alone, "
                                 f"as the second layer of a spacing")
        return operands

    # ------------------------------------------------------------------------
    # Layers
    # ------------------------------------------------------------------------

    @staticmethod
    def _layer(shapes, name):
        if name in DRAWN:
            return shapes[name]
        gate = shapes["diff"] & shapes["poly"]
        if name == "gate":
            return gate
        if name == "gate_sd":
            return gate.edges() & shapes["poly"].edges()
        active = shapes["diff"] + shapes["tap"]
        return shapes["licon"].overlapping(shapes["poly"]).not_overlapping(active)

    def _operand(self, shapes, names):
        if len(names) == 1 and names[0] in EDGE_LAYERS:
            return self._layer(shapes, names[0])
        if len(names) == 1:
            return self._layer(shapes, names[0])
        region = kdb.Region()
        for name in names:
            region += self._layer(shapes, name)
        return region.merged()

    # ------------------------------------------------------------------------
    # Kinds
    # ------------------------------------------------------------------------

    @staticmethod
    def _edge_pairs(rule, edge_pairs, what, sides=None):
        found = []
        for pair in edge_pairs.each():
            if sides and (sides.cuts(pair.first) or sides.cuts(pair.second)):
                continue
            distance = _um(pair.distance())
            found.append(_finding(rule, pair.bbox(), distance,
                                  f"{what} {distance:.3f} um under {rule.relaxed:.3f} um"))
        return found

    def _width(self, rule, shapes, operands, sides):
        found = []
        for names in operands:
            region = self._operand(shapes, names)
            found += self._edge_pairs(rule, region.width_check(_dbu(rule.relaxed), False, EUCLIDIAN),
                                      f"{'+'.join(names)} width", sides)
        return found

    def _spacing(self, rule, shapes, operands, sides):
        first = self._operand(shapes, operands[0])
        distance = _dbu(rule.relaxed)
        if len(operands) == 1:
            return self._edge_pairs(rule, first.space_check(distance, False, EUCLIDIAN),
                                    f"{'+'.join(operands[0])} spacing")
        second = self._operand(shapes, operands[1])
        what = f"{'+'.join(operands[0])} to {'+'.join(operands[1])}"
        if isinstance(second, kdb.Edges):
            return self._edge_pairs(rule, first.edges().separation_check(second, distance, False, EUCLIDIAN), what)
        return self._edge_pairs(rule, first.separation_check(second, distance, False, EUCLIDIAN), what)

    def _inner(self, shapes, operands, outer):
        inner = self._operand(shapes, operands[1])
        return inner if ENCLOSED_EVERYWHERE & set(operands[1]) else inner.overlapping(outer)

    def _enclosure(self, rule, shapes, operands, sides):
        outer = self._operand(shapes, operands[0])
        inner = self._inner(shapes, operands, outer)
        names = ["+".join(names) for names in operands]
        found = [_finding(rule, polygon.bbox(), 0.0, f"{names[1]} reaches outside {names[0]}")
                 for polygon in (inner - outer).each()]
        found += self._edge_pairs(rule, outer.enclosing_check(inner, _dbu(rule.relaxed), False, EUCLIDIAN),
                                  f"{names[0]} around {names[1]}")
        return found

    def _enclosure_one(self, rule, shapes, operands, sides):
        """Each shape of the second layer, enclosed on both sides along x or along y."""
        outer = self._operand(shapes, operands[0])
        inner = self._inner(shapes, operands, outer)
        names = ["+".join(names) for names in operands]
        distance = _dbu(rule.relaxed)

        # Each shape carried out along one axis on its own, kept if it stays inside,
        # then brought back, so that neighbours grown into each other are not merged
        alone = inner.dup()
        alone.merged_semantics = False
        kept = kdb.Region()
        for dx, dy in ((distance, 0), (0, distance)):
            grown = alone.sized(dx, dy, 2)
            grown.merged_semantics = False
            inside = grown.inside(outer)
            inside.merged_semantics = False
            kept += inside.sized(-dx, -dy, 2)
        found = []
        for polygon in inner.not_overlapping(kept).each():
            box = polygon.bbox()
            sides_reached = [_reach(outer, box, side, distance) for side in range(4)]
            best = max(min(sides_reached[0], sides_reached[2]), min(sides_reached[1], sides_reached[3]))
            found.append(_finding(rule, box, _um(best),
                                  f"{names[0]} around {names[1]} {_um(best):.3f} um under "
                                  f"{rule.relaxed:.3f} um on both sides along x or y"))
        return found

    def _extension(self, rule, shapes, operands, sides):
        """The first layer carried past the edges of the second where the two overlap."""
        first = self._operand(shapes, operands[0])
        second = self._operand(shapes, operands[1])
        crossing = (first & second).edges() & second.edges()
        names = ["+".join(names) for names in operands]
        checked = first.edges().enclosing_check(crossing, _dbu(rule.relaxed), False, PROJECTION)
        return self._edge_pairs(rule, checked, f"{names[0]} past {names[1]}")

    def _exact(self, rule, shapes, operands, sides):
        size = _dbu(rule.relaxed)
        found = []
        for names in operands:
            for polygon in self._operand(shapes, names).each():
                box = polygon.bbox()
                if polygon.is_box() and box.width() == size and box.height() == size:
                    continue
                found.append(_finding(rule, box, _um(min(box.width(), box.height())),
                                      f"{'+'.join(names)} {_um(box.width()):.3f} x {_um(box.height()):.3f} um, "
                                      f"not {rule.relaxed:.3f} um square"))
        return found

    def _area(self, rule, shapes, operands, sides):
        least = rule.relaxed / DBU / DBU
        found = []
        for names in operands:
            for polygon in self._operand(shapes, names).each():
                area = polygon.area()
                if area >= least - 0.5 or (sides and sides.touches(polygon.bbox())):
                    continue
                found.append(_finding(rule, polygon.bbox(), area * DBU * DBU,
                                      f"{'+'.join(names)} area {area * DBU * DBU:.4f} um2 under "
                                      f"{rule.relaxed:.4f} um2"))
        return found

    KINDS = {"width": _width, "spacing": _spacing, "enclosure": _enclosure,
             "enclosure_one": _enclosure_one, "extension": _extension, "exact": _exact, "area": _area}

    # ------------------------------------------------------------------------
    # Cuts
    # ------------------------------------------------------------------------

    @staticmethod
    def cuts(shapes, band=None):
        """Connections with fewer than two cuts, and cuts that join no two layers.

        A connection is one shape of a lower layer and one shape of the upper
        layer, with the cuts inside both. With a band, only connections whose
        lower shape touches it are counted, but each with all of its cuts.
        """
        found = []
        for cut_name, (lower_names, upper_name) in CUTS.items():
            rule = f"{cut_name}.cuts"
            cuts = shapes[cut_name]
            upper = shapes[upper_name]
            landed = kdb.Region()
            for lower_name in lower_names:
                lower_region = shapes[lower_name] if band is None else shapes[lower_name].interacting(band)
                for lower in lower_region.interacting(cuts).each():
                    inside = cuts.inside(kdb.Region(lower))
                    for top in upper.interacting(inside).each():
                        both = inside.inside(kdb.Region(top))
                        count = both.count()
                        landed += both
                        if 0 < count < LEAST_CUTS:
                            box = both.bbox()
                            found.append(Finding(rule, (box.left, box.bottom, box.right, box.top), count,
                                                 LEAST_CUTS, f"{count} {cut_name} between {lower_name} and "
                                                 f"{upper_name}, under {LEAST_CUTS}"))

            loose = cuts.not_inside(landed)
            if band is not None:
                loose = loose.interacting(band)
            for cut in loose.each():
                box = cut.bbox()
                found.append(Finding(rule, (box.left, box.bottom, box.right, box.top), 0, LEAST_CUTS,
                                     f"{cut_name} not inside both a {' or '.join(lower_names)} shape "
                                     f"and a {upper_name} shape"))
        return found

    # ------------------------------------------------------------------------
    # Judge
    # ------------------------------------------------------------------------

    def judge(self, shapes, sides=None, joint=None):
        """Every finding on one set of shapes.

        With sides, a width measured to an open side, or an area that reaches one,
        is left out. With the joint of a pair, each rule looks only where the two
        cells can meet within its distance: its layers are cut to twice that
        distance from the joint, and only findings within the distance are kept.
        An area or a connection is judged on the whole shapes that touch the joint.
        """
        found = []
        touching = None if joint is None else kdb.Region(joint.band(1))
        cache = {}
        for rule in self.rules:
            operands = self.operands[rule.name]
            kind = self.KINDS[rule.kind]
            if joint is None:
                found += kind(self, rule, shapes, operands, sides)
            elif rule.kind == "area":
                found += kind(self, rule, shapes.near(touching), operands, sides)
            else:
                distance = _dbu(rule.relaxed)
                names = {base for operand in operands for name in operand for base in BASES.get(name, (name,))}
                view = shapes.clipped(joint.band(2 * distance + 2), names, cache)
                inner = joint.band(distance)
                found += [finding for finding in kind(self, rule, view, operands, sides)
                          if kdb.Box(*finding.box).inside(inner)]
        found += self.cuts(shapes, touching)
        return sorted(set(found), key=lambda item: (item.rule, item.box, item.text))


def _reach(outer, box, side, limit):
    """How far, up to limit, the outer region covers the box carried out on one side (0 to 3)."""
    def covered(extent):
        grown = kdb.Box(box.left - (extent if side == 0 else 0), box.bottom - (extent if side == 1 else 0),
                        box.right + (extent if side == 2 else 0), box.top + (extent if side == 3 else 0))
        return (kdb.Region(grown) - outer).is_empty()

    if covered(limit):
        return limit
    if not covered(0):
        return 0
    low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if covered(middle) else (low, middle)
    return low


# ----------------------------------------------------------------------------
# Cells and abutted pairs
# ----------------------------------------------------------------------------

def _sides(box):
    return [(box.left, box.bottom, box.top), (box.right, box.bottom, box.top)]


def placements(first, second):
    """Every abutment of two row cells, as (label, joint, (name, orientation, dx, dy) of each).

    Side by side in one row, each cell upright or mirrored; then the second cell
    in the row above, sharing VPWR, and in the row below, sharing VGND. Cells in
    neighbouring rows are aligned at their left edges. The joint is 'x' or 'y'
    with the coordinate of the shared edge.
    """
    name_a, box_a = first
    name_b, box_b = second
    for turn_a, turn_b in itertools.product(("N", "FN"), ("N", "FN")):
        yield (f"{name_a} {turn_a} | {name_b} {turn_b}", ("x", box_a.width()),
               (name_a, turn_a, 0, 0), (name_b, turn_b, box_a.width(), 0))
    for turn_a, turn_b in itertools.product(("N", "FN"), ("FS", "S")):
        yield (f"{name_a} {turn_a} below {name_b} {turn_b}", ("y", box_a.height()),
               (name_a, turn_a, 0, 0), (name_b, turn_b, 0, box_a.height()))
        yield (f"{name_a} {turn_a} above {name_b} {turn_b}", ("y", 0),
               (name_a, turn_a, 0, 0), (name_b, turn_b, 0, -box_b.height()))


@dataclass
class Result:
    cells:    list = field(default_factory=list)
    pairs:    int = 0
    findings: list = field(default_factory=list)     # (where, Finding)
    seconds:  float = 0.0


def layouts(checker, cells):
    """Judge whole layouts, each alone and to its outline; cells maps names to Shapes."""
    start = time.perf_counter()
    result = Result(cells=list(cells))
    for name, shapes in cells.items():
        result.findings += [(f"layout {name}", finding) for finding in checker.judge(shapes)]
    result.seconds = time.perf_counter() - start
    return result


def library(checker, cells, pairs=True):
    """Judge row cells alone and, with pairs, every abutted pair; cells maps names to Shapes."""
    start = time.perf_counter()
    result = Result(cells=list(cells))
    turned = {(name, turn): shapes.placed(turn) for name, shapes in cells.items() for turn in ORIENTATIONS}
    for name in cells:
        shapes = turned[(name, "N")]
        result.findings += [(f"cell {name}", finding)
                            for finding in checker.judge(shapes, Sides(_sides(shapes.outline)))]

    if pairs:
        # Each turned cell judged once alone; what it shows alone is not repeated in its pairs
        own = {key: set(checker.judge(shapes, Sides(_sides(shapes.outline)))) for key, shapes in turned.items()}
        outlines = {name: turned[(name, "N")].outline for name in cells}
        for first, second in itertools.product(outlines.items(), repeat=2):
            for label, (axis, position), *places in placements(first, second):
                result.pairs += 1
                joined, known, segments = None, set(), []
                for name, turn, dx, dy in places:
                    shift = kdb.Trans(kdb.Vector(dx, dy))
                    placed = turned[(name, turn)].moved(shift)
                    joined = placed if joined is None else joined + placed
                    known |= {finding.moved(shift) for finding in own[(name, turn)]}
                    segments += _sides(placed.outline)
                joint = Joint(axis, position, joined.outline)
                if axis == "x":
                    segments = [side for side in segments if side[0] != position]
                result.findings += [(f"pair {label}", finding)
                                    for finding in checker.judge(joined, Sides(segments), joint)
                                    if finding not in known]
    result.seconds = time.perf_counter() - start
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _place(box):
    x0, y0, x1, y1 = (_um(value) for value in box)
    return f"({x0:.3f}, {y0:.3f}) ({x1:.3f}, {y1:.3f})"


def worst(findings):
    """The least measured value and the count of each violated rule, by rule name."""
    table = {}
    for _, finding in findings:
        least, count = table.get(finding.rule, (finding.measured, 0))
        table[finding.rule] = (min(least, finding.measured), count + 1)
    return dict(sorted(table.items()))


def summary(result):
    return (f"check: {len(result.cells)} cells, {result.pairs} pairs, {len(result.findings)} violations "
            f"in {result.seconds:.1f} s")


def write_report(result, path, rule_path, sources):
    """Write the report file and return its lines after the header: violations, worst values, summary."""
    header = [
        "# safesize check report, written by safesize check",
        f"rule table  {rule_path}",
        f"layouts     {', '.join(str(source) for source in sources)}",
        f"cells       {' '.join(result.cells)}",
        f"pairs       {result.pairs}",
        "places      um from the lower left corner of the cell, or of the first cell of a pair",
        "",
    ]
    body = [f"{finding.rule:<12} {where:<48} {_place(finding.box)}  {finding.text}"
            for where, finding in result.findings]
    if result.findings:
        limits = {finding.rule: finding.limit for _, finding in result.findings}
        body += ["", f"{'rule':<12} {'violations':>10} {'least':>9} {'limit':>9}"]
        body += [f"{rule:<12} {count:>10} {least:>9.4g} {limits[rule]:>9.4g}"
                 for rule, (least, count) in worst(result.findings).items()]
        body.append("")
    body.append(summary(result))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header + body) + "\n")
    return body
