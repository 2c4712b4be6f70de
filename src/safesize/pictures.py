# ----------------------------------------------------------------------------
# pictures.py   PNG pictures of the drawn cells
# ----------------------------------------------------------------------------

import argparse
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from safesize.layers import LAYERS

SCALE      = 80          # pixels per um, so a 0.17 um contact is 14 pixels wide
MARGIN     = 0.4         # um of background around the cell and its labels
MIN_WIDTH  = 360         # pixels, so that a one-site cell is more than a sliver
LIMIT      = 300_000     # bytes per picture
BACKGROUND = "#ffffff"
LABEL_SIZE = 0.26        # um, line height of the label font
HALO       = 0.04        # um of background drawn around each glyph
HALO_LAYER = "label_halo"


# ----------------------------------------------------------------------------
# Style
# ----------------------------------------------------------------------------

# Stipples on an 8 by 8 grid, top row first
STIPPLES = {
    "solid":      ["********"] * 8,
    "hollow":     ["........"] * 8,
    "rising":     [".......*", "......*.", ".....*..", "....*...",
                   "...*....", "..*.....", ".*......", "*......."],
    "falling":    ["*.......", ".*......", "..*.....", "...*....",
                   "....*...", ".....*..", "......*.", ".......*"],
    "heavy":      ["......**", ".....**.", "....**..", "...**...",
                   "..**....", ".**.....", "**......", "*......*"],
    "horizontal": ["********", "........", "........", "........",
                   "********", "........", "........", "........"],
    "vertical":   ["*...*...", "*...*...", "*...*...", "*...*...",
                   "*...*...", "*...*...", "*...*...", "*...*..."],
    "grid":       ["*.*.*.*.", "........", "*.......", "........",
                   "*.*.*.*.", "........", "....*...", "........"],
    "dots":       ["*.......", "........", "........", "........",
                   "....*...", "........", "........", "........"],
}

Style = namedtuple("Style", "fill frame stipple width shown")

# Layers are drawn in the order of the table, each over the ones before it. The
# implants (nsdm, psdm) and npc are hidden. The threshold adjust layers (lvtn,
# hvtp) are faint outlines, and the areaid outline is the cell outline.
STYLE = {
    #                         fill       frame      stipple       width  shown
    "NWELL_DRAWING":    Style("#d8c898", "#b8a060", "dots",        1,     True),
    "NSDM_DRAWING":     Style("#a0a0a0", "#a0a0a0", "hollow",      1,     False),
    "PSDM_DRAWING":     Style("#a0a0a0", "#a0a0a0", "hollow",      1,     False),
    "NPC_DRAWING":      Style("#a0a0a0", "#a0a0a0", "hollow",      1,     False),
    "LVTN_DRAWING":     Style("#98c898", "#98c898", "hollow",      1,     True),
    "HVTP_DRAWING":     Style("#e0a8a8", "#e0a8a8", "hollow",      1,     True),
    "DIFF_DRAWING":     Style("#2e9e44", "#1d6e2e", "rising",      1,     True),
    "TAP_DRAWING":      Style("#1f7a6e", "#145048", "grid",        1,     True),
    "POLY_DRAWING":     Style("#d62728", "#a01818", "falling",     1,     True),
    "LI1_DRAWING":      Style("#9467bd", "#6a3d9a", "heavy",       1,     True),
    "MET1_DRAWING":     Style("#3f8fd8", "#1f5fa0", "horizontal",  1,     True),
    "MET2_DRAWING":     Style("#f09030", "#c06a10", "vertical",    1,     True),
    "LICON1_DRAWING":   Style("#202020", "#000000", "solid",       1,     True),
    "MCON_DRAWING":     Style("#2050d0", "#0a1f50", "solid",       1,     True),
    "VIA_DRAWING":      Style("#b05a00", "#5a3000", "solid",       1,     True),
    "LI1_PIN":          Style("#4b2170", "#4b2170", "hollow",      2,     True),
    "MET1_PIN":         Style("#0a1f50", "#0a1f50", "hollow",      2,     True),
    "MET2_PIN":         Style("#7a3c00", "#7a3c00", "hollow",      2,     True),
    "AREAID_STANDARDC": Style("#000000", "#000000", "hollow",      2,     True),
    "LI1_LABEL":        Style("#4b2170", "#4b2170", "solid",       1,     True),
    "MET1_LABEL":       Style("#0a1f50", "#0a1f50", "solid",       1,     True),
    "MET2_LABEL":       Style("#7a3c00", "#7a3c00", "solid",       1,     True),
}


