# ----------------------------------------------------------------------------
# pdk.py   gdsfactory PDK of the project's layers and cross-sections
# ----------------------------------------------------------------------------

import functools
import os
from pathlib import Path

import gdsfactory as gf

from safesize import rules as rule_table
from safesize.layers import LAYERS
from safesize.template import RAIL_WIDTH, VDDL_WIDTH

# Wire layer and the rule that sets its width
WIRES = {
    "poly": (LAYERS.POLY_DRAWING, "poly.1a"),
    "li1":  (LAYERS.LI1_DRAWING,  "li.1"),
    "met1": (LAYERS.MET1_DRAWING, "m1.1"),
    "met2": (LAYERS.MET2_DRAWING, "m2.1"),
}

# Template tracks, whose width is a template value
TRACKS = {
    "rail": (LAYERS.MET1_DRAWING, RAIL_WIDTH),
    "vddl": (LAYERS.MET2_DRAWING, VDDL_WIDTH),
}

_active = {}


def cross_sections(relaxed):
    """One cross-section per routing layer at its relaxed width, and the template tracks."""
    widths = {name: (layer, relaxed[rule]) for name, (layer, rule) in WIRES.items()}
    widths.update(TRACKS)
    return {name: functools.partial(gf.cross_section.cross_section, layer=layer, width=width,
                                    port_names=("e1", "e2"))
            for name, (layer, width) in widths.items()}


def activate(rules_path=None):
    """Activate the project's layers and cross-sections on a rule table and return its relaxed
    values. safesize.cells.activate registers the cells on top.

    The machine sets PDK=sky130A for the kit's tools, and gdsfactory then tries to import a
    module of that name on the first polygon unless a PDK of its own is active. A change of
    table empties gdsfactory's cell cache, so that no cell drawn on the old table is reused.
    """
    path = Path(rules_path or os.environ.get("SAFESIZE_RULES", rule_table.DEFAULT_TABLE)).resolve()
    if _active.get("path") == path:
        return _active["relaxed"]

    relaxed = rule_table.Relaxed(rule_table.load(path))
    pdk = gf.Pdk(name="safesize", layers=LAYERS, cross_sections=cross_sections(relaxed))
    # gdsfactory keeps a PDK of the same name active unless forced
    pdk.activate(force=True)
    if _active:
        gf.clear_cache()
    _active.update(path=path, relaxed=relaxed)
    return relaxed


def relaxed():
    """Relaxed values of the active table, activating the project's own if none is."""
    return _active["relaxed"] if _active else activate()
