# ----------------------------------------------------------------------------
# test_pictures.py   cell and block pictures drawn with the KLayout module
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

# A strap cell of met2, met3 and a via2, placed twice in the test block beside the test cell
STRAP = {
    "MET2_DRAWING":     (0.0,  0.0,  1.0,  3.0),
    "MET3_DRAWING":     (0.0,  1.2,  1.0,  1.8),
    "VIA2_DRAWING":     (0.4,  1.4,  0.6,  1.6),
}
STRAP_ORIGINS = ((5.0, 0.5), (6.5, 0.5))
VIA2_CENTRE   = (7.0, 2.0)                 # in the second strap
BLOCK_BOX     = (0.0, 0.0, 7.5, 4.08)


def fill_cell(layout, name, rectangles, extra=None):
    """A cell of the given rectangles, and a unit square on the extra layer."""
    cell = layout.create_cell(name)
    for layer, (x0, y0, x1, y1) in rectangles.items():
        cell.shapes(layout.layer(*getattr(LAYERS, layer))).insert(kdb.DBox(x0, y0, x1, y1))
    if extra:
        cell.shapes(layout.layer(*extra)).insert(kdb.DBox(0, 0, 1, 1))
    return cell


def write_cell(path, rectangles=RECTANGLES, extra=None):
    """A one-cell GDS of the given rectangles, with a label on the met1 pin."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = fill_cell(layout, "test_cell", rectangles, extra)
    cell.shapes(layout.layer(*LAYERS.MET1_LABEL)).insert(kdb.DText("VPWR", 2.3, 3.3))
    layout.write(str(path))
    return path


def write_block(path, extra=None):
    """A GDS of the test cell and two straps placed in test_block, with a met3 pin at the top."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("test_block")
    cell = fill_cell(layout, "test_cell", RECTANGLES)
    cell.shapes(layout.layer(*LAYERS.MET1_LABEL)).insert(kdb.DText("VPWR", 2.3, 3.3))
    strap = fill_cell(layout, "test_strap", STRAP, extra)
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans()))
    for x, y in STRAP_ORIGINS:
        top.insert(kdb.DCellInstArray(strap.cell_index(), kdb.DTrans(x, y)))

    # Top-level met3 pin and its label
    for layer in (LAYERS.MET3_DRAWING, LAYERS.MET3_PIN):
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(5.0, 3.2, 7.5, 3.8))
    top.shapes(layout.layer(*LAYERS.MET3_LABEL)).insert(kdb.DText("VDDL", 6.25, 3.5))
    layout.write(str(path))
    return path


def colour(hex_colour):
    return tuple(int(hex_colour[k:k + 2], 16) for k in (1, 3, 5))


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
    assert image.getpixel((x, y)) == colour(pictures.STYLE["LICON1_DRAWING"].fill)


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
    gds = write_cell(tmp_path / "test_cell.gds", extra=(71, 20))
    with pytest.raises(pictures.PictureError, match="71/20 has no style"):
        pictures.draw(gds, tmp_path / "test_cell.png")


def test_command_line_draws_every_gds(tmp_path):
    folder, out = tmp_path / "gds", tmp_path / "out"
    folder.mkdir()
    write_cell(folder / "test_cell.gds")
    assert pictures.main(["--gds", str(folder), "--out", str(out)]) == 0
    assert (out / "test_cell.png").is_file()


def test_command_line_fails_on_a_folder_without_gds(tmp_path):
    assert pictures.main(["--gds", str(tmp_path), "--out", str(tmp_path / "out")]) == 1


def test_scale_sets_the_picture_width(tmp_path):
    # The test cell is 4.6 um wide and its label lies inside it.
    folder = tmp_path / "gds"
    folder.mkdir()
    write_cell(folder / "test_cell.gds")
    widths = []
    for scale in (40, 80):
        out = tmp_path / f"out_{scale}"
        assert pictures.main(["--gds", str(folder), "--out", str(out), "--scale", str(scale)]) == 0
        widths.append(Image.open(out / "test_cell.png").width)
    assert widths == [round((4.6 + 2 * pictures.MARGIN) * 40), 2 * widths[0]]


def test_command_line_refuses_a_scale_of_zero(tmp_path):
    with pytest.raises(SystemExit):
        pictures.main(["--gds", str(tmp_path), "--out", str(tmp_path), "--scale", "0"])


# ----------------------------------------------------------------------------
# Block pictures
# ----------------------------------------------------------------------------

def test_block_picture_is_a_png_under_the_limit(tmp_path):
    png = tmp_path / "test_block.png"
    size = pictures.draw(write_block(tmp_path / "block.gds"), png, scale=20, top="test_block")
    assert png.read_bytes()[:8] == PNG_SIGNATURE
    assert size == png.stat().st_size < pictures.LIMIT


def test_via2_in_a_subcell_is_drawn_in_its_colour(tmp_path):
    # The label lies inside the block, so the picture is the block and its margin.
    scale = 40
    png = tmp_path / "test_block.png"
    pictures.draw(write_block(tmp_path / "block.gds"), png, scale=scale, top="test_block")
    image = Image.open(png).convert("RGB")
    x = round((VIA2_CENTRE[0] - BLOCK_BOX[0] + pictures.MARGIN) * scale)
    y = round((BLOCK_BOX[3] + pictures.MARGIN - VIA2_CENTRE[1]) * scale)
    assert image.getpixel((x, y)) == colour(pictures.STYLE["VIA2_DRAWING"].fill)


def test_layer_without_style_in_a_subcell_fails(tmp_path):
    gds = write_block(tmp_path / "block.gds", extra=(71, 20))
    with pytest.raises(pictures.PictureError, match="71/20 has no style"):
        pictures.draw(gds, tmp_path / "test_block.png", top="test_block")
    assert not (tmp_path / "test_block.png").exists()


def test_missing_top_cell_fails(tmp_path):
    gds = write_block(tmp_path / "block.gds")
    with pytest.raises(pictures.PictureError, match="no cell safesize_block"):
        pictures.draw(gds, tmp_path / "block.png", top="safesize_block")


def test_command_line_draws_the_block_after_its_top_cell(tmp_path, capsys):
    gds, out = write_block(tmp_path / "block.gds"), tmp_path / "out"
    assert pictures.main(["--block", str(gds), "--top", "test_block", "--scale", "20",
                          "--out", str(out)]) == 0
    assert (out / "test_block.png").is_file()
    assert "test_block.png" in capsys.readouterr().out


def test_command_line_fails_on_a_missing_block(tmp_path, capsys):
    gds = tmp_path / "block" / "final.gds"
    assert pictures.main(["--block", str(gds), "--scale", "20", "--out", str(tmp_path)]) == 1
    assert f"{gds}: no GDS" in capsys.readouterr().err


def test_quarter_turned_label_reads_upwards():
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("test_block")
    text = kdb.DText("out_h[0]", kdb.DTrans(kdb.DTrans.R90, kdb.DVector(1.0, 1.0)))
    cell.shapes(layout.layer(*LAYERS.MET2_LABEL)).insert(text)
    box = pictures.write_labels(layout, cell)
    assert box.height() > 3 * box.width()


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
