# ----------------------------------------------------------------------------
# test_dcvs_layouts.py   lsup_dcvs_1 generator over the DCVS forms
# ----------------------------------------------------------------------------

import csv
import dataclasses
import itertools
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from safesize import check, dcvs_forms, dcvs_layouts, mos, rules
from safesize.cells import lsup_dcvs_1
from safesize.dcvs_forms import Form
from safesize.layers import LAYERS
from safesize.template import CELL_HEIGHT, MAX_SITES

from conftest import CASES

FOLDER = CASES / "lsup_dcvs_1"
LEF    = Path(__file__).resolve().parents[1] / "lef" / "lsup_dcvs_1.lef"

# Classic and buffered forms: pull-ups in series, inverter fingers, pull-up length in um and
# pull-down fingers, with 0.47 um pull-ups
GRID = [Form(buffered, fingers, stack, length, 0.47, inverter)
        for buffered, stack, inverter, length, fingers in itertools.product(
            (False, True), (1, 2, 3), (1, 2), (2.0, 3.0), (4, 8, 12))]

# Forms of exactly 52 sites, each refused with one more pull-down finger
FULL = [Form(),
        Form(fingers=10, stack=3, length_um=2.0, width_um=0.47, inverter=2),
        Form(buffered=True, fingers=10, stack=3, length_um=2.0, width_um=0.47)]


def misses():
    """Listed misses of the grid: form name and cause."""
    with open(FOLDER / "misses.csv", newline="") as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    assert rows[0] == ["form", "cause"]
    return {row[0]: row[1] for row in rows[1:]}


def sites(relaxed, form):
    return lsup_dcvs_1.build(relaxed, **dcvs_forms.generator_sizes(form)).sites


@pytest.fixture(scope="module")
def checker():
    return check.Checker(rules.load(rules.DEFAULT_TABLE))


def judged(checker, arguments, path):
    """Findings of safesize check on the cell drawn with the arguments, alone and beside
    itself in every flip."""
    lsup_dcvs_1.lsup_dcvs_1(**arguments).write_gds(path, with_metadata=False)
    return check.library(checker, {lsup_dcvs_1.NAME: check.read(path)}).findings


def port_nets(path, pins):
    """Net of each pin in a GDS, its conducting layers joined through their cuts.

    The relaxed checker judges shapes, not nets, so a short between two ports
    is looked for here.
    """
    layout = kdb.Layout()
    layout.read(str(path))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.top_cell(), []))
    diff, tap, poly, licon, li1, mcon, met1, via, met2 = (
        l2n.make_layer(layout.layer(*getattr(LAYERS, name)), name)
        for name in ("DIFF_DRAWING", "TAP_DRAWING", "POLY_DRAWING", "LICON1_DRAWING", "LI1_DRAWING",
                     "MCON_DRAWING", "MET1_DRAWING", "VIA_DRAWING", "MET2_DRAWING"))

    # sources and drains are the diffusion outside the gates
    terminals = diff - poly
    l2n.register(terminals, "terminals")
    for lower, cut, upper in ((terminals, licon, li1), (tap, licon, li1), (poly, licon, li1),
                              (li1, mcon, met1), (met1, via, met2)):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    for conductor in (terminals, tap, poly, li1, met1, met2):
        l2n.connect(conductor)
    l2n.extract_netlist()

    conductors = {"li1": li1, "met1": met1, "met2": met2}
    return {pin.name: l2n.probe_net(conductors[pin.layer], kdb.DPoint(pin.box.xc, pin.box.yc)).cluster_id
            for pin in pins}


# ----------------------------------------------------------------------------
# Default form
# ----------------------------------------------------------------------------

def test_the_default_form_draws_the_committed_size(relaxed):
    width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", LEF.read_text()).groups())
    canvas = lsup_dcvs_1.build(relaxed, **dcvs_forms.generator_sizes(Form()))
    assert (canvas.width, CELL_HEIGHT) == pytest.approx((width, height))
    assert lsup_dcvs_1.build(relaxed).width == pytest.approx(width)


def test_only_the_default_call_takes_the_library_name(relaxed):
    arguments = dcvs_forms.generator_sizes(Form(fingers=6, length_um=2.0, width_um=0.47))
    names = {lsup_dcvs_1.lsup_dcvs_1().name}
    for stack, buffered in ((1, False), (2, False), (1, True)):
        names.add(lsup_dcvs_1.lsup_dcvs_1(**dict(arguments, stack=stack, buffered=buffered)).name)
    assert lsup_dcvs_1.NAME in names and len(names) == 4


