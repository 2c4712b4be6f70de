# ----------------------------------------------------------------------------
# canvas.py   rectangles, cuts and rails of one row cell
# ----------------------------------------------------------------------------

import hashlib
from collections import defaultdict
from dataclasses import dataclass

import gdsfactory as gf
import klayout.db as kdb

from safesize import pdk
from safesize.layers import LAYERS, PIN_LAYERS
from safesize.template import CELL_HEIGHT, NWELL_Y, SITE_WIDTH, VDDL_Y, check_sites, levels, site_centres, snap

DBU = 0.001

# Port orientation of each supply pin; signal pins face up
ORIENTATION = {"VGND": 270, "VPWR": 90, "VDDL": 0}

# Layers whose gaps under their spacing are closed after drawing
CLOSED = {"LVTN_DRAWING": "lvtn.2", "HVTP_DRAWING": "hvtp.2", "NPC_DRAWING": "npc.2"}


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def xc(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def yc(self):
        return snap((self.y0 + self.y1) / 2)

    @property
    def width(self):
        return snap(self.x1 - self.x0)

    @property
    def height(self):
        return snap(self.y1 - self.y0)


@dataclass(frozen=True)
class Pin:
    name:  str
    layer: str      # li1, met1 or met2
    box:   Box


class PinError(ValueError):
    """A signal pin off the site grid or outside its cell."""


def check_pins(name, pins, width):
    """Refuse a signal pin whose centre is not a site centre, or that leaves the outline."""
    centres = site_centres(check_sites(round(width / SITE_WIDTH)))
    for pin in pins:
        if pin.layer != "li1":
            continue
        if not any(abs(pin.box.xc - centre) < 1e-6 for centre in centres):
            raise PinError(f"{name}: pin {pin.name} is centred at x = {pin.box.xc:.3f} um, "
                           f"not on a site centre")
        if pin.box.x0 < -1e-6 or pin.box.x1 > width + 1e-6 or pin.box.y0 < -1e-6 \
                or pin.box.y1 > CELL_HEIGHT + 1e-6:
            raise PinError(f"{name}: pin {pin.name} leaves the cell outline")


def _dbu(value):
    return int(round(value / DBU))


class Canvas:
    """Shapes of one cell on the row template, kept per layer until the end."""

    def __init__(self, name, sites, relaxed):
        self.name = name
        self.sites = check_sites(sites)
        self.width = snap(self.sites * SITE_WIDTH)
        self.rules = relaxed
        self.levels = levels(relaxed)
        self.sections = {name: factory() for name, factory in pdk.cross_sections(relaxed).items()}
        self.shapes = defaultdict(list)
        self.pins = []
        self.implants = []      # (layer or None, box) in drawing order
        self.nwell_cuts = []

    def resize(self, sites):
        self.sites = check_sites(sites)
        self.width = snap(self.sites * SITE_WIDTH)

    # ------------------------------------------------------------------------
    # Primitives
    # ------------------------------------------------------------------------

    def rect(self, layer, x0, y0, x1, y1):
        box = Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {box}")
        self.shapes[layer].append(box)
        return box

    def wire(self, section, *points, square=False):
        """A Manhattan wire through the named cross-section.

        Each segment takes the cross-section's width and layer. Inner corners are
        filled by carrying each segment half a width past its joint. The two ends
        are flush, or carried half a width on with square=True, as a bus needs
        where a riser lands on its end.
        """
        xs = self.sections[section]
        layer, half = xs.layer.name, xs.width / 2
        if len(points) < 2:
            raise ValueError(f"{self.name}: a {section} wire needs two points")
        boxes = []
        last = len(points) - 2
        for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
            if (x0 != x1) == (y0 != y1):
                raise ValueError(f"{self.name}: {section} segment ({x0}, {y0}) to ({x1}, {y1}) "
                                 f"is not one Manhattan step")
            start = half if index > 0 or square else 0
            end = half if index < last or square else 0
            if y0 == y1:
                left, right = (x0 - start, x1 + end) if x0 <= x1 else (x1 - end, x0 + start)
                boxes.append(self.rect(layer, left, y0 - half, right, y0 + half))
            else:
                low, high = (y0 - start, y1 + end) if y0 <= y1 else (y1 - end, y0 + start)
                boxes.append(self.rect(layer, x0 - half, low, x0 + half, high))
        return boxes

    def cut_pair(self, layer, x, y, size, space, horizontal):
        """Two cuts centred on (x, y), side by side along x or along y."""
        offset = (size + space) / 2
        boxes = []
        for sign in (-1, 1):
            cx, cy = (x + sign * offset, y) if horizontal else (x, y + sign * offset)
            boxes.append(self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2))
        return Box(boxes[0].x0, boxes[0].y0, boxes[1].x1, boxes[1].y1)

    def pad(self, layer, cuts, along, across):
        """A pad around a cut pair: 'along' past the pair's ends, 'across' at its sides."""
        if cuts.width >= cuts.height:
            return self.rect(layer, cuts.x0 - along, cuts.y0 - across, cuts.x1 + along, cuts.y1 + across)
        return self.rect(layer, cuts.x0 - across, cuts.y0 - along, cuts.x1 + across, cuts.y1 + along)

    # ------------------------------------------------------------------------
    # Redundant contacts
    # ------------------------------------------------------------------------

    def poly_contact(self, x, y, horizontal=True):
        """Two licons on a poly pad, with npc and an li1 pad; returns (poly, li1)."""
        r = self.rules
        cuts = self.cut_pair("LICON1_DRAWING", x, y, r["licon.1"], r["licon.2"], horizontal)
        poly = self.pad("POLY_DRAWING", cuts, r["licon.8a"], r["licon.8"])
        self.pad("NPC_DRAWING", cuts, r["npc.5"], r["npc.5"])
        li_across = max(r["ct.4"], (r["li.1"] - r["licon.1"]) / 2, (r["ct.1"] + 2 * r["ct.4"] - r["licon.1"]) / 2)
        li = self.pad("LI1_DRAWING", cuts, r["li.5"], li_across)
        return poly, li

    # Cut layer, size and spacing rules, then (layer, along, across) of each pad
    STACKS = {
        "mcon": ("MCON_DRAWING", "ct.1", "ct.2",
                 ("LI1_DRAWING", "ct.4", "ct.4"), ("MET1_DRAWING", "m1.5", "m1.4")),
        "via":  ("VIA_DRAWING", "via.1a", "via.2",
                 ("MET1_DRAWING", "via.5a", "via.4a"), ("MET2_DRAWING", "m2.5", "m2.4")),
    }

    def _stack(self, kind, x, y, horizontal):
        cut_layer, size, space, lower, upper = self.STACKS[kind]
        r = self.rules
        cuts = self.cut_pair(cut_layer, x, y, r[size], r[space], horizontal)
        return tuple(self.pad(layer, cuts, r[along], r[across]) for layer, along, across in (lower, upper))

    def mcon_pair(self, x, y, horizontal=True):
        """Two mcons between li1 and met1; returns (li1, met1)."""
        return self._stack("mcon", x, y, horizontal)

    def via_pair(self, x, y, horizontal=True):
        """Two vias between met1 and met2; returns (met1, met2)."""
        return self._stack("via", x, y, horizontal)

    def tie(self, x, y0, rail_y=None):
        """A tap with two stacked licons at centre x, strapped in li1 to a rail if one is given."""
        r = self.rules
        cut, space = r["licon.1"], r["licon.2"]
        width = cut + 2 * r["licon.7"]
        height = 2 * cut + space + 2 * r["licon.5a"]
        tap = self.rect("TAP_DRAWING", x - width / 2, y0, x + width / 2, y0 + height)
        cuts = self.cut_pair("LICON1_DRAWING", x, tap.yc, cut, space, horizontal=False)
        half = max(r["li.1"], cut + 2 * r["ct.4"]) / 2
        pad = self.rect("LI1_DRAWING", x - half, cuts.y0 - r["li.5"], x + half, cuts.y1 + r["li.5"])
        if rail_y is not None:
            self.wire("li1", (x, pad.yc), (x, rail_y))
        return tap

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    def rails(self, contacts=True):
        """met1 rails; with contacts, li1 under them and one mcon at every site centre."""
        r, lv = self.rules, self.levels
        cut = r["ct.1"] / 2
        for name, y in (("VGND", 0.0), ("VPWR", CELL_HEIGHT)):
            rail, = self.wire("rail", (0, y), (self.width, y))
            if contacts:
                self.rect("LI1_DRAWING", 0, y - lv.li_rail_half, self.width, y + lv.li_rail_half)
                for x in site_centres(self.sites):
                    self.rect("MCON_DRAWING", x - cut, y - cut, x + cut, y + cut)
            self.pins.append(Pin(name, "met1", rail))

    def vddl_track(self):
        track, = self.wire("vddl", (0, VDDL_Y), (self.width, VDDL_Y))
        self.pins.append(Pin("VDDL", "met2", track))
        return track

    def implant(self, layer, x0, y0, x1, y1):
        """Local implant over the template bands; layer None clears both."""
        self.implants.append((layer, Box(snap(x0), snap(y0), snap(x1), snap(y1))))

    def cut_nwell(self, x0, y0, x1, y1):
        self.nwell_cuts.append(Box(snap(x0), snap(y0), snap(x1), snap(y1)))

    def signal_pin(self, name, box):
        self.pins.append(Pin(name, "li1", box))

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def _region(self, boxes):
        region = kdb.Region()
        for box in boxes:
            region.insert(kdb.Box(_dbu(box.x0), _dbu(box.y0), _dbu(box.x1), _dbu(box.y1)))
        return region

    def regions(self):
        """Merged shapes per layer name, with template wells and implants."""
        out = {layer: self._region(boxes).merged() for layer, boxes in self.shapes.items()}
        full = kdb.Box(0, 0, _dbu(self.width), _dbu(CELL_HEIGHT))

        nwell = kdb.Region(kdb.Box(0, _dbu(NWELL_Y), full.right, full.top))
        nwell -= self._region(self.nwell_cuts)
        out["NWELL_DRAWING"] = (nwell + out.get("NWELL_DRAWING", kdb.Region())).merged()

        nsdm = kdb.Region(kdb.Box(0, 0, full.right, _dbu(self.levels.implant_y)))
        psdm = kdb.Region(kdb.Box(0, _dbu(self.levels.implant_y), full.right, full.top))
        for layer, box in self.implants:
            local = self._region([box])
            nsdm -= local
            psdm -= local
            if layer == "NSDM_DRAWING":
                nsdm += local
            elif layer == "PSDM_DRAWING":
                psdm += local
        out["NSDM_DRAWING"] = nsdm.merged()
        out["PSDM_DRAWING"] = psdm.merged()

        for layer, rule in CLOSED.items():
            if layer in out:
                grow = _dbu(self.rules.half(rule))
                out[layer] = out[layer].sized(grow).sized(-grow).merged()

        out["AREAID_STANDARDC"] = kdb.Region(full)
        return out

    def component(self, sizes=None):
        """The cell as a gdsfactory Component, with a pin shape, label and port on each pin.

        A cell drawn with its own sizes takes a name with a digest of them, so that it
        never meets the library's cell of the same function in one layout.
        """
        check_pins(self.name, self.pins, self.width)
        name = self.name
        if sizes:
            name += "_" + hashlib.sha1(repr(sorted(sizes.items())).encode()).hexdigest()[:8]
        component = gf.Component(name=name)
        for layer, region in self.regions().items():
            layer_index = component.kcl.layer(*getattr(LAYERS, layer))
            component.shapes(layer_index).insert(region)
        for pin in self.pins:
            drawing, pin_layer, label_layer = PIN_LAYERS[pin.layer]
            box = pin.box
            component.add_polygon([(box.x0, box.y0), (box.x1, box.y0), (box.x1, box.y1), (box.x0, box.y1)],
                                  layer=pin_layer)
            component.add_label(pin.name, position=(box.xc, box.yc), layer=label_layer)
            component.add_port(name=pin.name, center=(box.xc, box.yc), width=box.width,
                               orientation=ORIENTATION.get(pin.name, 90), layer=drawing,
                               port_type="electrical")
        return component
