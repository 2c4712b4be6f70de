# ----------------------------------------------------------------------------
# shifter.py   placement helpers shared by the level shifters
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from safesize.template import VDDL_WIDTH, VDDL_Y, snap


# ----------------------------------------------------------------------------
# Levels of the shifters' wiring
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tracks:
    contact_y:    float     # centre of the poly contact row
    nmos_li_high: float     # highest li1 of an NMOS column under the contact row
    pmos_li_low:  float     # lowest li1 of a PMOS column over the contact row
    lane_y0:      float     # li1 lane under the PMOS band
    lane_y1:      float
    lane_li_low:  float     # lowest li1 of a PMOS column that a lane passes under
    via_y:        float     # met1 to met2 vias, a spacing clear of the VDDL track
    met2_bus_y:   float     # met2 bus over the PMOS band
    strap_y:      float     # met1 strap over the PMOS band
    bus_y:        float     # met1 bus at the foot of the NMOS band
    column_y:     float     # met1 pad of an NMOS column that climbs to the low met2 track


def tracks(canvas):
    r, lv = canvas.rules, canvas.levels
    contact_y = snap((lv.contact_bottom + lv.contact_top) / 2)
    li_enclosure = (r["ct.1"] + 2 * r["ct.4"] - r["licon.1"]) / 2
    pad_li_half = snap(max(r["ct.4"], (r["li.1"] - r["licon.1"]) / 2, li_enclosure) + r["licon.1"] / 2)
    lane_y0 = snap(contact_y + pad_li_half + r["li.3"])
    lane_y1 = snap(lane_y0 + r["li.1"])

    # Vias to met2 sit just over the VDDL track. The met2 bus runs midway between
    # them and the top of the band, clear of both the track and the VPWR rail,
    # since its coupling loads the node.
    via_y = snap(VDDL_Y + VDDL_WIDTH / 2 + r["m2.2"] + r["via.1a"] / 2 + r["m2.4"])

    # met1 levels: mcon pads stand upright on li1 columns, via pads lie flat
    mcon_half = snap((2 * r["ct.1"] + r["ct.2"]) / 2 + r["m1.5"])
    landing_top = via_y + r["via.1a"] / 2 + r["via.4a"]
    bus_y = snap(lv.met1_low + mcon_half)
    return Tracks(
        contact_y    = contact_y,
        nmos_li_high = snap(lv.contact_bottom - li_enclosure - r["li.3"]),
        pmos_li_low  = snap(lv.contact_top + li_enclosure + r["li.3"]),
        lane_y0      = lane_y0,
        lane_y1      = lane_y1,
        lane_li_low  = snap(lane_y1 + r["li.3"]),
        via_y        = via_y,
        met2_bus_y   = snap((via_y + lv.met1_high) / 2),
        strap_y      = snap(landing_top + r["m1.2"] + mcon_half),
        bus_y        = bus_y,
        column_y     = snap(bus_y + r["m1.1"] / 2 + r["m1.2"] + mcon_half),
    )


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def bar_half(canvas):
    """Half height of a poly contact's pad, which bars and joins in the contact row share,
    so that no notch opens between a pad and the poly beside it."""
    r = canvas.rules
    return snap(r["licon.1"] / 2 + r["licon.8"])


def gate_bar(canvas, gates, y):
    """Carry every gate at its own length to the contact row at y, and join them in a bar."""
    half = bar_half(canvas)
    for gate in gates:
        if y > gate.y1:
            canvas.rect("POLY_DRAWING", gate.x0, gate.y1, gate.x1, y + half)
        else:
            canvas.rect("POLY_DRAWING", gate.x0, y - half, gate.x1, gate.y0)
    if len(gates) > 1:
        canvas.rect("POLY_DRAWING", gates[0].x0, y - half, gates[-1].x1, y + half)


def poly_join(canvas, x0, x1, y):
    """Poly along the contact row from x0 to x1, as tall as a pad."""
    if abs(x1 - x0) > 1e-9:
        half = bar_half(canvas)
        canvas.rect("POLY_DRAWING", x0, y - half, x1, y + half)


def gate_pad(canvas, x, y, reach=None):
    """A poly contact at (x, y), joined along the row to x = reach; returns its li1."""
    _, li1 = canvas.poly_contact(x, y)
    if reach is not None:
        poly_join(canvas, x, reach, y)
    return li1


# ----------------------------------------------------------------------------
# Cuts to the upper layers
# ----------------------------------------------------------------------------

def vddl_drop(canvas, x, y, horizontal=True):
    """From li1 at (x, y) through met1 to the VDDL track."""
    _, met1 = canvas.mcon_pair(x, y, horizontal)
    canvas.via_pair(x, VDDL_Y, horizontal=True)
    canvas.wire("met1", (x, met1.yc), (x, VDDL_Y))


def column_mcon(canvas, column, y):
    """An upright mcon pair on an li1 column at height y, the column's li1 carried to cover it."""
    r = canvas.rules
    half = snap((2 * r["ct.1"] + r["ct.2"]) / 2 + r["ct.4"])
    li_half = snap(max(r["li.1"], r["ct.1"] + 2 * r["ct.4"]) / 2)
    if y - half < column.y0 or y + half > column.y1:
        canvas.rect("LI1_DRAWING", column.xc - li_half, min(column.y0, y - half),
                    column.xc + li_half, max(column.y1, y + half))
    _, met1 = canvas.mcon_pair(column.xc, y, horizontal=False)
    return met1
