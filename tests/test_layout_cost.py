# ----------------------------------------------------------------------------
# test_layout_cost.py   node capacitance hand sum and bench comparison
# ----------------------------------------------------------------------------

import csv
import shutil
import sys
from pathlib import Path

import pytest

from conftest import CASES
from safesize import layout_cost

CASE = CASES / "layout_cost"
ROOT = Path(__file__).parent.parent
TT = "tt_027C_1v80"

# Held state of tiny.spice: A low, so X1 is on and holds r at VPWR, and X0 pulls Y low
HELD = {"a": 0.0, "vddl": 0.4, "vgnd": 0.0, "vpwr": 1.8, "y": 0.0, "r": 1.8}


@pytest.fixture(scope="module")
def kit():
    return layout_cost.Kit(layout_cost.MODELS, "tt")


def tiny(name="tiny.spice"):
    return layout_cost.read_netlist(CASE / name, "tiny")


def total(terms):
    return sum(term["farads"] for term in terms)


# ----------------------------------------------------------------------------
# Hand sum
# ----------------------------------------------------------------------------

def test_hand_sum_of_the_tiny_netlist_by_hand(kit):
    # Kit values at tt, eps0 = 8.8541878128e-12 F/m, r at 1.8 V.
    #
    # X0, nfet_01v8 W 0.5 L 0.5, gate on r: Vgs 1.8 V, Vds 0, so on and linear, and the
    # whole oxide counts. Cox = 3.9 eps0 / 4.148 nm = 8.32481e-3 F/m2, L = 0.5 - 2 dlc
    # (9.87908 nm) = 0.480242 um, so Cox W L = 1.998962 fF. Overlaps 2 x (cgso 2.449068e-10
    # + cf 1.4067e-12) x 0.5 um = 0.246313 fF, cgbo 1e-13 x 0.480242 um = 0.000048 fF.
    # Gate term 2.245324 fF.
    #
    # X1, pfet_01v8_hvt W 1 L 0.5, drain on r, gate on A: Vsg 1.8 V, Vsd 0, on and linear,
    # so half its oxide goes to the drain. Cox = 3.9 eps0 / 4.23 nm = 8.16337e-3 F/m2,
    # L = 0.5 - 2 dlc (-2.56 nm) = 0.50512 um, half of Cox W L = 2.061757 fF. The gate
    # lies 1.8 V below the drain, which accumulates the overlap, so cgdl counts: (cgdo
    # 5.93202e-11 + cf 1.2e-11 + cgdl 7.513892e-12) x 1 um = 0.078834 fF. The drain sits at
    # the bulk's voltage, so its junction is at zero bias, scaled by sw_func_psd_nw_cj =
    # 0.0007408 / 7.3802e-4 = 1.003767: area 7.433e-4 x 1 um2 = 0.746100 fF, side
    # 9.2435e-11 x (4 - 1) um = 0.278349 fF, gate edge 2.4701e-10 x 1 um = 0.247940 fF,
    # junction 1.272390 fF.
    #
    # Cw0 2 fF. Sum 2.245324 + 2.061757 + 0.078834 + 1.272390 + 2 = 7.658305 fF.
    terms = layout_cost.hand_terms(tiny(), "r", HELD, kit)
    found = {(term["kind"], term["item"]): term for term in terms}
    assert set(found) == {("gate", "X0"), ("channel", "X1"), ("overlap", "X1"),
                          ("junction", "X1"), ("wiring", "Cw0")}
    assert found[("gate", "X0")]["region"] == "on, linear"
    assert found[("gate", "X0")]["farads"] == pytest.approx(2.245324e-15, rel=1e-5)
    assert found[("channel", "X1")]["farads"] == pytest.approx(2.061757e-15, rel=1e-5)
    assert found[("overlap", "X1")]["farads"] == pytest.approx(0.078834e-15, rel=1e-4)
    assert found[("junction", "X1")]["farads"] == pytest.approx(1.272390e-15, rel=1e-5)
    assert total(terms) == pytest.approx(7.658305e-15, rel=1e-5)


@pytest.mark.parametrize("hand, simulated, agreed", [
    (1.199, 1.0, True), (1.201, 1.0, False), (0.801, 1.0, True), (0.799, 1.0, False),
    (2.0, 1.0, False), (0.5, 1.0, False),
])
def test_tolerance_just_inside_and_just_past(hand, simulated, agreed):
    assert layout_cost.TOLERANCE == 0.2
    assert layout_cost.agrees(hand * 1e-15, simulated * 1e-15) is agreed


def test_tiny_netlist_agrees_and_its_doubled_wiring_does_not(tmp_path, kit):
    # One ngspice run, held with A low as in HELD
    result = layout_cost.measure_node(CASE / "tiny.spice", "tiny", "r", TT, "a_low",
                                      tmp_path / "run")
    assert result["volts"]["r"] == pytest.approx(1.8, abs=1e-3)
    assert result["agrees"]
    doubled = layout_cost.hand_terms(tiny("tiny_doubled.spice"), "r", result["volts"], kit)
    assert total(doubled) == pytest.approx(result["hand"] + 2e-15, rel=1e-9)
    assert not layout_cost.agrees(total(doubled), result["simulated"])


# ----------------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------------

