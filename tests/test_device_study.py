# ----------------------------------------------------------------------------
# test_device_study.py   device flavour study of both shifters
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from safesize import device_study as study

ROOT      = Path(__file__).parent.parent
SCC, DCVS = study.SHIFTERS
SCC_TEXT  = (ROOT / SCC.netlist).read_text()
TOLERANCE = 0.02

# A DCVS of a later form: stacked pull-ups and a second input inverter
STACKED = """\
.SUBCKT lsup_dcvs_1 A VDDL VGND VPWR Y
XMNI AB A  VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.95 L=0.35
XMPI AB A  VDDL VDDL sky130_fd_pr__pfet_01v8_lvt W=0.8  L=0.35
XMNB AA AB VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.95 L=0.35
XMPB AA AB VDDL VDDL sky130_fd_pr__pfet_01v8_lvt W=0.8  L=0.35
XMN1 L  AA VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.51 L=0.35 m=11
XMN2 R  AB VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.51 L=0.35 m=11
XMP1A P11 R VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.55 L=3.7
XMP1B L   R P11  VPWR sky130_fd_pr__pfet_01v8_hvt W=0.55 L=3.7
XMP2A P21 L VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.55 L=3.7
XMP2B R   L P21  VPWR sky130_fd_pr__pfet_01v8_hvt W=0.55 L=3.7
XMNO Y  R  VGND VGND sky130_fd_pr__nfet_01v8     W=1    L=0.18
XMPO Y  R  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.92 L=0.18
.ENDS lsup_dcvs_1
"""


def role(shifter, name):
    return next(item for item in shifter.roles if item.name == name)


def changed(before, after):
    """Indexes of the lines that differ."""
    old, new = before.split("\n"), after.split("\n")
    assert len(old) == len(new)
    return [index for index, (a, b) in enumerate(zip(old, new)) if a != b]


def one_device(model, width, length):
    return f"XMP1 D G VPWR VPWR sky130_fd_pr__{model} W={width} L={length}\n"


# ----------------------------------------------------------------------------
# Roles and swaps
# ----------------------------------------------------------------------------

def test_a_swap_changes_exactly_the_role_devices():
    devices = study.read_devices(SCC_TEXT)
    names = study.role_devices(devices, role(SCC, "pull-ups"))
    assert names == ["MP5", "MP6"]
    swapped, notes = study.swap(SCC_TEXT, names, "pfet_01v8")
    assert changed(SCC_TEXT, swapped) == sorted(devices[name].index for name in names)
    assert notes == ""
    lines = swapped.split("\n")
    for name in names:
        before = SCC_TEXT.split("\n")[devices[name].index]
        assert lines[devices[name].index] == before.replace("pfet_01v8_hvt", "pfet_01v8")


def test_every_variant_of_a_role_changes_only_its_devices():
    found, plan = study.variants(SCC, SCC_TEXT)
    devices = study.read_devices(SCC_TEXT)
    by_key = {variant.key: variant for variant in found}
    assert by_key["chosen"].text == SCC_TEXT
    for _, names, model, keys in plan:
        assert keys[model] == "chosen"
        for flavour, key in keys.items():
            if key != "chosen":
                assert changed(SCC_TEXT, by_key[key].text) == sorted(devices[name].index
                                                                     for name in names)
                assert all(study.read_devices(by_key[key].text)[name].model == flavour
                           for name in names)


def test_a_stack_is_taken_whole_and_a_second_inverter_joins_the_input_roles():
    devices = study.read_devices(STACKED)
    assert study.role_devices(devices, role(DCVS, "pull-ups")) == ["MP1A", "MP1B", "MP2A", "MP2B"]
    assert study.role_devices(devices, role(DCVS, "input inverter PMOS")) == ["MPI", "MPB"]
    found, _ = study.variants(DCVS, STACKED)
    swapped = next(variant for variant in found if variant.key == "pull_ups-pfet_01v8").text
    assert len(changed(STACKED, swapped)) == 4
    assert study.read_devices(swapped)["MP1B"].model == "pfet_01v8"


@pytest.mark.parametrize("length, raised", [(0.345, True), (0.35, False), (0.355, False)])
def test_the_lvt_pmos_length_floor(length, raised):
    text = one_device("pfet_01v8_hvt", 0.8, length)
    swapped, notes = study.swap(text, ["MP1"], "pfet_01v8_lvt")
    device = study.read_devices(swapped)["MP1"]
    assert device.length == (0.35 if raised else length)
    assert notes == ("MP1 L 0.345 to 0.35 um" if raised else "")


@pytest.mark.parametrize("width, raised", [(0.465, True), (0.47, False), (0.475, False)])
def test_the_hvt_pmos_width_floor(width, raised):
    text = one_device("pfet_01v8", width, 0.5)
    swapped, notes = study.swap(text, ["MP1"], "pfet_01v8_hvt")
    device = study.read_devices(swapped)["MP1"]
    assert device.width == (0.47 if raised else width)
    assert notes == ("MP1 W 0.465 to 0.47 um" if raised else "")


