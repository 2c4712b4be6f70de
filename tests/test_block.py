# ----------------------------------------------------------------------------
# test_block.py   steps and inputs of make block
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES
from safesize import block, rules
from safesize.block import BlockError

ROOT   = Path(__file__).parent.parent
LEF    = ROOT / "lef"
CASE   = CASES / "block"
WIDTHS = {name: block.cell_width(LEF / f"{name}.lef") for name in block.CELLS}


@pytest.fixture(scope="module")
def table():
    return rules.load()


# ----------------------------------------------------------------------------
# Doubling with stub checks
# ----------------------------------------------------------------------------

ROUTED = """\
VERSION 5.8 ;
DESIGN safesize_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 12000 ) ;
NETS 2 ;
    - in_l[0] ( PIN in_l[0] ) ( shift_0 A ) + USE SIGNAL
      + ROUTED met2 ( 2990 340 0 ) ( * 6290 )
      NEW met1 ( 2990 6290 ) ( 4830 * )
      NEW met1 ( 2990 6290 ) M1M2_1
      NEW li1 ( 4830 6290 ) L1M1_1 ;
    - shifted[0] ( restore_0 Y ) ( drive_0 A ) + USE SIGNAL
      + ROUTED li1 ( 12190 9350 ) L1M1_1
      NEW met1 ( 12190 9350 ) ( 15410 * ) ;
END NETS
END DESIGN
"""

VIA_M1M2 = "NEW met1 ( 2990 6290 ) M1M2_1"
VIA_IN   = "NEW li1 ( 4830 6290 ) L1M1_1"
VIA_OUT  = "+ ROUTED li1 ( 12190 9350 ) L1M1_1"


def violation_at(net, x, y):
    """A router violation of 40 nm square on a point given in DEF units."""
    return ("Metal Spacing", {net}, "li1", (x / 1000 - 0.02, y / 1000 - 0.02, x / 1000 + 0.02, y / 1000 + 0.02))


def checker(*faults):
    """A check reporting each violation while the DEF text holds one of its forms."""
    def check(text):
        return [violation for violation, forms in faults if any(form in text for form in forms)]
    return check


def forms(table, name, x, y):
    """Text of every two-cut candidate of a single-cut via at (x, y)."""
    return [f"( {x + dx} {y + dy} ) {form}" for form, dx, dy, _ in block.candidates(table, 1000)[name]]


def doubled(replacements):
    text = ROUTED
    for old, new in replacements:
        text = text.replace(old, new)
    return text


def test_clean_check_doubles_every_via_centred_in_round_one(table):
    lines = []
    text, single = block.double(ROUTED, checker(), table, log=lines.append)
    assert text == doubled([(VIA_M1M2, "NEW met1 ( 2990 6290 ) M1M2_2V"),
                            (VIA_IN,   "NEW li1 ( 4830 6290 ) L1M1_2V"),
                            (VIA_OUT,  "+ ROUTED li1 ( 12190 9350 ) L1M1_2V")])
    assert single == []
    assert lines == ["doubling round 1: 3 of 3 pin vias doubled, 0 violations"]


def test_blamed_via_moves_down_half_a_cut_pitch(table):
    # Clean from candidate 2 on, which is the pair moved by -(0.17 + 0.21) / 2 um
    fault = (violation_at("shifted[0]", 12190, 9350), forms(table, "L1M1_1", 12190, 9350)[:2])
    lines = []
    text, single = block.double(ROUTED, checker(fault), table, log=lines.append)
    assert text == doubled([(VIA_M1M2, "NEW met1 ( 2990 6290 ) M1M2_2V"),
                            (VIA_IN,   "NEW li1 ( 4830 6290 ) L1M1_2V"),
                            (VIA_OUT,  "+ ROUTED li1 ( 12190 9160 ) L1M1_2V")])
    assert single == []
    assert len(lines) == 3


def test_via_with_no_clean_candidate_is_kept_single(table):
    fault = (violation_at("shifted[0]", 12190, 9350), forms(table, "L1M1_1", 12190, 9350))
    text, single = block.double(ROUTED, checker(fault), table, log=lambda line: None)
    assert VIA_OUT + "\n" in text
    assert "NEW li1 ( 4830 6290 ) L1M1_2V" in text
    assert [(via.net, via.x, via.y, via.name) for via in single] == [("shifted[0]", 12190, 9350, "L1M1_1")]


