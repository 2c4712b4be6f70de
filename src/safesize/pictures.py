# ----------------------------------------------------------------------------
# pictures.py   PNG pictures of the drawn cells and block
# ----------------------------------------------------------------------------

import argparse
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from safesize.layers import LAYERS

SCALE        = 80          # pixels per um, so a 0.17 um contact is 14 pixels wide
MARGIN       = 0.4         # um of background around the cell and its labels
MIN_SPAN     = 4.5         # um across at the least, so that a one-site cell is more than a sliver
LIMIT        = 300_000     # bytes per picture
BACKGROUND   = "#ffffff"
LABEL_SIZE   = 0.26        # um, line height of the label font
LABEL_PIXELS = 12          # pixels, least line height of the label font
HALO         = 0.04        # um of background drawn around each glyph, at LABEL_SIZE
HALO_LAYER   = "label_halo"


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
    "cross":      ["*.....*.", ".*...*..", "..*.*...", "...*....",
                   "..*.*...", ".*...*..", "*.....*.", "........"],
}

# Frame widths are in pixels at SCALE, thinned in proportion at smaller scales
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
    "MET3_DRAWING":     Style("#e377c2", "#b0408f", "cross",       1,     True),
    "LICON1_DRAWING":   Style("#202020", "#000000", "solid",       1,     True),
    "MCON_DRAWING":     Style("#2050d0", "#0a1f50", "solid",       1,     True),
    "VIA_DRAWING":      Style("#b05a00", "#5a3000", "solid",       1,     True),
    "VIA2_DRAWING":     Style("#8c1f6e", "#4a0f3a", "solid",       1,     True),
    "LI1_PIN":          Style("#4b2170", "#4b2170", "hollow",      2,     True),
    "MET1_PIN":         Style("#0a1f50", "#0a1f50", "hollow",      2,     True),
    "MET2_PIN":         Style("#7a3c00", "#7a3c00", "hollow",      2,     True),
    "MET3_PIN":         Style("#6a1652", "#6a1652", "hollow",      2,     True),
    "AREAID_STANDARDC": Style("#000000", "#000000", "hollow",      2,     True),
    "LI1_LABEL":        Style("#4b2170", "#4b2170", "solid",       1,     True),
    "MET1_LABEL":       Style("#0a1f50", "#0a1f50", "solid",       1,     True),
    "MET2_LABEL":       Style("#7a3c00", "#7a3c00", "solid",       1,     True),
    "MET3_LABEL":       Style("#6a1652", "#6a1652", "solid",       1,     True),
}


