# ----------------------------------------------------------------------------
# pair.py   NMOS and PMOS stages of the small logic cells
# ----------------------------------------------------------------------------

import math

from safesize import mos
from safesize.canvas import Canvas
from safesize.template import CELL_HEIGHT, SITE_WIDTH, snap

# Spacing rule whose half each layer keeps from a cell side
EDGE_RULES = {
    "DIFF_DRAWING":   "difftap.3",
    "TAP_DRAWING":    "difftap.3",
    "POLY_DRAWING":   "poly.2",
    "LICON1_DRAWING": "licon.2",
    "NPC_DRAWING":    "npc.2",
    "LI1_DRAWING":    "li.3",
    "MCON_DRAWING":   "ct.2",
    "MET1_DRAWING":   "m1.2",
    "VIA_DRAWING":    "via.2",
    "MET2_DRAWING":   "m2.2",
    "HVTP_DRAWING":   "hvtp.2",
    "LVTN_DRAWING":   "lvtn.2",
}


# ----------------------------------------------------------------------------
# Gate pads between the diffusions
# ----------------------------------------------------------------------------

def pad_size(relaxed, horizontal):
    """Half extents (x, y) of a poly contact's cuts, li1, poly and npc.

    The pad is drawn on a scratch canvas, so that the sizes follow
    Canvas.poly_contact exactly.
    """
    scratch = Canvas("pad", 1, relaxed)
    poly, li1 = scratch.poly_contact(0.0, 0.0, horizontal)
    cuts = scratch.shapes["LICON1_DRAWING"]
    npc, = scratch.shapes["NPC_DRAWING"]
    return {
        "cut":  (max(box.x1 for box in cuts), max(box.y1 for box in cuts)),
        "li1":  (li1.x1, li1.y1),
        "poly": (poly.x1, poly.y1),
        "npc":  (npc.x1, npc.y1),
    }


def upper_y(relaxed, levels):
    """Centre of a vertical pad whose top licon keeps licon.9 from the row's psdm."""
    return snap(levels.implant_y - relaxed["licon.9"] - pad_size(relaxed, False)["cut"][1])


def lower_y(relaxed, levels):
    """Centre of a horizontal pad a poly spacing under the upper pad."""
    upper = upper_y(relaxed, levels) - pad_size(relaxed, False)["poly"][1]
    return snap(upper - relaxed["poly.2"] - pad_size(relaxed, True)["poly"][1])


def below(canvas, y, horizontal):
    """Top of an NMOS diffusion under a pad centred at y, and the li1 bound of its columns."""
    r, lv = canvas.rules, canvas.levels
    size = pad_size(r, horizontal)
    li_high = snap(y - size["li1"][1] - r["li.3"])
    top = min(lv.ndiff_top,
              y - size["cut"][1] - r["licon.14"],
              y - size["npc"][1] - r["npc.4"],
              li_high - r["li.5"] + r["licon.5c"])
    return snap(top), li_high


def above(canvas, y, horizontal):
    """Lowest li1 of a PMOS column over a pad centred at y."""
    return snap(y + pad_size(canvas.rules, horizontal)["li1"][1] + canvas.rules["li.3"])


def gate_pad(canvas, gate, x, y, horizontal):
    """A poly contact at (x, y), joined in poly to the gate line at the pad's height."""
    _, li1 = canvas.poly_contact(x, y, horizontal)
    canvas.wire("poly", (x, y), (gate.xc, y))
    return li1


def extend(canvas, gate, y):
    """Carry a gate at its own length to a poly wire at height y."""
    half = canvas.rules["poly.1a"] / 2
    if y > gate.y1:
        return canvas.rect("POLY_DRAWING", gate.x0, gate.y1, gate.x1, y + half)
    return canvas.rect("POLY_DRAWING", gate.x0, y - half, gate.x1, gate.y0)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def reach(relaxed, size, column):
    """Distance from a diffusion's left edge to the centre of its column of that index."""
    _, w, l, _ = size
    width = mos.column_width(relaxed, mos.stacks(relaxed, w))
    return snap(width / 2 + column * (l + width))