def test_a_role_device_missing_from_the_cdl_fails():
    text = re.sub(r"^XMP4 .*\n", "", SCC_TEXT, flags=re.M)
    with pytest.raises(study.FlavourError, match="no device MP4 for the headers"):
        study.variants(SCC, text)


@pytest.mark.parametrize("line", [
    "XMN1 L A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.76",
    "XMN1 L A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.76 L=abc",
    "XMN1 L A VGND sky130_fd_pr__nfet_01v8_lvt W=0.76 L=0.755",
    "XMN1 L A VGND VGND sky130_fd_pr__nfet_09v9 W=0.76 L=0.755",
])
def test_a_garbled_device_line_fails(line):
    text = re.sub(r"^XMN1 .*$", line, SCC_TEXT, flags=re.M)
    with pytest.raises(study.FlavourError, match="garbled device line"):
        study.variants(SCC, text)


# ----------------------------------------------------------------------------
# Worst and least
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(120.0, 95.0), (95.0, 120.0)])
def test_worst_delay_takes_the_later_edge(rise, fall):
    assert study.worst_delay({"delay_rise_ns": rise, "delay_fall_ns": fall}) == 120.0


def test_worst_delay_without_a_crossing_is_blank():
    assert study.worst_delay({"delay_rise_ns": 120.0}) is None


def flavour_row(flavour, vddl, status="ok"):
    return {"flavour": flavour, "vddl_min_v": vddl, "status": status}


@pytest.mark.parametrize("reverse", [False, True])
def test_the_least_vddl_in_either_order(reverse):
    rows = [flavour_row("pfet_01v8_lvt", 0.3657), flavour_row("pfet_01v8", 0.3724),
            flavour_row("pfet_01v8_hvt", None), flavour_row("pfet_01v8_hvt", 0.2, "error")]
    assert study.least_vddl(rows[::-1] if reverse else rows) == ["pfet_01v8_lvt"]


@pytest.mark.parametrize("reverse", [False, True])
def test_vddls_one_bracket_apart_tie_and_two_do_not(reverse):
    rows = [flavour_row("pfet_01v8_lvt", 0.3458), flavour_row("pfet_01v8", 0.3491),
            flavour_row("pfet_01v8_hvt", 0.3524)]
    least = study.least_vddl(rows[::-1] if reverse else rows)
    assert sorted(least) == ["pfet_01v8", "pfet_01v8_lvt"]


def test_a_run_in_error_is_a_row_without_figures():
    found, plan = study.variants(SCC, SCC_TEXT)
    figures = {"delay_rise_ns": 160.9, "delay_fall_ns": 149.9, "power_total_nw": 72.46,
               "power_static_pw": 960.8, "out_low_v": 0.0, "out_high_v": 1.8}
    results = {}
    for variant in found:
        for corner in study.CORNERS:
            results[(variant.key, corner, "lowest", None)] = {"status": "found", "value": 0.37,
                                                              "reason": "", "runs": 11}
            results[(variant.key, corner, "figures", 0.4)] = {"status": "ok", "figures": figures,
                                                              "converts": True, "runs": 1}
    results[("headers-pfet_01v8", "ss", "figures", 0.4)] = {"status": "error", "runs": 1,
                                                            "reason": "ngspice said 'error'"}
    rows = study.role_rows(SCC, plan, results, {})
    broken = [row for row in rows if row["status"] == "error"]
    assert [(row["role"], row["flavour"], row["corner"]) for row in broken] == [
        ("headers", "pfet_01v8", "ss")]
    assert "ngspice said 'error'" in broken[0]["error"]
    assert broken[0].get("vddl_min_v") is None and broken[0].get("delay_0v4_ns") is None
    assert len(rows) == 2 * (3 * 2 + 5 * 3)


# ----------------------------------------------------------------------------
# Deck assembly against signoff
# ----------------------------------------------------------------------------

def test_the_chosen_scc_point_matches_signoff_sim(tmp_path):
    signoff = shutil.which("signoff")
    assert signoff is not None, "signoff is not on PATH"
    run = subprocess.run([signoff, "sim", "signoff/safesize.toml", "scc1", "--corner",
                          "tt_027C_1v80", "--schematic"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    line = re.search(r"^scc1 tt_027C_1v80: (.*)$", run.stdout, re.M)
    assert line, run.stdout
    theirs = {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line.group(1))}

    found, _ = study.variants(SCC, SCC_TEXT)
    job = {"variant": found[0], "deck": ROOT / SCC.deck, "corner": "tt", "vddl": 0.4,
           "folder": tmp_path / "chosen",
           "limits": study.bisection.level_limits(SCC.rows, ROOT / study.LIMITS)}
    mine = study.run_figures(job)
    assert mine["status"] == "ok", mine.get("reason")
    assert mine["converts"]
    for name in ("delay_rise_ns", "delay_fall_ns", "power_total_nw"):
        assert name in theirs, run.stdout
        assert abs(mine["figures"][name] / theirs[name] - 1) < TOLERANCE, name
