# ----------------------------------------------------------------------------
# test_cells.py   outlines, pins and drawing limits of every cell
# ----------------------------------------------------------------------------

import dataclasses
import re

import klayout.db as kdb
import pytest

from safesize import mos
from safesize.canvas import Canvas, PinError, check_pins
from safesize.cells import CELLS, buf_2, inv_1, pair, tie_1
from safesize.layers import LAYERS
from safesize.template import SITE_WIDTH

# Signal pins of each cell
SIGNALS = [(module, name) for module in CELLS.values()
           for name in module.PORTS if name not in ("VGND", "VPWR", "VDDL")]


def read(root, name):
    layout = kdb.Layout()
    layout.read(str(root / "gds" / f"{name}.gds"))
    return layout, layout.cell(name)


def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


@pytest.mark.parametrize("name", sorted(CELLS))
def test_lef_size_equals_the_drawn_outline(built, name):
    root, _ = built
    layout, cell = read(root, name)
    outline = region(layout, cell, LAYERS.AREAID_STANDARDC).bbox().to_dtype(layout.dbu)
    text = (root / "lef" / f"{name}.lef").read_text()
    width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text).groups())
    assert (width, height) == pytest.approx((outline.width(), outline.height()))


@pytest.mark.parametrize("name", sorted(CELLS))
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


# ----------------------------------------------------------------------------
# Drawing limits of the small logic cells
# ----------------------------------------------------------------------------

def test_side_clearance_is_refused_just_inside(relaxed):
    half = relaxed.half("poly.2")
    canvas = Canvas("sides", 4, relaxed)
    canvas.rect("POLY_DRAWING", half, 1.0, 1.0, 1.18)
    pair.fit(canvas)
    canvas.rect("POLY_DRAWING", half - 0.005, 2.0, 1.0, 2.18)
    with pytest.raises(ValueError, match="left side"):
        pair.fit(canvas)


def test_fit_takes_one_more_site_just_past_a_site_edge(relaxed):
    half = relaxed.half("li.3")
    for right, sites in ((2 * SITE_WIDTH - half, 2), (2 * SITE_WIDTH - half + 0.005, 3)):
        canvas = Canvas("sides", 10, relaxed)
        canvas.rect("LI1_DRAWING", 0.5, 1.0, right, 1.2)
        pair.fit(canvas)
        assert canvas.sites == sites


def test_nmos_under_the_pads_is_refused_just_past_its_height(relaxed):
    inv_1.build(relaxed, {"MN": ("nfet_01v8", 1.315, 0.18, 1)})
    with pytest.raises(mos.DeviceError, match="does not fit under the gate pads"):
        inv_1.build(relaxed, {"MN": ("nfet_01v8", 1.32, 0.18, 1)})


@pytest.mark.parametrize("module, sizes", [
    (inv_1, {"MN": ("nfet_01v8", 0.74, 0.18, 2)}),
    (tie_1, {"MN": ("nfet_01v8", 0.74, 0.18, 2)}),
    (buf_2, {"MN2": ("nfet_01v8", 0.74, 0.18, 3)}),
    (inv_1, {"MP": ("pfet_01v8_hvt", 0.92, 0.25, 1)}),
], ids=["inv_1-fingers", "tie_1-fingers", "buf_2-fingers", "inv_1-lengths"])
def test_sizes_the_generator_can_not_draw_are_refused(relaxed, module, sizes):
    with pytest.raises(mos.DeviceError):
        module.build(relaxed, sizes)