@pytest.mark.parametrize("in_forms, settles", [(1, True), (2, False)])
def test_doubling_settles_in_eight_rounds_at_most(table, in_forms, settles):
    # The output via takes seven rounds to fall back to one cut, then the input
    # via needs one more round for each of its failing candidates
    out_single = "( 12190 9350 ) L1M1_1"
    check = checker((violation_at("shifted[0]", 12190, 9350), forms(table, "L1M1_1", 12190, 9350)))
    in_fault = violation_at("in_l[0]", 4830, 6290)
    in_bad = forms(table, "L1M1_1", 4830, 6290)[:in_forms]

    def staged(text):
        found = check(text)
        if out_single in text and any(form in text for form in in_bad):
            found.append(in_fault)
        return found

    if settles:
        text, single = block.double(ROUTED, staged, table, log=lambda line: None)
        assert "NEW li1 ( 4830 6480 ) L1M1_2V" in text
        assert [via.net for via in single] == ["shifted[0]"]
    else:
        with pytest.raises(BlockError, match="did not settle in 8 rounds"):
            block.double(ROUTED, staged, table, log=lambda line: None)


@pytest.mark.parametrize("violation", [
    violation_at("shifted[0]", 18000, 2000),
    violation_at("in_l[1]", 12190, 9350),
], ids=["far", "other_net"])
def test_violation_no_via_explains_fails(table, violation):
    lines = []
    with pytest.raises(BlockError, match="1 violations after doubling that no doubled via explains"):
        block.double(ROUTED, checker((violation, ["_2V"])), table, log=lines.append)
    assert len(lines) == 1


def test_violations_before_doubling_fail(table):
    check = checker((violation_at("shifted[0]", 12190, 9350), ["L1M1_1"]))
    with pytest.raises(BlockError, match="1 violations before doubling"):
        block.double(ROUTED, check, table, log=lambda line: None)


def test_unknown_single_cut_via_fails(table):
    text = ROUTED.replace(VIA_M1M2, "NEW met3 ( 2990 6290 ) M3M4_1")
    with pytest.raises(BlockError, match="no two-cut form: M3M4_1"):
        block.double(text, checker(), table, log=lambda line: None)


# ----------------------------------------------------------------------------
# Router check reports
# ----------------------------------------------------------------------------

REPORT = """\
violation type: Short
\tsrcs: net:out_h[3] net:shifted[1]
\tbbox = (53.5050, 17.8950) - (53.6650, 18.1450) on Layer met1
violation type: Metal Spacing
\tsrcs: net:shifted_n[2] inst:restore_2
\tbbox = (25.8350, 17.9050) - (25.8900, 18.1350) on Layer li1
"""


def test_report_violations_are_read():
    assert block.violations(REPORT) == [
        ("Short", {"out_h[3]", "shifted[1]"}, "met1", (53.505, 17.895, 53.665, 18.145)),
        ("Metal Spacing", {"shifted_n[2]"}, "li1", (25.835, 17.905, 25.89, 18.135)),
    ]
    assert block.violations("") == []


@pytest.mark.parametrize("entry", [0, 1])
def test_violation_without_bbox_fails(entry):
    lines = REPORT.splitlines(keepends=True)
    del lines[3 * entry + 2]
    with pytest.raises(BlockError, match="could not be read"):
        block.violations("".join(lines))


# ----------------------------------------------------------------------------
# Figures of a routed DEF
# ----------------------------------------------------------------------------

