# ----------------------------------------------------------------------------
# test_pictures.py   cell pictures drawn with the KLayout module
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest
from PIL import Image

from safesize import pictures
from safesize.layers import LAYERS

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# Rectangles of a small test cell in um, one per layer
RECTANGLES = {
    "AREAID_STANDARDC": (0.0,  0.0,  4.6,  4.08),
    "DIFF_DRAWING":     (0.5,  0.5,  4.1,  1.5),
    "POLY_DRAWING":     (2.2,  0.2,  2.4,  3.0),
    "LICON1_DRAWING":   (0.9,  0.9,  1.07, 1.07),
    "LI1_DRAWING":      (0.8,  0.8,  1.2,  3.6),
    "MCON_DRAWING":     (0.9,  3.2,  1.07, 3.37),
    "MET1_DRAWING":     (0.0,  3.1,  4.6,  3.5),
    "MET1_PIN":         (0.0,  3.1,  4.6,  3.5),
}
LICON_CENTRE = (0.985, 0.985)


def write_cell(path, rectangles=RECTANGLES, extra=None):
    """A one-cell GDS of the given rectangles, with a label on the met1 pin."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("test_cell")
    for name, (x0, y0, x1, y1) in rectangles.items():
        cell.shapes(layout.layer(*getattr(LAYERS, name))).insert(kdb.DBox(x0, y0, x1, y1))
    cell.shapes(layout.layer(*LAYERS.MET1_LABEL)).insert(kdb.DText("VPWR", 2.3, 3.3))
    if extra:
        cell.shapes(layout.layer(*extra)).insert(kdb.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

def test_picture_is_a_png_under_the_limit(tmp_path):
    png = tmp_path / "out" / "test_cell.png"
    size = pictures.draw(write_cell(tmp_path / "test_cell.gds"), png)
    assert png.read_bytes()[:8] == PNG_SIGNATURE
    assert size == png.stat().st_size < pictures.LIMIT


def test_contact_is_drawn_in_its_colour(tmp_path):
    # The label lies inside the cell, so the picture is the cell and its margin.
    png = tmp_path / "test_cell.png"
    pictures.draw(write_cell(tmp_path / "test_cell.gds"), png)
    image = Image.open(png).convert("RGB")
    x = round((LICON_CENTRE[0] + pictures.MARGIN) * pictures.SCALE)
    y = round((4.08 + pictures.MARGIN - LICON_CENTRE[1]) * pictures.SCALE)
    fill = pictures.STYLE["LICON1_DRAWING"].fill
    assert image.getpixel((x, y)) == tuple(int(fill[k:k + 2], 16) for k in (1, 3, 5))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(pictures.PictureError, match="no GDS"):
        pictures.draw(tmp_path / "none.gds", tmp_path / "none.png")
    assert pictures.main(["--gds", str(tmp_path), "--out", str(tmp_path), "none"]) == 1


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(pictures.PictureError, match="unreadable"):
        pictures.draw(gds, tmp_path / "garbled.png")
    assert not (tmp_path / "garbled.png").exists()


def test_picture_over_the_limit_fails(tmp_path):
    png = tmp_path / "test_cell.png"
    with pytest.raises(pictures.PictureError, match="over 1000"):
        pictures.draw(write_cell(tmp_path / "test_cell.gds"), png, limit=1000)
    assert not png.exists()


def test_layer_without_style_fails(tmp_path):
    gds = write_cell(tmp_path / "test_cell.gds", extra=(70, 20))
    with pytest.raises(pictures.PictureError, match="70/20 has no style"):
        pictures.draw(gds, tmp_path / "test_cell.png")


def test_command_line_draws_every_gds(tmp_path):
    folder, out = tmp_path / "gds", tmp_path / "out"
    folder.mkdir()
    write_cell(folder / "test_cell.gds")
    assert pictures.main(["--gds", str(folder), "--out", str(out)]) == 0
    assert (out / "test_cell.png").is_file()


def test_command_line_fails_on_a_folder_without_gds(tmp_path):
    assert pictures.main(["--gds", str(tmp_path), "--out", str(tmp_path / "out")]) == 1


# ----------------------------------------------------------------------------
# Style table
# ----------------------------------------------------------------------------

def test_style_names_only_kit_layers():
    assert set(pictures.STYLE) <= {layer.name for layer in LAYERS}


def test_every_kit_layer_has_a_style():
    assert {layer.name for layer in LAYERS} <= set(pictures.STYLE)


def test_style_stipples_are_defined():
    for name, style in pictures.STYLE.items():
        assert style.stipple in pictures.STIPPLES, name
        assert all(len(row) == 8 for row in pictures.STIPPLES[style.stipple])