class PictureError(Exception):
    """A GDS that can not be read or drawn within the size limit."""


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def read_cell(gds, top=None):
    """The layout of a GDS and the named top cell, or its one top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds}: no GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds}: unreadable ({error})") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise PictureError(f"{gds}: {len(tops)} top cells, expected one")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise PictureError(f"{gds}: no cell {top}")
    if cell.bbox().empty():
        raise PictureError(f"{gds}: top cell {cell.name} is empty")
    return layout, cell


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


def label_size(scale):
    """Line height of the label font in um at the scale."""
    return max(LABEL_SIZE, LABEL_PIXELS / scale)


def write_labels(layout, cell, size=LABEL_SIZE):
    """Glyphs of each text of the cell on its own layer, centred on the text, and their halo."""
    generator = kdb.TextGenerator.default_generator()
    magnification = size / generator.dheight()
    spread = round(HALO * size / LABEL_SIZE / layout.dbu)
    halo = kdb.Region()
    for index in layout.layer_indexes():
        glyphs = kdb.Region()
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            word = generator.text(shape.text_string, layout.dbu, magnification)
            centre = word.bbox().center()
            # A text turned by a quarter reads upwards, so that close pins on an edge stay apart
            turn = kdb.Trans.R90 if shape.text_trans.rot % 2 else kdb.Trans.R0
            word = word.moved(-centre.x, -centre.y).transformed(turn)
            glyphs += word.moved(shape.text_pos.x, shape.text_pos.y)
        if not glyphs.is_empty():
            cell.shapes(index).insert(glyphs.merged())
            halo += glyphs.sized(spread)
    cell.shapes(layout.layer(kdb.LayerInfo(HALO_LAYER))).insert(halo.merged())
    return halo.bbox()


def layer_node(source, style, stipples, scale=SCALE):
    node = klay.LayerProperties()
    node.source = source
    node.fill_color = int(style.fill[1:], 16)
    node.frame_color = int(style.frame[1:], 16)
    node.dither_pattern = stipples[style.stipple]
    node.width = max(1, round(style.width * scale / SCALE))
    node.visible = style.shown
    return node


def draw(gds, png, limit=LIMIT, scale=SCALE, top=None):
    """Write the picture of the top cell of a GDS and return its size in bytes."""
    layout, cell = read_cell(gds, top)
    return render(gds, layout, cell, png, limit, scale)


def render(gds, layout, cell, png, limit=LIMIT, scale=SCALE):
    """Write the picture of one cell of a layout read from gds, at scale pixels per um."""
    if not scale > 0:
        raise PictureError(f"{gds}: scale {scale} is not a positive number of pixels per um")
    sources = layer_sources(layout, cell)
    box = cell.bbox()
    box += write_labels(layout, cell, label_size(scale))

    # View with the texts replaced by their glyphs
    view = klay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    stipples = {name: view.add_stipple(name, "\n".join(rows)) for name, rows in STIPPLES.items()}
    view.show_layout(layout, False)
    view.select_cell(cell.cell_index(), 0)
    view.clear_layers()

    # Layers in the order of the table, with the halo between the shapes and the labels
    labels = [name for name in STYLE if name.endswith("_LABEL")]
    shapes = [name for name in STYLE if name not in labels]
    nodes = [(sources[name], STYLE[name]) for name in shapes if name in sources]
    nodes.append((f"{HALO_LAYER}@1", Style(BACKGROUND, BACKGROUND, "solid", 1, True)))
    nodes += [(sources[name], STYLE[name]) for name in labels if name in sources]
    for source, style in nodes:
        view.insert_layer(view.end_layers(), layer_node(source, style, stipples, scale))
    view.max_hier()

    # Picture box at the scale, widened for a narrow cell
    box = box.to_dtype(layout.dbu).enlarged(MARGIN, MARGIN)
    width = round(max(MIN_SPAN, box.width()) * scale)
    height = round(box.height() * scale)
    box = box.enlarged((width / scale - box.width()) / 2, 0)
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

def pixels_per_um(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def draw_block(gds, out, scale, top):
    """Draw one GDS to out/TOP.png and print its line, or print the error."""
    try:
        layout, cell = read_cell(gds, top)

        # The view deletes the layout with itself, so the name is taken first
        name = cell.name
        png = out / f"{name}.png"
        size = render(gds, layout, cell, png, LIMIT, scale)
    except PictureError as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1
    print(f"{name:<14} {size:>8} bytes  {png}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.pictures",
                                     description="draw each cell GDS, or one block GDS, to a PNG")
    parser.add_argument("names", nargs="*", help="cells to draw (default: every GDS in the folder)")
    parser.add_argument("--gds", default="build/gds", help="GDS folder")
    parser.add_argument("--out", default="build/pictures", help="picture folder")
    parser.add_argument("--scale", type=pixels_per_um, default=SCALE,
                        help=f"pixels per um (default: {SCALE})")
    parser.add_argument("--block", help="GDS of a block, drawn instead of the cells to OUT/TOP.png")
    parser.add_argument("--top", help="top cell of the block (default: its one top cell)")
    args = parser.parse_args(argv)

    out = Path(args.out)
    if args.block is not None:
        if args.names:
            parser.error("cell names and --block are exclusive")
        return draw_block(Path(args.block), out, args.scale, args.top)
    if args.top is not None:
        parser.error("--top needs --block")

    folder = Path(args.gds)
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
            size = draw(folder / f"{name}.gds", out / f"{name}.png", scale=args.scale)
        except PictureError as error:
            print(f"pictures: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name:<14} {size:>8} bytes  {out / f'{name}.png'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