# Two rows of 20 sites at 2000 units a micron
FIGURES = """\
VERSION 5.8 ;
DESIGN safesize_block ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 24840 32640 ) ;
ROW ROW_0 safesize_site 2760 8160 N DO 20 BY 1 STEP 920 0 ;
ROW ROW_1 safesize_site 2760 16320 FS DO 20 BY 1 STEP 920 0 ;
COMPONENTS 8 ;
    - tap_0_0 tap_1 + FIXED ( 2760 8160 ) N ;
    - tap_1_0 tap_1 + FIXED ( 2760 16320 ) FS ;
    - restore_0 inv_1 + PLACED ( 4600 8160 ) N ;
    - restore_1 inv_1 + PLACED ( 4600 16320 ) FS ;
    - drive_0 buf_2 + PLACED ( 8280 8160 ) N ;
    - FILLER_0_10 fill_1 + SOURCE DIST + PLACED ( 14720 8160 ) N ;
    - FILLER_0_11 fill_1 + SOURCE DIST + PLACED ( 15640 8160 ) N ;
    - FILLER_1_10 fill_1 + SOURCE DIST + PLACED ( 14720 16320 ) FS ;
END COMPONENTS
SPECIALNETS 1 ;
    - VPWR ( * VPWR ) + USE POWER
      + ROUTED met2 2000 + SHAPE STRIPE ( 1000 0 ) ( * 32640 ) ;
END SPECIALNETS
NETS 2 ;
    - shifted[0] ( restore_0 Y ) ( drive_0 A ) + USE SIGNAL
      + ROUTED met2 ( 4140 8500 ) ( * 15300 )
      NEW met1 ( 4140 15300 ) ( 9660 * )
      NEW met1 ( 4140 15300 ) M1M2_2V
      NEW li1 ( 9660 15300 ) L1M1_2V ;
    - in_l[0] ( PIN in_l[0] ) ( restore_0 A ) + USE SIGNAL
      + ROUTED met2 ( 6900 680 0 ) ( * 2040 )
      NEW met1 ( 5980 2040 ) ( 6900 * ) ;
END NETS
END DESIGN
"""


def test_figures_by_hand():
    # Wire 6800 + 5520 + 1360 + 920 = 14600 units, so 7.30 um. The supply
    # stripe and the vias add nothing.
    assert block.figures(FIGURES) == {
        "die_width_um": 12.42, "die_height_um": 16.32, "rows": 2, "sites_per_row": 20,
        "counts": {"buf_2": 1, "fill_1": 3, "inv_1": 2, "tap_1": 2}, "wire_um": 7.3}


def test_path_of_several_points_counts_every_leg():
    # ( 0 0 ) to ( 1000 0 ) to ( 1000 400 ): 1400 units at 2000 a um, so 0.70 um more
    longer = FIGURES.replace("NETS 2 ;\n", "NETS 3 ;\n    - long ( a A ) ( b A ) + USE SIGNAL\n"
                             "      + ROUTED met1 ( 0 0 ) ( 1000 * ) ( * 400 ) ;\n")
    assert block.figures(longer)["wire_um"] == pytest.approx(7.3 + 0.7)


def test_utilisation_by_hand():
    # (2 x 0.92 + 2 x 1.84 + 3.22) x 4.08 over 2 x 20 x 0.46 x 4.08, so 8.74 / 18.4
    counts = block.figures(FIGURES)["counts"]
    assert block.utilisation(counts, WIDTHS, 2 * 20 * 0.46 * 4.08) == pytest.approx(0.475)


@pytest.mark.parametrize("line, words", [
    ("DIEAREA ( 0 0 ) ( 24840 32640 ) ;\n", "no DIEAREA"),
    ("ROW ROW_0 safesize_site 2760 8160 N DO 20 BY 1 STEP 920 0 ;\n"
     "ROW ROW_1 safesize_site 2760 16320 FS DO 20 BY 1 STEP 920 0 ;\n", "no rows"),
    ("UNITS DISTANCE MICRONS 2000 ;\n", "no UNITS"),
])
def test_figures_of_a_garbled_def_fail(line, words):
    with pytest.raises(BlockError, match=words):
        block.figures(FIGURES.replace(line, ""))


# ----------------------------------------------------------------------------
# Taps of a placed block
# ----------------------------------------------------------------------------

