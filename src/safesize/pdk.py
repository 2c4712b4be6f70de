# ----------------------------------------------------------------------------
# pdk.py   gdsfactory PDK with the project's cross-sections
# ----------------------------------------------------------------------------

import functools

import gdsfactory as gf

from safesize import rules as rule_table
from safesize.layers import LAYERS

# Wire layer and the rule that sets its width
WIRES = {
    "poly": (LAYERS.POLY_DRAWING, "poly.1a"),
    "li1":  (LAYERS.LI1_DRAWING, "li.1"),
    "met1": (LAYERS.MET1_DRAWING, "m1.1"),
    "met2": (LAYERS.MET2_DRAWING, "m2.1"),
}


def cross_sections(relaxed):
    """One cross-section per routing layer, at its relaxed width."""
    sections = {}
    for name, (layer, rule) in WIRES.items():
        sections[name] = functools.partial(
            gf.cross_section.cross_section, layer=layer, width=relaxed[rule], port_names=("e1", "e2"))
    return sections


@functools.cache
def activate(rules_path=None):
    """Activate the project's PDK before any drawing.

    The machine sets PDK=sky130A for the kit's tools, and gdsfactory then tries to import a
    module of that name on the first polygon unless a PDK of its own is active.
    """
    relaxed = rule_table.Relaxed(rule_table.load(rules_path))
    pdk = gf.Pdk(name="safesize", layers=LAYERS, cross_sections=cross_sections(relaxed))
    pdk.activate()
    return relaxed
