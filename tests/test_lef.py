# ----------------------------------------------------------------------------
# test_lef.py   LEF writer against the drawn cells
# ----------------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from safesize import lef
from safesize.cli import compare, print_table


def size_of(text):
    match = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    return float(match.group(1)), float(match.group(2))


def test_tap_size_by_hand(built):
    root, rows = built
    assert size_of((root / "lef" / "tap_1.lef").read_text()) == (2 * 0.46, 4.08)
    assert rows["tap_1"][3] == pytest.approx(0.92 * 4.08)


def test_pins_follow_the_port_order(built):
    root, _ = built
    text = (root / "lef" / "lsup_dcvs_1.lef").read_text()
    assert re.findall(r"PIN (\w+)", text) == ["A", "VDDL", "VGND", "VPWR", "Y"]
    assert "LAYER met2 ;" in text.split("PIN VDDL")[1].split("END VDDL")[0]
    assert "USE POWER ;" in text.split("PIN VDDL")[1].split("END VDDL")[0]
    assert "SITE safesize_site ;" in text


def test_table_prints_every_cell(built, capsys):
    _, rows = built
    print_table(compare(list(rows.values())))
    out = capsys.readouterr().out
    assert "lsup_dcvs_1" in out and "tap_1" in out


# ----------------------------------------------------------------------------
# Garbled outlines, drawn here into temporary GDS files
# ----------------------------------------------------------------------------

def outline_cell(tmp_path, boxes, label=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("garbled")
    outline = layout.layer(81, 4)
    for x0, y0, x1, y1 in boxes:
        cell.shapes(outline).insert(kdb.DBox(x0, y0, x1, y1))
    rail = kdb.DBox(0, -0.24, 0.92, 0.24)
    cell.shapes(layout.layer(68, 20)).insert(rail)
    cell.shapes(layout.layer(68, 16)).insert(rail)
    if label:
        cell.shapes(layout.layer(68, 5)).insert(kdb.DText("VGND", 0.46, 0.0))
    path = tmp_path / "garbled.gds"
    layout.write(str(path))
    return path


def write(path, tmp_path):
    return lef.write_cell(path, "garbled", ["VGND"], {}, "CORE", tmp_path / "garbled.lef")


def test_whole_outline_is_accepted(tmp_path):
    text = write(outline_cell(tmp_path, [(0, 0, 0.92, 4.08)]), tmp_path)
    assert size_of(text) == (0.92, 4.08)


@pytest.mark.parametrize("boxes, words", [
    ([], "not one rectangle"),
    ([(0, 0, 0.46, 4.08), (0.5, 0, 0.92, 4.08)], "not one rectangle"),
    ([(0, 0, 0.925, 4.08)], "whole number of sites"),
    ([(0, 0, 0.92, 4.085)], "height"),
    ([(0.005, 0, 0.925, 4.08)], "origin"),
])
def test_garbled_outline_fails(tmp_path, boxes, words):
    with pytest.raises(lef.LefError, match=words):
        write(outline_cell(tmp_path, boxes), tmp_path)


def test_unlabelled_port_fails(tmp_path):
    with pytest.raises(lef.LefError, match="not drawn"):
        write(outline_cell(tmp_path, [(0, 0, 0.92, 4.08)], label=False), tmp_path)


def test_missing_cell_fails(tmp_path):
    path = outline_cell(tmp_path, [(0, 0, 0.92, 4.08)])
    with pytest.raises(lef.LefError, match="no cell"):
        lef.write_cell(path, "nokit_cell", ["VGND"], {}, "CORE", tmp_path / "x.lef")
