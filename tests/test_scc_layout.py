# ----------------------------------------------------------------------------
# test_scc_layout.py   lsup_scc_1 generator over its size vectors
# ----------------------------------------------------------------------------

import csv
import dataclasses
import time

import pytest

from safesize import check, drawable, lef, mos, rules, vectors
from safesize.cells import lsup_scc_1
from safesize.template import MAX_SITES, SITE_WIDTH, WidthError, check_sites

from conftest import CASES

FOLDER = CASES / "lsup_scc_1"


def misses():
    """Listed misses of the vector table: vector number and cause."""
    with open(FOLDER / "misses.csv", newline="") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    assert rows[0] == ["vector", "cause"]
    return {int(row[0]): row[1] for row in rows[1:]}


def judged(sizes, path):
    """Findings of safesize check on the cell drawn at sizes, alone and beside itself."""
    lsup_scc_1.lsup_scc_1(sizes).write_gds(path, with_metadata=False)
    shapes = check.read(path)
    checker = check.Checker(rules.load(rules.DEFAULT_TABLE))
    return check.library(checker, {"lsup_scc_1": shapes}).findings


# ----------------------------------------------------------------------------
# Size vectors
# ----------------------------------------------------------------------------

def test_vector_table_is_its_generator_output(tmp_path):
    vectors.write(tmp_path / "vectors.csv")
    assert (tmp_path / "vectors.csv").read_text() == vectors.TABLE.read_text()


def test_every_vector_is_admitted_by_the_drawable_function():
    table = vectors.read()
    assert len(table) == vectors.COUNT
    assert all(drawable.admits(sizes) for sizes in table.values())


@pytest.mark.parametrize("number", range(1, vectors.COUNT + 1))
def test_vector_draws_clean_or_is_a_listed_miss(relaxed, tmp_path, number):
    sizes = vectors.read()[number]
    try:
        findings = judged(sizes, tmp_path / "cell.gds")
        outcome = "; ".join(sorted({finding.rule for _, finding in findings}))
    except (mos.DeviceError, WidthError) as error:
        outcome = f"refused: {error}"
    listed = misses()
    if number in listed:
        assert outcome, f"vector {number} now draws clean: remove its row from misses.csv"
        print(f"listed miss, vector {number}: {listed[number]} ({outcome})")
    else:
        assert not outcome, f"vector {number}: {outcome}"


def test_the_chosen_point_draws_clean(relaxed, tmp_path):
    assert not judged(None, tmp_path / "cell.gds")


def test_the_cell_builds_from_its_schematic_sizes(relaxed):
    """The sizes of the generator are those of cells/lsup_scc_1.cdl."""
    assert vectors.schematic_sizes() == lsup_scc_1.SIZES


def test_schematic_of_a_vector_states_its_sizes(tmp_path):
    sizes = vectors.read()[3]
    path = tmp_path / "cell.cdl"
    path.write_text(vectors.schematic(sizes))
    assert vectors.schematic_sizes(path) == sizes


def test_schematic_whose_pair_disagrees_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(vectors.SCHEMATIC.read_text().replace("W=0.8   L=0.345", "W=0.805 L=0.345", 1))
    with pytest.raises(vectors.VectorError, match="its pair"):
        vectors.schematic_sizes(path)


def test_build_time_is_printed(relaxed, capsys):
    start = time.perf_counter()
    lsup_scc_1.build(relaxed, {"wp34": 0.805})
    with capsys.disabled():
        print(f"\nlsup_scc_1 built in {time.perf_counter() - start:.2f} s")


# ----------------------------------------------------------------------------
# Limits and views
# ----------------------------------------------------------------------------

def test_the_site_limit_is_52(relaxed):
    assert check_sites(MAX_SITES) == 52
    with pytest.raises(WidthError):
        check_sites(MAX_SITES + 1)


def test_a_cell_of_53_sites_is_refused(relaxed, monkeypatch):
    """With the row budget set aside, a pass gate wide enough to take the cell to 53 sites
    is refused by the generator, and one a finger narrower still draws."""
    def admitted(sizes, relaxed=None):
        return dataclasses.replace(real(sizes, relaxed), admitted=True, reason="")

    real = drawable.row
    monkeypatch.setattr(drawable, "row", admitted)
    sites = {}
    for fingers in range(4, 40):
        sizes = {"wn2": round(fingers * 1.42, 3)}
        try:
            canvas = lsup_scc_1.build(relaxed, sizes)
        except WidthError:
            sites[fingers] = MAX_SITES + 1
            break
        sites[fingers] = canvas.sites
    assert sites[fingers] == MAX_SITES + 1
    assert sites[fingers - 1] <= MAX_SITES


def test_a_point_over_the_row_budget_is_refused(relaxed):
    sizes = drawable.snap_widths(dict(lsup_scc_1.SIZES, wn2=20.0))
    assert not drawable.admits(sizes)
    with pytest.raises(mos.DeviceError, match="row needs"):
        lsup_scc_1.build(relaxed, sizes)


def test_a_change_of_one_width_reaches_the_lef(relaxed, tmp_path):
    texts = []
    for name, sizes in (("base", None), ("wider", {"wp34": 1.6})):
        gds = tmp_path / f"{name}.gds"
        component = lsup_scc_1.lsup_scc_1(sizes)
        component.write_gds(gds, with_metadata=False)
        lef.write_cell(gds, component.name, lsup_scc_1.PORTS, lsup_scc_1.DIRECTIONS,
                       lsup_scc_1.LEF_CLASS, tmp_path / f"{name}.lef")
        texts.append((tmp_path / f"{name}.lef").read_text().replace(component.name, "cell"))
    assert texts[0] != texts[1]


def test_sites_of_the_chosen_point(relaxed):
    canvas = lsup_scc_1.build(relaxed)
    assert canvas.width == pytest.approx(canvas.sites * SITE_WIDTH)
    assert canvas.sites <= MAX_SITES


# ----------------------------------------------------------------------------
# Vector table and schematic input
# ----------------------------------------------------------------------------

def test_missing_vector_table_fails(tmp_path):
    with pytest.raises(vectors.VectorError):
        vectors.read(tmp_path / "none.csv")


def test_garbled_vector_row_fails(tmp_path):
    path = tmp_path / "vectors.csv"
    lines = vectors.TABLE.read_text().splitlines()
    lines[-1] = lines[-1].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(vectors.VectorError, match="not a number"):
        vectors.read(path)


def test_short_vector_row_fails(tmp_path):
    path = tmp_path / "vectors.csv"
    lines = vectors.TABLE.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(vectors.VectorError, match="fields"):
        vectors.read(path)


def test_schematic_without_a_device_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text("\n".join(line for line in vectors.SCHEMATIC.read_text().splitlines()
                              if not line.startswith("XMP8")))
    with pytest.raises(vectors.VectorError, match="MP8"):
        vectors.schematic(lsup_scc_1.SIZES, path)
