# ----------------------------------------------------------------------------
# test_kit.py   kit cell sizes and the comparison table
# ----------------------------------------------------------------------------

import pytest

from safesize import kit
from safesize.cli import compare, print_table
from conftest import CASES

LEFS = CASES / "kit"


def test_sizes_of_the_named_macros_only():
    sizes = kit.sizes(LEFS / "valid.lef", ["nokit_buf_2"])
    assert sizes == {"nokit_buf_2": (1.84, 2.72)}


def test_area_is_width_times_height():
    assert kit.areas(LEFS / "valid.lef", ["nokit_inv_1"]) == {"nokit_inv_1": pytest.approx(1.38 * 2.72)}


@pytest.mark.parametrize("case, words", [
    ("garbled_size.lef", "can not be read"),
    ("two_sizes.lef", "two SIZE lines"),
    ("no_size.lef", "no SIZE for nokit_inv_1"),
    ("valid.lef", "no SIZE for nokit_fill_1"),
])
def test_unreadable_size_fails(case, words):
    names = ["nokit_fill_1"] if case == "valid.lef" else ["nokit_inv_1"]
    with pytest.raises(kit.KitError, match=words):
        kit.sizes(LEFS / case, names)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.sizes(tmp_path / "nokit.lef", ["nokit_inv_1"])


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="missing"):
        kit.sizes(kit.hd_lef(), ["sky130_fd_sc_hd__inv_1"])


# ----------------------------------------------------------------------------
# The kit's own LEF against hand figures
# ----------------------------------------------------------------------------

def test_kit_areas_by_hand():
    areas = kit.areas(kit.hd_lef(), ["sky130_fd_sc_hd__inv_1",
                                     "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"])
    assert areas["sky130_fd_sc_hd__inv_1"] == pytest.approx(3.7536)
    assert areas["sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"] == pytest.approx(35.0336)


def test_ratio_of_each_cell_by_hand(built, capsys):
    _, rows = built
    table = {row[0]: row for row in compare(list(rows.values()))}
    tap = table["tap_1"]
    assert tap[4] == "sky130_fd_sc_hd__tapvpwrvgnd_1"
    assert tap[5] == pytest.approx(0.46 * 2.72)
    assert tap[6] == pytest.approx(round(0.92 * 4.08 / (0.46 * 2.72), 2))
    dcvs = table["lsup_dcvs_1"]
    assert dcvs[6] == pytest.approx(round(23.92 * 4.08 / 35.0336, 2))
    print_table(table.values())
    assert "lsup_dcvs_1" in capsys.readouterr().out