def placed(rows, components):
    """A placed DEF of rows at the given heights and (name, cell, x, y) components."""
    lines = ["VERSION 5.8 ;", "DESIGN safesize_block ;", "UNITS DISTANCE MICRONS 1000 ;",
             "DIEAREA ( 0 0 ) ( 80000 16320 ) ;"]
    lines += [f"ROW ROW_{index} safesize_site 0 {y} N DO 160 BY 1 STEP 460 0 ;" for index, y in enumerate(rows)]
    lines += [f"COMPONENTS {len(components)} ;"]
    lines += [f"    - {name} {cell} + PLACED ( {x} {y} ) N ;" for name, cell, x, y in components]
    lines += ["END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


# Taps at 0 and 40 um, centres 0.46 and 40.46 um
TAPS = [("tap_0_0", "tap_1", 0, 4080), ("tap_0_1", "tap_1", 40000, 4080)]


@pytest.mark.parametrize("x, fault", [
    (13620, False), (13630, True),      # right end 15.00 and 15.01 um past the west tap
    (25460, False), (25450, True),      # left end 15.00 and 15.01 um short of the east tap
])
def test_cell_reach_from_the_nearest_tap(x, fault):
    faults, farthest = block.tap_faults(placed([4080], TAPS + [("restore_0", "inv_1", x, 4080)]), WIDTHS)
    assert faults == (["restore_0 reaches 15.01 um from the nearest tap, over 15.0 um"] if fault else [])
    assert farthest == pytest.approx(15.01 if fault else 15.0)


@pytest.mark.parametrize("east, fault", [(30000, False), (30020, True)])
def test_cell_across_the_midpoint_between_taps(east, fault):
    # Both ends lie near a tap, but the midpoint is 15.00 or 15.01 um from each
    components = [("tap_0_0", "tap_1", 0, 4080), ("tap_0_1", "tap_1", east, 4080),
                  ("shift_3", "lsup_dcvs_1", 2000, 4080)]
    faults, farthest = block.tap_faults(placed([4080], components), WIDTHS)
    assert faults == (["shift_3 reaches 15.01 um from the nearest tap, over 15.0 um"] if fault else [])
    assert farthest == pytest.approx(15.01 if fault else 15.0)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_cell_is_reported_in_either_order(order):
    # restore_0 reaches 10.00 um and restore_1 14.00 um from the west tap
    cells = [("restore_0", "inv_1", 8620, 4080), ("restore_1", "inv_1", 12620, 4080)][::order]
    assert block.tap_faults(placed([4080], TAPS + cells), WIDTHS) == ([], pytest.approx(14.0))


@pytest.mark.parametrize("shifted_row", [4080, 8160])
def test_taps_in_other_columns_fail(shifted_row):
    components = [("tap_0_0", "tap_1", 0, 4080), ("tap_1_0", "tap_1", 0, 8160),
                  ("tap_0_1", "tap_1", 20000, 4080), ("tap_1_1", "tap_1", 20000, 8160)]
    components = [(name, cell, x + 460 if x and y == shifted_row else x, y) for name, cell, x, y in components]
    faults, _ = block.tap_faults(placed([4080, 8160], components), WIDTHS)
    assert faults == ["taps are not in the same columns in every row"]


def test_row_without_a_tap_fails():
    components = TAPS + [("restore_0", "inv_1", 2000, 8160)]
    faults, _ = block.tap_faults(placed([4080, 8160], components), WIDTHS)
    assert faults == ["row at y = 8.16 um has no tap"]


@pytest.mark.parametrize("old, new, words", [
    ("restore_0 inv_1 + PLACED ( 2000 4080 ) N ;", "restore_0 inv_1 ;", "restore_0 is not placed"),
    ("restore_0 inv_1 + PLACED ( 2000 4080 ) N ;", "restore_0 inv_1 + UNPLACED ;", "restore_0 is not placed"),
    ("( 2000 4080 )", "( 2000 4000 )", "restore_0 is not on a row"),
    ("restore_0 inv_1", "restore_0 nand_1", "nand_1, which has no LEF width"),
    ("ROW ROW_0 safesize_site 0 4080 N DO 160 BY 1 STEP 460 0 ;\n", "", "no rows"),
])
def test_garbled_placement_fails(old, new, words):
    text = placed([4080], TAPS + [("restore_0", "inv_1", 2000, 4080)])
    assert old in text
    with pytest.raises(BlockError, match=words):
        block.tap_faults(text.replace(old, new), WIDTHS)


# Taps at sites 0 and 60 of both rows, centres 1.38 and 28.98 um, as the flow places them
def test_taps_of_the_placed_case():
    text = block.read_def(CASE / "placed.def")
    # Both shifters span the midpoint, 15.18 um, so 13.80 um from each tap
    assert block.tap_faults(text, WIDTHS) == ([], pytest.approx(13.8))
    assert sum(cell == "tap_1" for _, cell, _, _ in block.placements(text)) == 4


def test_taps_step_of_the_command_line(capsys):
    assert block.main(["taps", str(CASE / "placed.def"), "--lef", str(LEF)]) == 0
    assert capsys.readouterr().out == "taps: 4 taps, every other cell within 13.80 um of one, 0 faults\n"


def test_taps_step_fails_without_the_east_tap_of_a_row(tmp_path, capsys):
    # Row 0 keeps only its tap at 1.38 um: shift_0 ends at 21.62 um, restore_0 at 31.28 um
    # and constant at 33.12 um
    text = (CASE / "placed.def").read_text()
    placed_def = tmp_path / "placed.def"
    placed_def.write_text(text.replace("    - tap_0_1 tap_1 + FIXED ( 28520 4080 ) N ;\n", ""))
    assert block.main(["taps", str(placed_def), "--lef", str(LEF)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "taps: taps are not in the same columns in every row",
        "taps: shift_0 reaches 20.24 um from the nearest tap, over 15.0 um",
        "taps: restore_0 reaches 29.90 um from the nearest tap, over 15.0 um",
        "taps: constant reaches 31.74 um from the nearest tap, over 15.0 um",
        "taps: 3 taps, every other cell within 31.74 um of one, 4 faults"]


def test_taps_step_of_a_missing_def_fails(tmp_path, capsys):
    assert block.main(["taps", str(tmp_path / "placed.def"), "--lef", str(LEF)]) == 1
    assert "no such DEF file" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Netlists before and after routing
# ----------------------------------------------------------------------------

def test_instances_of_the_written_netlist():
    written = block.instances(ROOT / "block" / "safesize_block.v")
    assert len(written) == 19
    assert written["shift_0"] == "lsup_scc_1" and written["shift_5"] == "lsup_dcvs_1"
    assert written["constant"] == "tie_1"


def test_instances_in_the_routed_style(tmp_path):
    path = tmp_path / "final.v"
    path.write_text("module safesize_block (const_hi,\n    in_l);\n output const_hi;\n input [5:0] in_l;\n\n"
                    " fill_1 FILLER_0_2 ();\n tap_1 tap_0_0 ();\n"
                    " /* lsup_dcvs_1 shift_9 (.A(x)); */\n"
                    " lsup_scc_1 shift_0 (.A(in_l[0]),\n    .Y(shifted_n[0]));\n"
                    " inv_1 \\restore[0]  (.A(shifted_n[0]),\n    .Y(shifted[0]));  // buf_2 drive_9 (\n"
                    "endmodule\n")
    assert block.instances(path) == {"FILLER_0_2": "fill_1", "tap_0_0": "tap_1", "shift_0": "lsup_scc_1",
                                     "restore[0]": "inv_1"}


def test_instance_without_a_space_before_its_ports(tmp_path):
    path = tmp_path / "tight.v"
    path.write_text("module safesize_block (a, b);\n inv_1 restore_0(.A(a), .Y(b));\nendmodule\n")
    assert block.instances(path) == {"restore_0": "inv_1"}


def mutate(netlist, **changes):
    """A copy of {instance: cell} with each change made (None removes the instance)."""
    copy = dict(netlist)
    for name, cell in changes.items():
        if cell is None:
            del copy[name]
        else:
            copy[name] = cell
    return copy


@pytest.mark.parametrize("changes, fault", [
    ({"restore_3": None}, "restore_3 (inv_1) is missing after routing"),
    ({"drive_0": "inv_1"}, "drive_0 is inv_1 after routing, buf_2 before"),
    ({"extra_0": "buf_2"}, "extra_0 (buf_2) was added by the flow"),
    ({"tap_0_0": "tap_1", "FILLER_0_2": "fill_1"}, None),
])
def test_routed_netlist_against_the_written_one(changes, fault):
    written = block.instances(ROOT / "block" / "safesize_block.v")
    assert block.compare_netlists(written, mutate(written, **changes)) == ([fault] if fault else [])


def test_row_cell_not_used_is_reported():
    written = mutate(block.instances(ROOT / "block" / "safesize_block.v"), constant=None)
    assert block.compare_netlists(written, written) == ["row cell tie_1 is not used by the block"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="no such netlist"):
        block.instances(tmp_path / "final.v")


# ----------------------------------------------------------------------------
# Flow inputs
# ----------------------------------------------------------------------------

def run_flow(tmp_path, **environment):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    env = dict(os.environ, BLOCK_OUT=str(tmp_path / "out"), **environment)
    run = subprocess.run(["openroad", "-no_init", "-exit", "block/flow.tcl"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def test_flow_without_a_cell_lef_fails(tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    for path in LEF.glob("*.lef"):
        if path.name != "lsup_scc_1.lef":
            shutil.copy(path, folder)
    code, output = run_flow(tmp_path, BLOCK_LEF=str(folder))
    assert code != 0
    assert f"block: missing input {folder}/lsup_scc_1.lef" in output


def test_flow_of_an_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "empty.v"
    netlist.write_text("module safesize_block (a); input a; endmodule\n")
    code, output = run_flow(tmp_path, BLOCK_NETLIST=str(netlist))
    assert code != 0
    assert f"block: netlist {netlist} has no cell instances" in output


def test_flow_stops_before_routing_on_a_failed_tap_check(tmp_path):
    code, output = run_flow(tmp_path, BLOCK_TAPS="false")
    assert code != 0
    assert "block: tap check of the placed block failed" in output
    assert (tmp_path / "out" / "placed.def").is_file()
    assert not (tmp_path / "out" / "routed.def").exists()


def test_flow_without_a_tap_check_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "BLOCK_TAPS"}
    environment["BLOCK_OUT"] = str(tmp_path / "out")
    run = subprocess.run(["openroad", "-no_init", "-exit", "block/flow.tcl"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "block: BLOCK_TAPS names no tap check command" in run.stdout + run.stderr


# ----------------------------------------------------------------------------
# Checker findings on the block against the pending list
# ----------------------------------------------------------------------------

REPORT_HEAD = ("# safesize check report, written by safesize check\n"
               "rule table  tech/rules.csv\n"
               "layouts     build/block/final.gds\n\n")
CUT_LINE = ("mcon.cuts    layout build/block/final.gds                      (8.885, 14.025) (9.055, 14.195)  "
            "1 mcon between li1 and met1, under 2")
SPACE_LINE = ("m1.2         layout build/block/final.gds                      (20.100, 3.500) (20.230, 3.900)  "
              "met1 0.160 um under 0.170 um")
CUT_ROW = "block:check:mcon.cuts@8.885,14.025   1 mcon between li1 and met1, under 2 (pin via of shift_0/A)\n"
SPACE_ROW = "block:check:m1.2@20.100,3.500        met1 0.160 um under 0.170 um\n"


def checker_report(*lines):
    return REPORT_HEAD + "".join(line + "\n" for line in lines) + \
        f"\ncheck: 1 cells, 0 pairs, {len(lines)} violations in 0.6 s\n"


def test_clean_block_needs_no_row():
    assert block.findings_faults(checker_report(), "safesize:liberty   no Liberty yet\n") == ([], 0)


@pytest.mark.parametrize("rows", [CUT_ROW + SPACE_ROW, SPACE_ROW + CUT_ROW], ids=["in-order", "reversed"])
def test_every_finding_with_its_row_passes(rows):
    assert block.findings_faults(checker_report(CUT_LINE, SPACE_LINE), rows) == ([], 2)


def test_finding_without_a_row_fails():
    faults, count = block.findings_faults(checker_report(CUT_LINE, SPACE_LINE), CUT_ROW)
    assert count == 2
    assert faults == ["block:check:m1.2@20.100,3.500 has no pending row"]


def test_row_without_a_finding_fails():
    faults, _ = block.findings_faults(checker_report(CUT_LINE), CUT_ROW + SPACE_ROW)
    assert faults == ["block:check:m1.2@20.100,3.500 is pending but the checker finds nothing there: "
                      "remove the row"]


def test_row_that_does_not_quote_the_checker_fails():
    row = "block:check:mcon.cuts@8.885,14.025   one cut at a pin\n"
    faults, _ = block.findings_faults(checker_report(CUT_LINE), row)
    assert len(faults) == 1 and "does not quote the checker" in faults[0]


@pytest.mark.parametrize("report, words", [
    (REPORT_HEAD + CUT_LINE + "\n", "no summary line"),
    (checker_report(CUT_LINE).replace("1 violations", "2 violations"), "lists 2 violations, 1 read"),
    (checker_report(CUT_LINE).replace("(8.885, 14.025)", "(8.885 14.025)"), "lists 1 violations, 0 read"),
], ids=["no-summary", "count", "garbled-place"])
def test_garbled_checker_report_fails(report, words):
    with pytest.raises(BlockError, match=words):
        block.findings_faults(report, CUT_ROW)


def test_findings_of_missing_files_fail(tmp_path, capsys):
    assert block.main(["findings", str(tmp_path / "check.txt"), str(tmp_path / "pending")]) == 1
    assert "no such file" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# What the router needs of the technology LEF
# ----------------------------------------------------------------------------

def test_pin_access_needs_the_single_cut_pin_via(tmp_path):
    folder = tmp_path / "lef"
    shutil.copytree(LEF, folder)
    tech = folder / "safesize_tech.lef"
    tech.write_text(re.sub(r"VIA L1M1_1\n.*?END L1M1_1\n", "", tech.read_text(), flags=re.S))
    code, output = run_flow(tmp_path, BLOCK_LEF=str(folder), BLOCK_TAPS="true")
    assert code != 0
    assert "DRT-0073" in output


def test_router_check_needs_the_default_vias(tmp_path):
    script = tmp_path / "check.tcl"
    lines = [f"read_lef {path}" for path in block._lef_files(LEF)]
    lines += [f"read_def {CASE / 'final.def'}",
              f"drt::check_drc -output_file {tmp_path / 'drc.rpt'}"]
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode != 0
    assert "DRT-0234" in run.stdout + run.stderr


def test_router_check_with_the_default_vias_runs(tmp_path):
    check = block.router_check([str(path) for path in block._lef_files(LEF)], tmp_path)
    assert check((CASE / "final.def").read_text()) == []


def test_router_check_finds_a_met1_spacing(tmp_path):
    # A met1 stub of shifted[0] from 2.725 um to its jog leaves 0.04 um to the pin via of in_l[0]
    text = (CASE / "final.def").read_text().replace(
        "      NEW met1 ( 2990 6290 ) ( 4830 * )\n",
        "      NEW met1 ( 2990 6290 ) ( 4830 * )\n      NEW met1 ( 2810 6290 ) ( 2990 * )\n")
    check = block.router_check([str(path) for path in block._lef_files(LEF)], tmp_path)
    assert check(text) == [("Metal Spacing", {"in_l[0]", "shifted[0]"}, "met1", (2.685, 6.205, 2.725, 6.375))]


def test_doubling_with_the_router_check(table, tmp_path):
    # The router's single-cut pin vias, centred where the case has its pairs
    final = (CASE / "final.def").read_text()
    routed = final.replace("L1M1_2V", "L1M1_1")
    check = block.router_check([str(path) for path in block._lef_files(LEF)], tmp_path)
    lines = []
    text, single = block.double(routed, check, table, log=lines.append)
    assert text == final and single == []
    assert lines == ["doubling round 1: 3 of 3 pin vias doubled, 0 violations"]


def test_default_vias_agree_with_the_flow_scripts():
    for script in ("flow.tcl", "finish.tcl"):
        text = (ROOT / "block" / script).read_text()
        assert f"foreach via {{{' '.join(block.DEFAULT_VIAS)}}} {{ drt::detailed_route_set_default_via" in text
