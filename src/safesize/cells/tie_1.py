# ----------------------------------------------------------------------------
# tie_1.py   tie-high and tie-low outputs, HI = 1 and LO = 0
# ----------------------------------------------------------------------------

import gdsfactory as gf

from safesize import mos, pdk
from safesize.canvas import Canvas
from safesize.cells import pair
from safesize.template import CELL_HEIGHT, MAX_SITES, SITE_WIDTH, snap

NAME       = "tie_1"
PORTS      = ["HI", "LO", "VGND", "VPWR"]
DIRECTIONS = {"HI": "OUTPUT", "LO": "OUTPUT"}
LEF_CLASS  = "CORE"
KIT        = "sky130_fd_sc_hd__conb_1"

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

    # The LO pad (PMOS gate) is vertical under the PMOS, and the HI pad
    # (NMOS gate) horizontal under it, so the two gate lines never meet.
    lo_size = pair.pad_size(r, horizontal=False)
    hi_size = pair.pad_size(r, horizontal=True)
    lo_y = pair.upper_y(r, lv)
    hi_y = pair.lower_y(r, lv)
    nmos_top, nmos_li_high = pair.below(canvas, hi_y, horizontal=True)
    pmos_li_low = pair.above(canvas, lo_y, horizontal=False)

    # ------------------------------------------------------------------------
    # Devices: NMOS drain (LO) on the left, PMOS drain (HI) on the right
    # ------------------------------------------------------------------------

    # The LO pad sits one site left of the HI drain, where it meets the LO
    # drain's li1 that rises on the left.
    hi_x = pair.drain_site(canvas, sizes["MP"])
    lo_x = snap(hi_x - SITE_WIDTH)
    mn, mp = pair.stage(canvas, sizes["MN"], sizes["MP"], snap(hi_x - pair.reach(r, sizes["MP"], 1)),
                        nmos_top, nmos_li_high, pmos_li_low)
    lo_drain, ground = mn.columns
    power, hi_drain = mp.columns
    pair.strap(canvas, ground, 0.0)
    pair.strap(canvas, power, CELL_HEIGHT)

    # ------------------------------------------------------------------------
    # Cross-coupled gates
    # ------------------------------------------------------------------------

    # LO: the PMOS gate down to the LO pad, the LO drain up into it
    pair.extend(canvas, mp.gates[0], lo_y)
    lo_pad = pair.gate_pad(canvas, mp.gates[0], lo_x, lo_y, horizontal=False)
    canvas.wire("li1", (lo_drain.xc, lo_drain.yc), (lo_drain.xc, lo_y))
    if lo_pad.x1 + r["li.3"] > hi_drain.xc - r["li.1"] / 2 + 1e-9:
        raise mos.DeviceError(f"{NAME}: the LO pad does not clear the HI wire")

    # HI: the NMOS gate up to the HI pad, which reaches right past the HI
    # drain, and the HI drain down into it
    hi_pad_x = snap(lo_drain.xc + r["li.1"] / 2 + r["li.3"] + hi_size["li1"][0])
    pair.extend(canvas, mn.gates[0], hi_y)
    hi_pad = pair.gate_pad(canvas, mn.gates[0], hi_pad_x, hi_y, horizontal=True)
    if hi_pad.x1 < hi_drain.xc + r["li.1"] / 2 - 1e-9:
        raise mos.DeviceError(f"{NAME}: the HI pad does not reach the HI drain")
    canvas.wire("li1", (hi_drain.xc, hi_y), (hi_drain.xc, hi_drain.yc))

    # The two pads' npc would face corner to corner closer than npc.2, which
    # closing along x and y does not mend, so one npc covers both.
    npc = canvas.shapes["NPC_DRAWING"]
    canvas.rect("NPC_DRAWING", min(box.x0 for box in npc), min(box.y0 for box in npc),
                max(box.x1 for box in npc), max(box.y1 for box in npc))

    canvas.signal_pin("HI", hi_drain)
    canvas.signal_pin("LO", lo_pad)

    pair.fit(canvas)
    canvas.rails()
    return canvas


@gf.cell(set_name=False)
def tie_1(sizes: dict | None = None) -> gf.Component:
    """tie_1 as a gdsfactory Component; sizes replace entries of SIZES."""
    return build(pdk.relaxed(), sizes).component(sizes)