def test_a_missing_net_fails():
    with pytest.raises(layout_cost.CostError, match="no net q in tiny"):
        layout_cost.find_net(tiny(), "q")


def test_a_garbled_netlist_line_fails():
    with pytest.raises(layout_cost.CostError,
                       match=r"tiny_garbled.spice:4: unparsed device line: X1 r A VPWR w=1"):
        tiny("tiny_garbled.spice")


def test_a_size_with_a_unit_fails(tmp_path):
    netlist = tmp_path / "unit.spice"
    netlist.write_text((CASE / "tiny.spice").read_text().replace("w=0.5 l=0.5", "w=0.5u l=0.5"))
    with pytest.raises(layout_cost.CostError, match="w=0.5u of X0 carries a unit"):
        layout_cost.read_netlist(netlist, "tiny")


def test_a_missing_netlist_fails_and_says_so_in_the_table(tmp_path):
    table = tmp_path / "node.csv"
    status = layout_cost.main(["node", "--netlist", str(tmp_path / "none.spice"),
                               "--node-table", str(table), "--out", str(tmp_path)])
    assert status == 2
    rows = list(csv.DictReader(table.read_text().split("\n")[1:]))
    assert rows[-1]["region"] == "error" and "no extracted netlist" in rows[-1]["detail"]


def test_the_node_part_reads_the_extracted_netlist_by_default(tmp_path, monkeypatch):
    # A project root of its own, where signoff extract would write build/extracted/tiny.spice
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(CASE / "tiny.spice", tmp_path / "build" / "extracted" / "tiny.spice")
    monkeypatch.chdir(tmp_path)
    table = tmp_path / "node.csv"
    status = layout_cost.main(["node", "--cell", "tiny", "--net", "r", "--state", "a_low",
                               "--node-table", str(table), "--out", str(tmp_path / "out")])
    assert status == 0
    rows = list(csv.DictReader(table.read_text().split("\n")[1:]))
    assert "error" not in [row["region"] for row in rows]


def test_the_node_part_without_an_extracted_netlist_names_the_default(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    table = tmp_path / "node.csv"
    status = layout_cost.main(["node", "--cell", "tiny", "--net", "r", "--node-table", str(table),
                               "--out", str(tmp_path / "out")])
    assert status == 2
    rows = list(csv.DictReader(table.read_text().split("\n")[1:]))
    assert rows[-1]["detail"] == "build/extracted/tiny.spice: no extracted netlist"


def test_a_section_the_kit_lacks_fails():
    with pytest.raises(layout_cost.CostError, match="no section nokit"):
        layout_cost.Kit(layout_cost.MODELS, "nokit")


def test_the_kit_gives_the_bin_and_corner_of_a_device(kit):
    typical = kit.device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.5)
    slow = layout_cost.Kit(layout_cost.MODELS, "ss").device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.5)
    assert typical["bin"] == "phighvt_model.29"
    assert typical["toxe"] == pytest.approx(4.23e-9)
    # the slow corner thickens the oxide from 4.148 nm to 4.3 nm, which thins the overlaps
    assert slow["cgso"] == pytest.approx(typical["cgso"] * 4.148 / 4.3, rel=1e-9)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def test_a_missing_figure_fails_the_comparison(tmp_path):
    table = tmp_path / "layout.csv"
    stub = f"{sys.executable} {CASE / 'signoff_stub.py'}"
    status = layout_cost.main(["benches", "--signoff", stub, "--bench-table", str(table),
                               "--out", str(tmp_path)])
    assert status == 1
    lines = table.read_text().split("\n")
    assert lines[0] == "# layout.csv   written by make scc-layout (src/safesize/layout_cost.py)"
    rows = {(row["bench"], row["corner"], row["figure"]): row for row in csv.DictReader(lines[1:])}
    assert len(rows) == 20
    missing = rows[("scc1", "ss_027C_1v80", "delay_rise_ns")]
    assert missing["extracted"] == "missing" and missing["added_percent"] == "missing"
    assert missing["schematic"] == "160"
    assert missing["reason"] == "extracted: the run printed no delay_rise_ns"
    found = rows[("scc1_paper", "ss_027C_1v80", "delay_rise_ns")]
    assert float(found["added"]) == pytest.approx(16.0)
    assert float(found["added_percent"]) == pytest.approx(10.0)


def test_an_extracted_run_on_the_schematic_is_missing():
    text = ("scc1 tt_027C_1v80: delay_rise_ns=160.94, delay_fall_ns=149.89\n"
            "Not a sign-off. Schematic of lsup_scc_1; runs in "
            "build/signoff/safesize.sim.scc1/spec\n")
    figures, problem = layout_cost.read_sim(text, 0, "scc1", TT, "extracted")
    assert figures == {}
    assert "has no layout" in problem
    figures, problem = layout_cost.read_sim(text, 0, "scc1", TT, "schematic")
    assert problem is None and figures["delay_rise_ns"] == 160.94


def test_a_signoff_error_is_missing():
    text = "SIGNOFF ERROR: there is no corner nokit; there are tt_027C_1v80, ss_027C_1v80\n"
    figures, problem = layout_cost.read_sim(text, 2, "scc1", "nokit", "schematic")
    assert figures == {}
    assert problem.startswith("signoff sim exited with 2: SIGNOFF ERROR")
