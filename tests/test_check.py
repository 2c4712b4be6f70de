# ----------------------------------------------------------------------------
# test_check.py   relaxed-rule and two-cut checker on drawn cases
# ----------------------------------------------------------------------------

import math
import re

import klayout.db as kdb
import pytest

from safesize import check, cli, rules
from safesize.layers import LAYERS
from conftest import CASES

DRAWN = CASES / "check"


# ----------------------------------------------------------------------------
# Case files and their GDS
# ----------------------------------------------------------------------------

def sections(name):
    """Shapes of each section of a case file, by section name.

    A line '[name]' opens a section, and each line after it holds one box as
    'layer x0 y0 x1 y1' in um, with a layer name of check.DRAWN or 'outline'
    for the standard-cell outline. Text after '#' is a comment.
    """
    found, current = {}, None
    for number, line in enumerate((DRAWN / name).read_text().splitlines(), start=1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        if text.startswith("[") and text.endswith("]"):
            current = found.setdefault(text[1:-1], [])
            continue
        layer, *values = text.split()
        if current is None or len(values) != 4 or (layer not in check.DRAWN and layer != "outline"):
            raise ValueError(f"{name} line {number}: '{line}' is not a shape of a section")
        current.append((layer, tuple(float(value) for value in values)))
    return found


def write_gds(shapes, path, top="case"):
    """One top cell holding the shapes, written as GDS."""
    layout = kdb.Layout()
    layout.dbu = check.DBU
    cell = layout.create_cell(top)
    for layer, box in shapes:
        number = LAYERS.AREAID_STANDARDC if layer == "outline" else check.DRAWN[layer]
        cell.shapes(layout.layer(*number)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def case_gds(folder, name, section):
    return write_gds(sections(name)[section], folder / f"{name.split('.')[0]}_{section}.gds")


@pytest.fixture(scope="module")
def checker():
    return check.Checker(rules.load(rules.DEFAULT_TABLE))


@pytest.fixture
def drawn(tmp_path):
    """The shapes of one section, written to GDS and read back by the checker."""
    return lambda name, section: check.read(case_gds(tmp_path, name, section))


def judged(checker, shapes):
    return [finding for _, finding in check.layouts(checker, {"case": shapes}).findings]


def measured(findings, rule):
    return sorted(finding.measured for finding in findings if finding.rule == rule)


# ----------------------------------------------------------------------------
# Each kind of rule at and under its relaxed value
# ----------------------------------------------------------------------------

# Case file, rule, and the value measured in its [under] layout
KINDS = [
    ("li_1.txt",      "li.1",      0.195),
    ("li_3.txt",      "li.3",      0.195),
    ("poly_4.txt",    "poly.4",    0.095),
    ("lvtn_3b.txt",   "lvtn.3b",   0.245),
    ("difftap_8.txt", "difftap.8", 0.195),
    ("m2_5_x.txt",    "m2.5",      0.085),
    ("m2_5_y.txt",    "m2.5",      0.085),
    ("poly_7.txt",    "poly.7",    0.275),
    ("poly_8.txt",    "poly.8",    0.145),
    ("via_1a.txt",    "via.1a",    0.145),
    ("li_6.txt",      "li.6",      0.069),
]
KIND_IDS = ["width", "spacing", "spacing-two-layers", "spacing-gate-sd", "enclosure", "enclosure-one-x",
            "enclosure-one-y", "extension-diff", "extension-poly", "exact", "area"]


@pytest.mark.parametrize("name, rule, value", KINDS, ids=KIND_IDS)
def test_layout_at_the_relaxed_value_is_clean(checker, drawn, name, rule, value):
    assert judged(checker, drawn(name, "at")) == []


@pytest.mark.parametrize("name, rule, value", KINDS, ids=KIND_IDS)
def test_layout_under_the_relaxed_value_fails_its_rule(checker, drawn, name, rule, value):
    findings = judged(checker, drawn(name, "under"))
    assert {finding.rule for finding in findings} == {rule}
    assert measured(findings, rule) == pytest.approx([value] * len(findings))
    limits = {table_rule.name: table_rule.relaxed for table_rule in checker.rules}
    assert all(finding.limit == limits[rule] for finding in findings)


def test_shape_reaching_outside_its_enclosure_measures_zero(checker, drawn):
    findings = judged(checker, drawn("difftap_8.txt", "outside"))
    assert [(finding.rule, finding.measured) for finding in findings] == [("difftap.8", 0.0)]


def test_lvtn_past_the_gate_end_is_not_held_to_lvtn_3b(checker, drawn):
    assert judged(checker, drawn("lvtn_3b.txt", "end")) == []


# The better axis keeps 0.085 um and the worse one 0.06 um, x better in one case and y in the other
@pytest.mark.parametrize("name", ["m2_5_x.txt", "m2_5_y.txt"], ids=["x-better", "y-better"])
def test_enclosure_one_measures_the_better_axis(checker, drawn, name):
    values = measured(judged(checker, drawn(name, "under")), "m2.5")
    assert values
    assert values == pytest.approx([0.085] * len(values))


def test_enclosure_one_reports_only_the_short_contact(checker, drawn):
    findings = judged(checker, drawn("licon_tap.txt", "right_short"))
    assert [(finding.rule, finding.box, finding.measured) for finding in findings] == [
        ("licon.7", (370, 0, 540, 170), 0.125)]


def test_poly_contacts_outside_npc_fail_npc_5(checker, drawn):
    assert "npc.5" in {finding.rule for finding in judged(checker, drawn("licon_poly.txt", "no_npc"))}


# ----------------------------------------------------------------------------
# Two cuts on every connection
# ----------------------------------------------------------------------------

CUTS = [
    ("licon_diff.txt", "licon.cuts"),
    ("licon_tap.txt",  "licon.cuts"),
    ("licon_poly.txt", "licon.cuts"),
    ("mcon.txt",       "mcon.cuts"),
    ("via.txt",        "via.cuts"),
    ("via2.txt",       "via2.cuts"),
]
CUT_IDS = ["licon-diff", "licon-tap", "licon-poly", "mcon", "via", "via2"]


@pytest.mark.parametrize("name, rule", CUTS, ids=CUT_IDS)
def test_two_cuts_pass(checker, drawn, name, rule):
    assert judged(checker, drawn(name, "at")) == []


@pytest.mark.parametrize("name, rule", CUTS, ids=CUT_IDS)
def test_one_cut_fails(checker, drawn, name, rule):
    findings = judged(checker, drawn(name, "under"))
    assert [(finding.rule, finding.measured, finding.limit) for finding in findings] == [(rule, 1, 2)]


@pytest.mark.parametrize("name, rule", CUTS, ids=CUT_IDS)
def test_cut_with_no_upper_shape_fails(checker, drawn, name, rule):
    findings = judged(checker, drawn(name, "no_upper"))
    assert [(finding.rule, finding.measured) for finding in findings] == [(rule, 0), (rule, 0)]


# ----------------------------------------------------------------------------
# Row cells and abutted pairs
# ----------------------------------------------------------------------------

# Side-by-side li1 gaps by hand, from the clearances of P (0.06, 0.09) and Q (0.08, 0.10);
# Q N | Q FN meets li.3 at 0.20 um and is clean
GAPS = {
    "P N | P N":   0.15,   "P N | P FN":   0.18,   "P FN | P N":   0.12,   "P FN | P FN":   0.15,
    "P N | Q N":   0.17,   "P N | Q FN":   0.19,   "P FN | Q N":   0.14,   "P FN | Q FN":   0.16,
    "Q N | P N":   0.16,   "Q N | P FN":   0.19,   "Q FN | P N":   0.14,   "Q FN | P FN":   0.17,
    "Q N | Q N":   0.18,                           "Q FN | Q N":   0.16,   "Q FN | Q FN":   0.18,
}


@pytest.fixture(scope="module")
def row_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("row_cells")
    return {name: check.read(write_gds(shapes, folder / f"{name}.gds", name))
            for name, shapes in sections("row_cells.txt").items()}


def li_gaps(result):
    return {where.removeprefix("pair "): finding.measured
            for where, finding in result.findings if finding.rule == "li.3"}


def test_each_flip_of_a_cell_beside_itself_gives_its_own_gap(checker, row_cells):
    result = check.library(checker, {"P": row_cells["P"]})
    assert result.pairs == 12
    assert len(result.findings) == 4
    assert li_gaps(result) == pytest.approx({label: gap for label, gap in GAPS.items() if "Q" not in label})
    assert check.worst(result.findings)["li.3"] == (pytest.approx(0.12), 4)


def test_each_flip_of_two_cells_gives_its_own_gap(checker, row_cells):
    result = check.library(checker, {"P": row_cells["P"], "Q": row_cells["Q"]})
    assert result.pairs == 48
    assert len(result.findings) == len(GAPS)
    assert li_gaps(result) == pytest.approx(GAPS)
    assert check.worst(result.findings)["li.3"] == (pytest.approx(0.12), len(GAPS))


def test_worst_of_the_library_does_not_hang_on_the_cell_order(checker, row_cells):
    forward = check.library(checker, {"P": row_cells["P"], "Q": row_cells["Q"]})
    backward = check.library(checker, {"Q": row_cells["Q"], "P": row_cells["P"]})
    assert check.worst(forward.findings) == check.worst(backward.findings)
    assert check.worst(backward.findings)["li.3"][0] == pytest.approx(min(GAPS.values()))


def test_worst_takes_the_least_value_in_either_order():
    wide = check.Finding("li.3", (0, 0, 10, 10), 0.15, 0.20, "li1 spacing")
    narrow = check.Finding("li.3", (20, 0, 30, 10), 0.12, 0.20, "li1 spacing")
    cut = check.Finding("via.cuts", (0, 0, 150, 150), 1, 2, "1 via")
    assert check.worst([("a", wide), ("b", narrow), ("c", cut)]) == {"li.3": (0.12, 2), "via.cuts": (1, 1)}
    assert check.worst([("c", cut), ("b", narrow), ("a", wide)]) == {"li.3": (0.12, 2), "via.cuts": (1, 1)}


def test_narrow_nwell_across_the_cell_passes_alone_and_abutted(checker, row_cells):
    filler = row_cells["filler"]
    assert measured(judged(checker, filler), "nwell.1") == [pytest.approx(0.46)]
    result = check.library(checker, {"filler": filler})
    assert result.pairs == 12
    assert result.findings == []


def test_thin_li1_at_the_right_side_fails_alone(checker, row_cells):
    result = check.library(checker, {"sliver": row_cells["sliver"]}, pairs=False)
    assert [(where, finding.rule, finding.measured) for where, finding in result.findings] == [
        ("cell sliver", "li.1", pytest.approx(0.15))]


def test_width_cut_off_at_a_side_is_judged_beside_each_neighbour(checker, row_cells):
    result = check.library(checker, {"stub": row_cells["stub"], "filler": row_cells["filler"]})
    labels = {where for where, finding in result.findings if finding.rule == "li.1"}
    assert labels == {"pair stub N | stub N", "pair stub FN | stub FN", "pair stub N | filler N",
                      "pair stub N | filler FN", "pair filler N | stub FN", "pair filler FN | stub FN"}
    assert measured([finding for _, finding in result.findings], "li.1") == [pytest.approx(0.10)] * 6


# ----------------------------------------------------------------------------
# Distances and places by hand
# ----------------------------------------------------------------------------

def test_corner_distance_equals_the_hand_value(checker, drawn):
    findings = judged(checker, drawn("corner.txt", "corner"))
    assert findings
    assert math.hypot(0.12, 0.09) == pytest.approx(0.150)
    assert measured(findings, "li.3") == pytest.approx([0.150] * len(findings))


def test_report_shows_the_distance_and_its_place(tmp_path, capfd):
    gds = case_gds(tmp_path, "corner.txt", "corner")
    report = tmp_path / "report.txt"
    assert cli.main(["check", str(gds), "--report", str(report)]) == 1

    # Each facing edge is reported where it lies within 0.20 um of the other corner,
    # so the right edge of the first square starts sqrt(0.20^2 - 0.12^2) = 0.16 um below 0.39 um.
    lines = [line for line in report.read_text().splitlines() if line.startswith("li.3 ") and " layout " in line]
    assert lines and all("0.150 um under 0.200 um" in line for line in lines)
    assert any("(0.300, 0.230) (0.420, 0.460)" in line for line in lines)
    assert "li.3 " in capfd.readouterr().out


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def unreadable_inputs(folder):
    """Arguments of each unreadable input, with words that its message must hold."""
    valid = case_gds(folder, "li_1.txt", "at")
    truncated = folder / "truncated.gds"
    truncated.write_bytes(valid.read_bytes()[:valid.stat().st_size // 2])
    text = folder / "text.gds"
    text.write_text("li1 0.000 0.000 0.200 0.400\n")
    return {
        "truncated-gds":    ([str(truncated)], "not a readable GDS file"),
        "text-file":        ([str(text)], "not a readable GDS file"),
        "missing-gds":      ([str(folder / "nokit.gds")], "no such GDS file"),
        "missing-rules":    ([str(valid), "--rules", str(folder / "rules.csv")], "is missing"),
        "unknown-layer":    ([str(valid), "--rules", str(DRAWN / "nokit_layer.csv")], "nokit_layer"),
        "layer-count":      ([str(valid), "--rules", str(DRAWN / "layer_count.csv")], "rule li.5"),
        "missing-top":      ([str(valid), "--top", "nokit_cell"], "top cell nokit_cell is not found"),
    }


@pytest.mark.parametrize("case", ["truncated-gds", "text-file", "missing-gds", "missing-rules",
                                  "unknown-layer", "layer-count", "missing-top"])
def test_unreadable_input_exits_2(tmp_path, capfd, case):
    arguments, words = unreadable_inputs(tmp_path)[case]
    report = tmp_path / "report.txt"
    assert cli.main(["check", *arguments, "--report", str(report)]) == 2
    error = capfd.readouterr().err
    assert error.startswith("safesize check: ")
    assert words in error
    assert "Traceback" not in error
    assert not report.exists()


def test_built_library_passes_the_command_line(built, tmp_path, capfd):
    root, _ = built
    report = tmp_path / "report.txt"
    assert cli.main(["check", "--library", str(root / "gds"), "--report", str(report)]) == 0
    last = capfd.readouterr().out.splitlines()[-1]
    assert re.fullmatch(r"check: 7 cells, 588 pairs, 0 violations in [\d.]+ s", last)
    assert report.read_text().splitlines()[-1] == last
