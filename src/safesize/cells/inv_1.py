# ----------------------------------------------------------------------------
# inv_1.py   inverter on VPWR, Y = !A
# ----------------------------------------------------------------------------

import gdsfactory as gf

from safesize import mos, pdk
from safesize.canvas import Canvas
from safesize.cells import pair
from safesize.template import MAX_SITES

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
    mn, _ = pair.inverter(canvas, sizes["MN"], sizes["MP"], "A")
    canvas.signal_pin("Y", mn.columns[1])

    pair.fit(canvas)
    canvas.rails()
    return canvas


@gf.cell(set_name=False)
def inv_1(sizes: dict | None = None) -> gf.Component:
    """inv_1 as a gdsfactory Component; sizes replace entries of SIZES."""
    return build(pdk.relaxed(), sizes).component(sizes)