class PictureError(Exception):
    """A cell GDS that can not be read or drawn within the size limit."""


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def read_cell(gds):
    """The layout of one cell GDS and its one top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds}: no GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise PictureError(f"{gds}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def layer_sources(layout, cell):
    """View source of every layer that holds shapes in the cell, by style name."""
    names = {tuple(getattr(LAYERS, name)): name for name in STYLE}
    found = {}
    for index in layout.layer_indexes():
        if cell.begin_shapes_rec(index).at_end():
            continue
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key not in names:
            raise PictureError(f"{cell.name}: layer {info.layer}/{info.datatype} has no style")
        found[names[key]] = f"{info.layer}/{info.datatype}@1"
    return found


def write_labels(layout, cell):
    """Glyphs of each text of the cell on its own layer, centred on the text, and their halo."""
    generator = kdb.TextGenerator.default_generator()
    magnification = LABEL_SIZE / generator.dheight()
    halo = kdb.Region()
    for index in layout.layer_indexes():
        glyphs = kdb.Region()
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            word = generator.text(shape.text_string, layout.dbu, magnification)
            centre = word.bbox().center()
            glyphs += word.moved(shape.text_pos.x - centre.x, shape.text_pos.y - centre.y)
        if not glyphs.is_empty():
            cell.shapes(index).insert(glyphs.merged())
            halo += glyphs.sized(round(HALO / layout.dbu))
    cell.shapes(layout.layer(kdb.LayerInfo(HALO_LAYER))).insert(halo.merged())
    return halo.bbox()


def layer_node(source, style, stipples):
    node = klay.LayerProperties()
    node.source = source
    node.fill_color = int(style.fill[1:], 16)
    node.frame_color = int(style.frame[1:], 16)
    node.dither_pattern = stipples[style.stipple]
    node.width = style.width
    node.visible = style.shown
    return node


def draw(gds, png, limit=LIMIT):
    """Write the picture of one cell GDS and return its size in bytes."""
    layout, cell = read_cell(gds)
    sources = layer_sources(layout, cell)
    box = cell.bbox()
    box += write_labels(layout, cell)

    # View with the texts replaced by their glyphs
    view = klay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    stipples = {name: view.add_stipple(name, "\n".join(rows)) for name, rows in STIPPLES.items()}
    view.show_layout(layout, False)
    view.clear_layers()

    # Layers in the order of the table, with the halo between the shapes and the labels
    labels = [name for name in STYLE if name.endswith("_LABEL")]
    shapes = [name for name in STYLE if name not in labels]
    nodes = [(sources[name], STYLE[name]) for name in shapes if name in sources]
    nodes.append((f"{HALO_LAYER}@1", Style(BACKGROUND, BACKGROUND, "solid", 1, True)))
    nodes += [(sources[name], STYLE[name]) for name in labels if name in sources]
    for source, style in nodes:
        view.insert_layer(view.end_layers(), layer_node(source, style, stipples))
    view.max_hier()

    # Picture box at the fixed scale, widened for a narrow cell
    box = box.to_dtype(layout.dbu).enlarged(MARGIN, MARGIN)
    width = max(MIN_WIDTH, round(box.width() * SCALE))
    height = round(box.height() * SCALE)
    box = box.enlarged((width / SCALE - box.width()) / 2, 0)
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 1, 1, 1, box, False)

    size = png.stat().st_size
    if size > limit:
        png.unlink()
        raise PictureError(f"{gds}: picture of {size} bytes is over {limit}")
    return size


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.pictures",
                                     description="draw each cell GDS to a PNG picture")
    parser.add_argument("names", nargs="*", help="cells to draw (default: every GDS in the folder)")
    parser.add_argument("--gds", default="build/gds", help="GDS folder")
    parser.add_argument("--out", default="build/pictures", help="picture folder")
    args = parser.parse_args(argv)

    folder, out = Path(args.gds), Path(args.out)
    if args.names:
        names = args.names
    elif folder.is_dir():
        names = sorted(path.stem for path in folder.glob("*.gds"))
    else:
        names = []
    if not names:
        print(f"pictures: no GDS in {folder}", file=sys.stderr)
        return 1

    status = 0
    for name in names:
        try:
            size = draw(folder / f"{name}.gds", out / f"{name}.png")
        except PictureError as error:
            print(f"pictures: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name:<14} {size:>8} bytes  {out / f'{name}.png'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