# ----------------------------------------------------------------------------
# Grid of forms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("form", GRID, ids=[form.name for form in GRID])
def test_form_draws_clean_within_the_row_or_is_refused(relaxed, checker, tmp_path, form):
    arguments = dcvs_forms.generator_sizes(form)
    try:
        canvas = lsup_dcvs_1.build(relaxed, **arguments)
    except mos.DeviceError as error:
        print(f"refused, {form.name}: {error}")
        return
    assert canvas.sites <= MAX_SITES
    findings = judged(checker, arguments, tmp_path / "cell.gds")
    causes = {finding.rule for _, finding in findings}
    nets = port_nets(tmp_path / "cell.gds", canvas.pins)
    if len(set(nets.values())) < len(nets):
        causes.add("ports joined")
    outcome = "; ".join(sorted(causes))
    listed = misses()
    if form.name in listed:
        assert outcome, f"{form.name} now draws clean: remove its row from misses.csv"
        print(f"listed miss, {form.name}: {listed[form.name]} ({outcome})")
    else:
        assert not outcome, f"{form.name}: {outcome}"


@pytest.mark.parametrize("second", [
    {"MNB": ("nfet_01v8_lvt", 0.75, 0.35, 1)},
    {"MPB": ("pfet_01v8_lvt", 0.60, 0.35, 1)},
    {"MNB": ("nfet_01v8_lvt", 0.75, 0.35, 2), "MPB": ("pfet_01v8_lvt", 0.60, 0.35, 2)},
], ids=["mnb", "mpb", "both"])
def test_a_second_inverter_of_its_own_size_draws_clean(relaxed, checker, tmp_path, second):
    arguments = dcvs_forms.generator_sizes(Form(buffered=True, fingers=6, length_um=2.0, width_um=0.47))
    arguments["sizes"].update(second)
    assert not judged(checker, arguments, tmp_path / "cell.gds")
    nets = port_nets(tmp_path / "cell.gds", lsup_dcvs_1.build(relaxed, **arguments).pins)
    assert len(set(nets.values())) == len(nets)


def test_ports_of_the_default_cell_lie_on_five_nets(relaxed, tmp_path):
    lsup_dcvs_1.lsup_dcvs_1().write_gds(tmp_path / "cell.gds", with_metadata=False)
    nets = port_nets(tmp_path / "cell.gds", lsup_dcvs_1.build(relaxed).pins)
    assert sorted(nets) == sorted(lsup_dcvs_1.PORTS) and len(set(nets.values())) == 5


# ----------------------------------------------------------------------------
# Width
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("form", FULL, ids=[form.name for form in FULL])
def test_one_more_pull_down_finger_takes_a_full_form_past_the_row(relaxed, form):
    assert sites(relaxed, form) == MAX_SITES
    with pytest.raises(mos.DeviceError, match=f"over the {MAX_SITES}-site limit"):
        sites(relaxed, dataclasses.replace(form, fingers=form.fingers + 1))


@pytest.mark.parametrize("buffered", [False, True], ids=["classic", "buffered"])
def test_the_width_grows_with_the_stack_and_the_fingers(relaxed, buffered):
    stacks = [sites(relaxed, Form(buffered, 4, stack, 2.0, 0.47)) for stack in (1, 2, 3)]
    fingers = [sites(relaxed, Form(buffered, count, 1, 2.0, 0.47)) for count in (4, 8, 10)]
    assert stacks == sorted(set(stacks)) and fingers == sorted(set(fingers))


def test_no_form_of_the_grid_narrows_with_a_larger_stack_or_more_fingers(relaxed):
    def width(form):
        try:
            return sites(relaxed, form)
        except mos.DeviceError:
            return MAX_SITES + 1
    for form in GRID:
        base = width(form)
        assert width(dataclasses.replace(form, stack=form.stack + 1)) >= base, form.name
        assert width(dataclasses.replace(form, fingers=form.fingers + 1)) >= base, form.name


# ----------------------------------------------------------------------------
# Views for signoff
# ----------------------------------------------------------------------------

def test_a_form_is_written_with_its_schematic_and_configuration(relaxed, tmp_path):
    form = dcvs_layouts.LVS_FORMS[0]
    config = dcvs_layouts.draw(form, tmp_path)
    folder = tmp_path / form.name
    layout = kdb.Layout()
    layout.read(str(folder / "lsup_dcvs_1.gds"))
    assert layout.top_cell().name == lsup_dcvs_1.NAME
    assert "MACRO lsup_dcvs_1" in (folder / "lsup_dcvs_1.lef").read_text()
    assert (folder / "lsup_dcvs_1.cdl").read_text() == dcvs_forms.netlist(form)
    assert f'layout    = "{folder}/{{cell}}.gds"' in config.read_text()


def test_the_lvs_forms_are_drawn(relaxed):
    kinds = {(form.buffered, form.stack, form.inverter) for form in dcvs_layouts.LVS_FORMS}
    assert kinds == {(False, 2, 2), (True, 1, 1)}
    assert all(sites(relaxed, form) <= MAX_SITES for form in dcvs_layouts.LVS_FORMS)
