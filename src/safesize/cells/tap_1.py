# ----------------------------------------------------------------------------
# tap_1.py   n-well and substrate tie cell
# ----------------------------------------------------------------------------

from safesize.canvas import Canvas
from safesize.template import CELL_HEIGHT

NAME      = "tap_1"
PORTS     = ["VGND", "VPWR"]
LEF_CLASS = "CORE WELLTAP"

# Two sites give each rail two mcons, so the ties keep two cuts to metal.
SITES     = 2


def build(relaxed):
    canvas = Canvas(NAME, SITES, relaxed)
    r, lv = canvas.rules, canvas.levels
    canvas.rails()
    width = canvas.width
    clear = r.half("nsd.2")

    # p+ tap to VGND in the substrate band
    ptap = canvas.tie(width / 2, clear + r["psd.5a"], 0.0)
    psdm_top = max(ptap.y1 + r["psd.5a"], clear + r["psd.1"])

    # n+ tap to VPWR, its implant a full spacing above the row's nsdm
    nsdm_bottom = lv.implant_y + r["nsd.2"]
    ntap = canvas.tie(width / 2, nsdm_bottom + r["nsd.5a"], CELL_HEIGHT)
    if ntap.y1 + r["nsd.5a"] > CELL_HEIGHT - clear:
        raise ValueError(f"{NAME}: the n+ tap does not fit under its implant clearance")

    # Swapped implants keep half their spacing from the top and bottom edges,
    # so taps in the rows above and below never touch corner to corner.
    canvas.implant(None, 0, 0, width, clear)
    canvas.implant("PSDM_DRAWING", 0, clear, width, psdm_top)
    canvas.implant("NSDM_DRAWING", 0, nsdm_bottom, width, CELL_HEIGHT - clear)
    canvas.implant(None, 0, CELL_HEIGHT - clear, width, CELL_HEIGHT)
    return canvas
