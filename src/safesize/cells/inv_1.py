# ----------------------------------------------------------------------------
# inv_1.py   inverter on VPWR, Y = !A
# ----------------------------------------------------------------------------

import gdsfactory as gf

from safesize import mos, pdk
from safesize.canvas import Canvas
from safesize.cells import pair
from safesize.template import CELL_HEIGHT, MAX_SITES, SITE_WIDTH, snap

NAME       = "inv_1"
PORTS      = ["A", "VGND", "VPWR", "Y"]
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}
LEF_CLASS  = "CORE"
KIT        = "sky130_fd_sc_hd__inv_1"

# ----------------------------------------------------------------------------
# Device sizes: model, finger width, length, fingers
# ----------------------------------------------------------------------------

SIZES = {
    "MN": ("nfet_01v8",     0.74,  0.18, 1),
    "MP": ("pfet_01v8_hvt", 0.92,  0.18, 1),
}


def build(relaxed, sizes=None):
    sizes = dict(SIZES, **(sizes or {}))
    if sizes["MN"][3] != 1:
        raise mos.DeviceError(f"{NAME} draws its devices with one finger")
    canvas = Canvas(NAME, MAX_SITES, relaxed)
    r, lv = canvas.rules, canvas.levels
    pad = pair.pad_size(r, horizontal=False)
    pad_y = pair.upper_y(r, lv)
    nmos_top, nmos_li_high = pair.below(canvas, pad_y, horizontal=False)
    pmos_li_low = pair.above(canvas, pad_y, horizontal=False)

    # The A pad sits one site left of the drain, over the source, so that
    # the drain crosses the band beside it in li1.
    drain_reach = pair.reach(r, sizes["MN"], 1)
    drain_x = pair.site_centre(max(r.half("difftap.3") + drain_reach,
                                   r.half("npc.2") + pad["npc"][0] + SITE_WIDTH))
    a_x = snap(drain_x - SITE_WIDTH)
    if a_x + pad["li1"][0] + r["li.3"] > drain_x - r["li.1"] / 2 + 1e-9:
        raise mos.DeviceError(f"{NAME}: the A pad does not clear the drain")

    mn, mp = pair.stage(canvas, sizes["MN"], sizes["MP"], snap(drain_x - drain_reach),
                        nmos_top, nmos_li_high, pmos_li_low)
    pair.gate_lines(canvas, mn, mp)
    a_pad = pair.gate_pad(canvas, mn.gates[0], a_x, pad_y, horizontal=False)
    canvas.signal_pin("A", a_pad)

    # sources to the rails, drains joined across the band
    pair.strap(canvas, mn.columns[0], 0.0)
    pair.strap(canvas, mp.columns[0], CELL_HEIGHT)
    pair.join(canvas, mn.columns[1], mp.columns[1])
    canvas.signal_pin("Y", mn.columns[1])

    pair.fit(canvas)
    canvas.rails()
    return canvas


@gf.cell(set_name=False)
def inv_1(sizes: dict | None = None) -> gf.Component:
    """inv_1 as a gdsfactory Component; sizes replace entries of SIZES."""
    return build(pdk.relaxed(), sizes).component(sizes)
