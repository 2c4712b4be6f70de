# ----------------------------------------------------------------------------
# buf_2.py   two-stage buffer on VPWR, X = A
# ----------------------------------------------------------------------------

import gdsfactory as gf

from safesize import mos, pdk
from safesize.canvas import Canvas
from safesize.cells import pair
from safesize.template import CELL_HEIGHT, MAX_SITES, snap

NAME       = "buf_2"
PORTS      = ["A", "VGND", "VPWR", "X"]
DIRECTIONS = {"A": "INPUT", "X": "OUTPUT"}
LEF_CLASS  = "CORE"
KIT        = "sky130_fd_sc_hd__buf_2"

# ----------------------------------------------------------------------------
# Device sizes: model, finger width, length, fingers
# ----------------------------------------------------------------------------

SIZES = {
    "MN1": ("nfet_01v8",     0.74,  0.18, 1),
    "MP1": ("pfet_01v8_hvt", 0.92,  0.18, 1),
    "MN2": ("nfet_01v8",     0.74,  0.18, 2),
    "MP2": ("pfet_01v8_hvt", 0.92,  0.18, 2),
}


def build(relaxed, sizes=None):
    sizes = dict(SIZES, **(sizes or {}))
    if (sizes["MN1"][3], sizes["MN2"][3]) != (1, 2):
        raise mos.DeviceError(f"{NAME} draws its first stage with one finger and its second with two")
    canvas = Canvas(NAME, MAX_SITES, relaxed)
    r = canvas.rules
    pad = pair.pad_size(r, horizontal=False)
    pad_y, nmos_top, nmos_li_high, pmos_li_low = pair.bands(canvas)

    # first stage, A to AB, as in inv_1
    mn1, mp1 = pair.inverter(canvas, sizes["MN1"], sizes["MP1"], "A")
    ab_x = mn1.columns[1].xc

    # ------------------------------------------------------------------------
    # Second stage: AB to X, sources outside, X in the middle
    # ------------------------------------------------------------------------

    stage_x = snap(max(mn1.diff.x1, mp1.diff.x1) + r["difftap.3"])
    mn2, mp2 = pair.stage(canvas, sizes["MN2"], sizes["MP2"], stage_x, nmos_top, nmos_li_high, pmos_li_low)
    pair.gate_lines(canvas, mn2, mp2)
    for column in mn2.columns[0::2]:
        pair.strap(canvas, column, 0.0)
    for column in mp2.columns[0::2]:
        pair.strap(canvas, column, CELL_HEIGHT)
    x_drain = mn2.columns[1]
    pair.join(canvas, x_drain, mp2.columns[1])

    # The AB pad sits as close to the X drain as li1 spacing allows, and its
    # poly wire runs on under X to join the second gate.
    x_wire = snap(x_drain.xc - r["li.1"] / 2)
    pad_x = snap(x_wire - r["li.3"] - pad["li1"][0])
    if pad_x - pad["poly"][0] - r["poly.2"] < mn1.gates[0].x1 - 1e-9:
        raise mos.DeviceError(f"{NAME}: the AB pad comes within poly spacing of the A gate")
    pair.gate_pad(canvas, mn2.gates[-1], pad_x, pad_y, horizontal=False)
    canvas.wire("li1", (ab_x, pad_y), (pad_x, pad_y))

    # ------------------------------------------------------------------------
    # X pin: the drain itself on a site centre, else a landing in the band
    # ------------------------------------------------------------------------

    pin_x = pair.site_centre(x_drain.xc)
    if pin_x == x_drain.xc:
        canvas.signal_pin("X", x_drain)
    else:
        # The landing reaches back to the X drain and no further, since the AB
        # pad lies a li1 spacing beyond. It must take two mcons side by side.
        half = snap(pin_x - x_wire)
        if half < (2 * r["ct.1"] + r["ct.2"]) / 2 + r["ct.4"] - 1e-9:
            raise mos.DeviceError(f"{NAME}: the X landing has no room for two mcons")
        height = snap(r["ct.1"] / 2 + r["ct.4"])
        landing = canvas.rect("LI1_DRAWING", pin_x - half, pad_y - height, pin_x + half, pad_y + height)
        canvas.signal_pin("X", landing)

    pair.fit(canvas)
    canvas.rails()
    return canvas


@gf.cell(set_name=False)
def buf_2(sizes: dict | None = None) -> gf.Component:
    """buf_2 as a gdsfactory Component; sizes replace entries of SIZES."""
    return build(pdk.relaxed(), sizes).component(sizes)
