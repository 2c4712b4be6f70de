# ----------------------------------------------------------------------------
# canvas.py   rectangles, cuts and rails of one row cell
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass

import gdsfactory as gf
import klayout.db as kdb

from safesize.layers import LAYERS, PIN_LAYERS
from safesize.template import (CELL_HEIGHT, NWELL_Y, RAIL_WIDTH, SITE_WIDTH, VDDL_WIDTH, VDDL_Y,
                               check_sites, levels, site_centres, snap)

DBU = 0.001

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

    def tie(self, x, y0, rail_y):
        """A tap with two stacked licons at centre x, strapped in li1 to a rail."""
        r = self.rules
        cut, space = r["licon.1"], r["licon.2"]
        width = cut + 2 * r["licon.7"]
        height = 2 * cut + space + 2 * r["licon.5a"]
        tap = self.rect("TAP_DRAWING", x - width / 2, y0, x + width / 2, y0 + height)
        cuts = self.cut_pair("LICON1_DRAWING", x, tap.yc, cut, space, horizontal=False)
        half = max(r["li.1"], cut + 2 * r["ct.4"]) / 2
        self.rect("LI1_DRAWING", x - half, min(cuts.y0 - r["li.5"], rail_y),
                  x + half, max(cuts.y1 + r["li.5"], rail_y))
        return tap

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    def rails(self):
        """met1 rails with li1 under them and one mcon at every site centre."""
        r, lv = self.rules, self.levels
        half = RAIL_WIDTH / 2
        cut = r["ct.1"] / 2
        for name, y in (("VGND", 0.0), ("VPWR", CELL_HEIGHT)):
            rail = self.rect("MET1_DRAWING", 0, y - half, self.width, y + half)
            self.rect("LI1_DRAWING", 0, y - lv.li_rail_half, self.width, y + lv.li_rail_half)
            for x in site_centres(self.sites):
                self.rect("MCON_DRAWING", x - cut, y - cut, x + cut, y + cut)
            self.pins.append(Pin(name, "met1", rail))

    def vddl_track(self):
        half = VDDL_WIDTH / 2
        track = self.rect("MET2_DRAWING", 0, VDDL_Y - half, self.width, VDDL_Y + half)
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

    def component(self):
        component = gf.Component(name=self.name)
        for layer, region in self.regions().items():
            layer_index = component.kcl.layer(*getattr(LAYERS, layer))
            component.shapes(layer_index).insert(region)
        for pin in self.pins:
            _, pin_layer, label_layer = PIN_LAYERS[pin.layer]
            box = pin.box
            component.add_polygon([(box.x0, box.y0), (box.x1, box.y0), (box.x1, box.y1), (box.x0, box.y1)],
                                  layer=pin_layer)
            component.add_label(pin.name, position=(box.xc, box.yc), layer=label_layer)
        return component
