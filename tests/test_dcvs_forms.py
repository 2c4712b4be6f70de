# ----------------------------------------------------------------------------
# test_dcvs_forms.py   DCVS form study of lsup_dcvs_1
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from safesize import bisection, dcvs_forms, schematic_runs
from safesize.dcvs_forms import Form, FormError


def devices(text):
    """Device lines of a netlist with their spacing made single and their sizes as numbers."""
    lines = [" ".join(line.split()) for line in text.splitlines() if line.startswith("X")]
    return [re.sub(r"\b([WL])=([0-9.]+)", lambda match: f"{match.group(1)}={float(match.group(2)):g}", line)
            for line in lines]


def row(name, ss, tt, area=50.0, sites=27):
    return {"form": name, "buffered": False, "fingers": 8, "stack": 1, "length_um": 2.0,
            "width_um": 0.47, "inverter": 1, "sites": sites, "area_um2": area,
            "vddl_min_tt_v": tt, "vddl_min_ss_v": ss, "status_tt": "found" if tt else "not found",
            "status_ss": "found" if ss else "not found", "runs": 22, "reason": ""}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_the_committed_schematic_is_the_chosen_form():
    committed = Path("cells/lsup_dcvs_1.cdl").read_text()
    assert devices(committed) == devices(dcvs_forms.netlist(dcvs_forms.CHOSEN))


def test_a_stack_runs_in_series_from_vpwr():
    text = dcvs_forms.netlist(Form(stack=3, length_um=2.0))
    lines = devices(text)
    assert "XMP1A P11 R VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.55 L=2" in lines
    assert "XMP1B P12 R P11 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.55 L=2" in lines
    assert "XMP1C L R P12 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.55 L=2" in lines
    assert "XMP2C R L P22 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.55 L=2" in lines
    assert not any(line.startswith("XMP1 ") for line in lines)


def test_the_buffered_form_drives_mn1_from_its_second_inverter():
    lines = devices(dcvs_forms.netlist(Form(buffered=True, inverter=2)))
    assert "XMNB AA AB VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.95 L=0.35 m=2" in lines
    assert "XMPB AA AB VDDL VDDL sky130_fd_pr__pfet_01v8_lvt W=0.8 L=0.35 m=2" in lines
    assert any(re.match(r"XMN1 L AA VGND ", line) for line in lines)
    assert any(re.match(r"XMN2 R AB VGND ", line) for line in lines)


@pytest.mark.parametrize("form", [Form(fingers=0), Form(stack=0), Form(inverter=1.5),
                                  Form(length_um=0.0), Form(width_um=-0.47)])
def test_a_garbled_form_fails(form):
    with pytest.raises(FormError):
        dcvs_forms.netlist(form)


def test_the_grid_holds_every_combination_and_the_first_cut():
    forms = dcvs_forms.grid()
    count = (len(dcvs_forms.KINDS) * len(dcvs_forms.FINGERS) * len(dcvs_forms.STACKS)
             * len(dcvs_forms.TOTAL_LENGTHS) * len(dcvs_forms.INVERTERS))
    assert len(forms) == count + 1
    assert len(set(forms)) == len(forms)
    assert forms[-1] == dcvs_forms.FIRST_CUT
    assert Form(False, 8, 3, round(7.0 / 3, 3), 0.47, 2) in forms


# ----------------------------------------------------------------------------
# Decision
# ----------------------------------------------------------------------------

def test_best_takes_the_lowest_ss_in_both_orders():
    low, high = row("low", 0.48, 0.46), row("high", 0.49, 0.44)
    assert dcvs_forms.best([low, high])["form"] == "low"
    assert dcvs_forms.best([high, low])["form"] == "low"


def test_best_breaks_an_ss_tie_by_tt_then_area_in_both_orders():
    first, second = row("a", 0.48, 0.46), row("b", 0.48, 0.45)
    assert dcvs_forms.best([first, second])["form"] == "b"
    assert dcvs_forms.best([second, first])["form"] == "b"
    small, large = row("small", 0.48, 0.46, area=40.0), row("large", 0.48, 0.46, area=60.0)
    assert dcvs_forms.best([small, large])["form"] == "small"
    assert dcvs_forms.best([large, small])["form"] == "small"


def test_best_leaves_out_undrawn_forms_and_missing_corners():
    undrawn = row("undrawn", 0.40, 0.38, area=None, sites=None)
    no_tt = row("no_tt", 0.41, None)
    drawn = row("drawn", 0.50, 0.47)
    assert dcvs_forms.best([undrawn, no_tt, drawn])["form"] == "drawn"
    assert dcvs_forms.best([undrawn, no_tt]) is None


def test_meets_at_ss_just_inside_and_just_past_the_vddl():
    assert dcvs_forms.meets_at_ss(row("in", 0.4, 0.38))
    assert not dcvs_forms.meets_at_ss(row("past", 0.4001, 0.38))
    assert not dcvs_forms.meets_at_ss(row("none", None, 0.38))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_rows_join_both_corners_and_name_undrawn_forms():
    drawn, undrawn = Form(fingers=8), Form(fingers=14)
    areas = {drawn: (40, 75.072, ""), undrawn: (None, None, "57 sites is over the 52-site limit")}
    results = [{"form": drawn, "corner": corner, "status": "found", "vddl_min_v": value,
                "runs": 11, "reason": ""} for corner, value in (("tt", 0.47), ("ss", 0.5))]
    rows = dcvs_forms.rows_of([drawn, undrawn], areas, results)
    assert rows[0]["vddl_min_tt_v"] == 0.47 and rows[0]["vddl_min_ss_v"] == 0.5
    assert rows[0]["runs"] == 22
    assert rows[1]["status_ss"] == "not drawn" and "52-site" in rows[1]["reason"]


