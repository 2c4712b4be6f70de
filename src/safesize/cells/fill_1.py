# ----------------------------------------------------------------------------
# fill_1.py   one-site filler with rails, wells and implants
# ----------------------------------------------------------------------------

import gdsfactory as gf

from safesize import pdk
from safesize.canvas import Canvas

NAME      = "fill_1"
PORTS     = ["VGND", "VPWR"]
LEF_CLASS = "CORE SPACER"
KIT       = "sky130_fd_sc_hd__fill_1"

SITES     = 1


def build(relaxed):
    # One site has room for one mcon a rail, so the rails are met1 alone.
    canvas = Canvas(NAME, SITES, relaxed)
    canvas.rails(contacts=False)
    return canvas


@gf.cell(set_name=False)
def fill_1() -> gf.Component:
    """fill_1 as a gdsfactory Component, with a port on each rail."""
    return build(pdk.relaxed()).component()
