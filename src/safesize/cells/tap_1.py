# ----------------------------------------------------------------------------
# tap_1.py   n-well and substrate tie cell
# ----------------------------------------------------------------------------

import gdsfactory as gf

from safesize import pdk
from safesize.canvas import Canvas
from safesize.template import CELL_HEIGHT, snap

NAME      = "tap_1"
PORTS     = ["VGND", "VPWR"]
LEF_CLASS = "CORE WELLTAP"
KIT       = "sky130_fd_sc_hd__tapvpwrvgnd_1"

# Two sites give each rail two mcons, so the ties keep two cuts to metal.
SITES     = 2


def build(relaxed):
    canvas = Canvas(NAME, SITES, relaxed)
    r, lv = canvas.rules, canvas.levels
    canvas.rails()
    width = canvas.width

    # The p+ tap's psdm patch keeps the template nsdm along the bottom edge and a
    # full spacing under the row's psdm, and the n+ tap's nsdm joins the row's
    # nsdm and keeps the template psdm along the top edge. No patch then meets
    # one of its own kind at a corner, beside, above or below.
    psdm_y0 = r["nsd.1"]
    psdm_y1 = snap(lv.implant_y - r["psd.2"])
    nsdm_y1 = snap(CELL_HEIGHT - r["psd.1"])
    canvas.implant("PSDM_DRAWING", 0, psdm_y0, width, psdm_y1)
    canvas.implant("NSDM_DRAWING", 0, lv.implant_y, width, nsdm_y1)

    # p+ tap to VGND and n+ tap to VPWR, each inside its patch
    ptap = canvas.tie(width / 2, psdm_y0 + r["psd.5a"], 0.0)
    ntap = canvas.tie(width / 2, lv.pdiff_bottom, CELL_HEIGHT)
    if ptap.y1 + r["psd.5a"] > psdm_y1 or ntap.y1 + r["nsd.5a"] > nsdm_y1:
        raise ValueError(f"{NAME}: a tap does not fit inside its implant patch")
    return canvas


@gf.cell(set_name=False)
def tap_1() -> gf.Component:
    """tap_1 as a gdsfactory Component, with a port on each rail."""
    return build(pdk.relaxed()).component()
