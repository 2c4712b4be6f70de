# ----------------------------------------------------------------------------
# test_support_cells.py   outlines and pins of inv_1, buf_2, tie_1, fill_1
# ----------------------------------------------------------------------------

import dataclasses
import re

import klayout.db as kdb
import pytest

from safesize.canvas import PinError, check_pins
from safesize.cells import buf_2, inv_1, tie_1
from safesize.layers import LAYERS
from safesize.template import SITE_WIDTH

SUPPORT = ["inv_1", "buf_2", "tie_1", "fill_1"]

# Signal pins of each cell with devices
SIGNALS = [(module, name) for module in (inv_1, buf_2, tie_1)
           for name in module.PORTS if name not in ("VGND", "VPWR")]


def read(root, name):
    layout = kdb.Layout()
    layout.read(str(root / "gds" / f"{name}.gds"))
    return layout, layout.cell(name)


def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.mark.parametrize("name", SUPPORT)
def test_lef_size_equals_the_drawn_outline(built, name):
    root, _ = built
    layout, cell = read(root, name)
    outline = region(layout, cell, LAYERS.AREAID_STANDARDC).bbox().to_dtype(layout.dbu)
    text = (root / "lef" / f"{name}.lef").read_text()
    width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text).groups())
    assert (width, height) == pytest.approx((outline.width(), outline.height()))


@pytest.mark.parametrize("name", SUPPORT)
def test_signal_pins_sit_on_site_centres(built, name):
    root, _ = built
    layout, cell = read(root, name)
    for polygon in region(layout, cell, LAYERS.LI1_PIN).each():
        centre = polygon.bbox().to_dtype(layout.dbu).center().x
        sites = (centre - SITE_WIDTH / 2) / SITE_WIDTH
        assert sites == pytest.approx(round(sites), abs=1e-6)


@pytest.mark.parametrize("offset", [0.005, -0.005])
@pytest.mark.parametrize("module, name", SIGNALS, ids=[f"{m.NAME}-{n}" for m, n in SIGNALS])
def test_pin_off_its_site_centre_is_refused(relaxed, module, name, offset):
    canvas = module.build(relaxed)
    check_pins(canvas.name, canvas.pins, canvas.width)
    moved = []
    for pin in canvas.pins:
        if pin.name == name:
            box = dataclasses.replace(pin.box, x0=pin.box.x0 + offset, x1=pin.box.x1 + offset)
            pin = dataclasses.replace(pin, box=box)
        moved.append(pin)
    with pytest.raises(PinError, match=f"pin {name} "):
        check_pins(canvas.name, moved, canvas.width)


def test_filler_has_no_li1_and_no_mcon(built):
    root, _ = built
    layout, cell = read(root, "fill_1")
    assert region(layout, cell, LAYERS.LI1_DRAWING).is_empty()
    assert region(layout, cell, LAYERS.MCON_DRAWING).is_empty()
