# ----------------------------------------------------------------------------
# test_compare.py   shifter comparison table from run folders
# ----------------------------------------------------------------------------

import pytest

from safesize import bisection
from safesize import compare

TT, SS = "tt_027C_1v80", "ss_027C_1v80"

CONVERTING = {"delay_rise_ns": 242.0, "delay_fall_ns": 224.4, "out_low_v": 0.0001,
              "out_high_v": 1.7999, "power_total_nw": 91.96, "power_static_pw": 960.7}
STUCK      = {"power_total_nw": 640.2, "power_static_pw": 1313000}

LEF = """MACRO cell_a
  SIZE 19.780 BY 4.080 ;
END cell_a
MACRO cell_b
  SIZE 6.440 BY 5.440 ;
END cell_b
"""


# ----------------------------------------------------------------------------
# A run tree written for each test
# ----------------------------------------------------------------------------

def post(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def found(figure, value):
    return f"bisection: end      0.1000 V  fail  no crossing in some half-period\n{figure} = {value}\n"


def missing(figure, reason="the high end 64 fails"):
    return f"bisection: 2 runs in 4.5 s\nbisection: {figure} not found: {reason}\n"


@pytest.fixture
def tree(tmp_path):
    """Two cells at two corners: cell_a converts at tt only, cell_b nowhere."""
    runs = tmp_path / "spec"
    logs = {
        ("a", TT): (post(CONVERTING), found("vddl_min_v", 0.3724), found("driver_min_um", 2.364)),
        ("a", SS): (post(STUCK), found("vddl_min_v", 0.4055), missing("driver_min_um")),
        ("b", TT): (post(STUCK), found("vddl_min_v", 0.8603), missing("driver_min_um")),
        ("b", SS): (post(STUCK), missing("vddl_min_v", "the high end 1.8 fails"),
                    missing("driver_min_um")),
    }
    for (bench, corner), (deck, vmin, driver) in logs.items():
        for name, leaf, text in ((bench, "post.log", deck), (f"{bench}_vmin", "command.log", vmin),
                                 (f"{bench}_driver", "command.log", driver)):
            folder = runs / name / corner
            folder.mkdir(parents=True)
            (folder / leaf).write_text(text)
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF)
    shifters = (("cell_a", "a", ("scc1_out_low", "scc1_out_high"), lef),
                ("cell_b", "b", ("scc1_out_low", "scc1_out_high"), None))
    return runs, lef, shifters


def table(tree):
    runs, lef, shifters = tree
    return {(row["cell"], row["corner"]): row
            for row in compare.rows(runs, hd_lef=lef, shifters=shifters)}


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def test_a_converting_run_gives_its_worst_delay_and_power(tree):
    row = table(tree)[("cell_a", TT)]
    assert row["converts"] == "yes" and row["delay_ns"] == 242.0
    assert row["power_total_nw"] == 91.96 and row["power_static_pw"] == 960.7
    assert row["vddl_min_v"] == 0.3724 and row["driver_min_um"] == 2.364


def test_a_run_that_does_not_convert_gives_no_delay_or_power(tree):
    row = table(tree)[("cell_a", SS)]
    assert row["converts"] == "no" and row["delay_ns"] is None and row["power_total_nw"] is None
    assert row["driver_min_um"] == "not found: the high end 64 fails"


def test_areas_come_from_lef_size(tree):
    rows = table(tree)
    assert rows[("cell_a", TT)]["area_um2"] == pytest.approx(80.7024)
    assert rows[("cell_b", TT)]["area_um2"] == pytest.approx(35.0336)


def test_a_vddl_min_not_found_keeps_its_reason(tree):
    assert table(tree)[("cell_b", SS)]["vddl_min_v"] == "not found: the high end 1.8 fails"


@pytest.mark.parametrize("rise, fall", [(242.0, 224.4), (224.4, 242.0)])
def test_the_worst_delay_is_the_larger_edge_in_both_orders(rise, fall):
    assert compare.worst_delay({"delay_rise_ns": rise, "delay_fall_ns": fall}) == 242.0


def test_a_missing_edge_gives_no_worst_delay():
    assert compare.worst_delay({"delay_rise_ns": 242.0}) is None


@pytest.mark.parametrize("low, high, expected", [
    (0.18, 1.62, True), (0.1801, 1.62, False), (0.18, 1.6199, False),
])
def test_levels_just_inside_and_past_each_limit(low, high, expected):
    figures = {"out_low_v": low, "out_high_v": high}
    assert bisection.meets_levels(figures, (0.18, 1.62)) is expected


def test_one_missing_level_does_not_convert():
    assert not bisection.meets_levels({"out_low_v": 0.0}, (0.18, 1.62))


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_a_missing_log_fails(tree):
    runs, _, _ = tree
    (runs / "a_driver" / SS / "command.log").unlink()
    with pytest.raises(compare.CompareError, match="no log"):
        table(tree)


def test_a_log_without_figure_or_reason_fails(tree):
    runs, _, _ = tree
    (runs / "a_vmin" / TT / "command.log").write_text("bisection: 11 runs in 24.3 s\n")
    with pytest.raises(compare.CompareError, match="neither vddl_min_v"):
        table(tree)


def test_a_garbled_value_fails(tree):
    runs, _, _ = tree
    (runs / "a" / TT / "post.log").write_text("delay_rise_ns = 24x2\n")
    with pytest.raises(compare.CompareError, match="unparsed value of delay_rise_ns"):
        table(tree)


def test_a_cell_missing_from_the_lef_fails(tree):
    runs, lef, shifters = tree
    lef.write_text("MACRO cell_a\n  SIZE 19.780 BY 4.080 ;\nEND cell_a\n")
    with pytest.raises(compare.CompareError, match="no SIZE for cell_b"):
        compare.rows(runs, hd_lef=lef, shifters=shifters)


def test_the_table_is_written_with_its_generator(tree, tmp_path):
    runs, lef, shifters = tree
    out = tmp_path / "doc" / "compare.csv"
    compare.write(out, compare.rows(runs, hd_lef=lef, shifters=shifters))
    lines = out.read_text().split("\n")
    assert lines[0] == "# compare.csv   written by make compare (src/safesize/compare.py)"
    assert lines[1] == ",".join(compare.COLUMNS)
    assert lines[3] == "cell_a,ss_027C_1v80,80.7,0.4055,not found: the high end 64 fails,no,-,-,-"


def test_the_command_fails_on_a_missing_run_folder(tmp_path, capsys):
    assert compare.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path / "out.csv")]) == 2
    assert "no log" in capsys.readouterr().err and not (tmp_path / "out.csv").exists()