def test_the_table_reads_back(tmp_path):
    path = tmp_path / "forms.csv"
    rows = [row("a", 0.48, 0.46), row("b", None, None, area=None, sites=None)]
    rows[1]["status_tt"] = rows[1]["status_ss"] = "not drawn"
    dcvs_forms.write_table(rows, path)
    back = dcvs_forms.read_table(path)
    assert back[0]["vddl_min_ss_v"] == 0.48 and back[0]["buffered"] is False
    assert back[1]["sites"] is None


@pytest.mark.parametrize("change", [
    ("vddl_min_ss_v", "vddl_min_ss"),      # a column renamed
    ("0.48", "0.4x8"),                     # an unparsed number
    (",found,found,", ",found,not found,"),  # a value with no finding
])
def test_a_garbled_table_fails(tmp_path, change):
    path = tmp_path / "forms.csv"
    dcvs_forms.write_table([row("a", 0.48, 0.46)], path)
    path.write_text(path.read_text().replace(*change, 1))
    with pytest.raises(FormError):
        dcvs_forms.read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(FormError):
        dcvs_forms.read_table(tmp_path / "none.csv")


# ----------------------------------------------------------------------------
# Event times, against crossings worked by hand
# ----------------------------------------------------------------------------

def ramp_waves():
    """L falls linearly from 1.8 V at 1.6 us to 0 V at 1.8 us, so it passes 0.9 V at
    1.7 us, 200 ns after A rises at 1.5 us; Y stays high and never crosses."""
    time = np.linspace(0.0, 3e-6, 3001)
    l_node = np.interp(time, [0, 1.6e-6, 1.8e-6, 3e-6], [1.8, 1.8, 0.0, 0.0])
    wave = {"time": time, "v(y)": np.full_like(time, 1.8)}
    inner = {"time": time, "v(xdut.l)": l_node}
    return wave, inner


def test_event_times_match_a_hand_worked_ramp():
    times = dcvs_forms.event_times(*ramp_waves(), vddl=0.4)
    assert times["l_a_rise_ns"] == pytest.approx(200.0, abs=1.0)
    assert times["y_a_rise_ns"] is None
    assert times["l_a_fall_ns"] is None
    assert "ab_a_rise_ns" not in times


def test_event_times_take_the_flipped_sense_after_a_falls():
    wave, inner = ramp_waves()
    inner["v(xdut.l)"] = 1.8 - inner["v(xdut.l)"]
    times = dcvs_forms.event_times(wave, inner, vddl=0.4, rise=1.1e-6, fall=1.5e-6)
    assert times["l_a_fall_ns"] == pytest.approx(200.0, abs=1.0)
    assert times["l_a_rise_ns"] is None


# ----------------------------------------------------------------------------
# Area and the committed map
# ----------------------------------------------------------------------------

def test_the_first_cut_area_is_its_lef_size():
    size = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+)", Path("lef/lsup_dcvs_1.lef").read_text())
    sites, area, reason = dcvs_forms.drawn(dcvs_forms.CHOSEN)
    assert reason == ""
    assert area == pytest.approx(float(size.group(1)) * float(size.group(2)), abs=1e-3)


def test_the_chosen_form_is_the_best_of_the_committed_map():
    chosen = dcvs_forms.best(dcvs_forms.read_table())
    assert chosen is not None
    assert chosen["form"] == dcvs_forms.CHOSEN.name


def test_the_map_at_tt_against_a_second_simulation(tmp_path):
    """The first-cut form's bisected VDDL at tt, run again at the benches' 0.25 ns step:
    the value passes and a value one bracket (3.3 mV) and a little lower fails."""
    rows = {row["form"]: row for row in dcvs_forms.read_table()}
    value = rows[dcvs_forms.FIRST_CUT.name]["vddl_min_tt_v"]
    limits = bisection.level_limits(dcvs_forms.ROWS)
    text = dcvs_forms.netlist(dcvs_forms.FIRST_CUT)
    above = schematic_runs.figures_at(tmp_path / "above", text, dcvs_forms.DECK, "tt", value)
    below = schematic_runs.figures_at(tmp_path / "below", text, dcvs_forms.DECK, "tt", value - 0.004)
    assert bisection.meets_levels(above, limits)
    assert not bisection.meets_levels(below, limits)


def test_best_by_group_keeps_drawn_and_wide_forms_apart():
    drawn_low, drawn_high = row("drawn_low", 0.48, 0.46), row("drawn_high", 0.49, 0.46)
    stacked = dict(row("stacked", 0.47, 0.45), stack=2)
    wide = dict(row("wide", 0.41, 0.38, area=None, sites=None), runs=22)
    groups = dcvs_forms.best_by_group([drawn_high, wide, stacked, drawn_low])
    assert [(where, chosen["form"]) for where, chosen in groups] == [
        ("drawn", "drawn_low"), ("drawn", "stacked"), ("wider than a row", "wide")]
    assert groups[-1][1]["sites"] is None