def stage(canvas, nmos_size, pmos_size, x, nmos_top, nmos_li_high, pmos_li_low):
    """An NMOS under a PMOS, both from x, with their gates in line."""
    r, lv = canvas.rules, canvas.levels
    model_n, w_n, l_n, nf_n = nmos_size
    model_p, w_p, l_p, nf_p = pmos_size
    if (l_n, nf_n, reach(r, nmos_size, 1)) != (l_p, nf_p, reach(r, pmos_size, 1)):
        raise mos.DeviceError(f"{model_n} and {model_p} must share one length, finger count and pitch")

    y_n = snap(nmos_top - w_n)
    if y_n < lv.ndiff_bottom - 1e-9:
        raise mos.DeviceError(f"{model_n}: a {w_n} um finger does not fit under the gate pads")
    nmos = mos.draw(canvas, model_n, x, y_n, w_n, l_n, nf_n, li_low=lv.li_low, li_high=nmos_li_high)
    pmos = mos.draw(canvas, model_p, x, lv.pdiff_bottom, w_p, l_p, nf_p, li_low=pmos_li_low, li_high=lv.li_high)
    return nmos, pmos


def gate_lines(canvas, nmos, pmos):
    """Join each NMOS gate to the PMOS gate above it across the band."""
    for lower, upper in zip(nmos.gates, pmos.gates):
        canvas.rect("POLY_DRAWING", lower.x0, lower.y1, lower.x1, upper.y0)


def strap(canvas, column, rail_y):
    """Carry a source column to the li1 under its rail."""
    canvas.wire("li1", (column.xc, column.yc), (column.xc, rail_y))


def join(canvas, lower, upper):
    """Join an NMOS drain column to the PMOS drain column above it."""
    canvas.wire("li1", (lower.xc, lower.yc), (upper.xc, upper.yc))


# ----------------------------------------------------------------------------
# Inverter at the input edge
# ----------------------------------------------------------------------------

def bands(canvas):
    """Centre of the stacked gate pads, with the NMOS top and li1 bounds that they leave."""
    r, lv = canvas.rules, canvas.levels
    pad_y = upper_y(r, lv)
    nmos_top, nmos_li_high = below(canvas, pad_y, horizontal=False)
    return pad_y, nmos_top, nmos_li_high, above(canvas, pad_y, horizontal=False)


def drain_site(canvas, size):
    """Site centre of the first drain, one site right of a stacked pad at the input edge."""
    r = canvas.rules
    pad = pad_size(r, horizontal=False)
    return site_centre(max(r.half("difftap.3") + reach(r, size, 1),
                           r.half("npc.2") + pad["npc"][0] + SITE_WIDTH))


def inverter(canvas, nmos_size, pmos_size, pin):
    """An inverter at the input edge with its input pad as the pin; returns (nmos, pmos)."""
    r = canvas.rules
    pad = pad_size(r, horizontal=False)
    pad_y, nmos_top, nmos_li_high, pmos_li_low = bands(canvas)

    # The input pad sits one site left of the drain, over the source, so that
    # the drain crosses the band beside it in li1.
    drain_x = drain_site(canvas, nmos_size)
    pad_x = snap(drain_x - SITE_WIDTH)
    if pad_x + pad["li1"][0] + r["li.3"] > drain_x - r["li.1"] / 2 + 1e-9:
        raise mos.DeviceError(f"{canvas.name}: the {pin} pad does not clear the drain")

    nmos, pmos = stage(canvas, nmos_size, pmos_size, snap(drain_x - reach(r, nmos_size, 1)),
                       nmos_top, nmos_li_high, pmos_li_low)
    gate_lines(canvas, nmos, pmos)
    canvas.signal_pin(pin, gate_pad(canvas, nmos.gates[0], pad_x, pad_y, horizontal=False))

    # sources to the rails, drains joined across the band
    strap(canvas, nmos.columns[0], 0.0)
    strap(canvas, pmos.columns[0], CELL_HEIGHT)
    join(canvas, nmos.columns[1], pmos.columns[1])
    return nmos, pmos


# ----------------------------------------------------------------------------
# Sites
# ----------------------------------------------------------------------------

def site_centre(x):
    """The first site centre at or right of x."""
    return snap(SITE_WIDTH / 2 + SITE_WIDTH * math.ceil((x - SITE_WIDTH / 2) / SITE_WIDTH - 1e-6))


def fit(canvas):
    """Resize to the fewest sites that keep every shape half its spacing from both sides."""
    r = canvas.rules
    right = 0.0
    for layer, boxes in canvas.shapes.items():
        half = r.half(EDGE_RULES[layer])
        for box in boxes:
            if box.x0 < half - 1e-9:
                raise ValueError(f"{canvas.name}: {layer} at x = {box.x0:.3f} um is within {half} um "
                                 f"of the left side")
            right = max(right, box.x1 + half)
    canvas.resize(math.ceil(right / SITE_WIDTH - 1e-6))
