# ----------------------------------------------------------------------------
# test_statements.py   items q1 to q5 of the paper's stated states
# ----------------------------------------------------------------------------

import re
import shutil

import numpy as np
import pytest

from conftest import CASES
from safesize import figures as fig
from safesize import statements as st
from safesize import study

CASE = CASES / "study"


def point(nodes=None, **devices):
    """A hand-made operating point: node voltages and (drive, |Vth|) per device."""
    volts = {"l": 0.0, "r": 1.5, "hl": 1.6, "hr": 1.6}
    volts.update(nodes or {})
    return {"nodes": volts,
            "devices": {name: {"drive": drive, "vth": vth} for name, (drive, vth) in devices.items()}}


# A held high that keeps q1, and A held low that keeps q2
HIGH = dict(MP5=(0.5, 0.9), MP2=(0.5, 0.9), MP7=(0.1, 0.9), MP6=(1.2, 0.9), MP1=(1.2, 0.9))
LOW = dict(MP5=(1.2, 0.9), MP2=(1.2, 0.9), MP6=(0.3, 0.9), MP1=(0.3, 0.9), MP8=(0.0, 0.9))


# ----------------------------------------------------------------------------
# q1: A held high
# ----------------------------------------------------------------------------

def test_q1_kept():
    assert st.q1(point(**HIGH)).kept


@pytest.mark.parametrize("device, drive, kept", [
    ("MP1", 0.9001, True), ("MP1", 0.9, False),      # on means |Vgs| over |Vth|
    ("MP6", 0.9001, True), ("MP6", 0.9, False),
    ("MP5", 0.9, True), ("MP5", 0.9001, False),      # off means not on
    ("MP2", 0.9, True), ("MP2", 0.9001, False),
    ("MP7", 0.9, True), ("MP7", 0.9001, False),
])
def test_q1_each_device_at_its_threshold(device, drive, kept):
    devices = dict(HIGH, **{device: (drive, 0.9)})
    item = st.q1(point(**devices))
    assert item.kept is kept
    assert (item.margin >= 0 if device in ("MP5", "MP2", "MP7") else item.margin > 0) is kept


@pytest.mark.parametrize("nodes, kept", [
    ({"l": 0.8999}, True), ({"l": 0.9}, False),
    ({"r": 0.9001}, True), ({"r": 0.9}, False),
])
def test_q1_levels_at_half_vddh(nodes, kept):
    assert st.q1(point(nodes, **HIGH)).kept is kept


# ----------------------------------------------------------------------------
# q2: A held low
# ----------------------------------------------------------------------------

def test_q2_kept():
    assert st.q2(point(**LOW), 0.95).kept


@pytest.mark.parametrize("device, drive, kept", [
    ("MP6", 0.7, True), ("MP6", 0.701, False),       # deep is 0.2 V or more under |Vth|
    ("MP1", 0.7, True), ("MP1", 0.701, False),
    ("MP8", 0.7, True), ("MP8", 0.701, False),
    ("MP5", 0.9001, True), ("MP5", 0.9, False),
    ("MP2", 0.9001, True), ("MP2", 0.9, False),
])
def test_q2_each_device_at_its_threshold(device, drive, kept):
    devices = dict(LOW, **{device: (drive, 0.9)})
    assert st.q2(point(**devices), 0.95).kept is kept


@pytest.mark.parametrize("share, kept", [(0.9, True), (0.8999, False), (1.0, True), (None, False)])
def test_q2_mp7_share_at_ninety_percent(share, kept):
    item = st.q2(point(**LOW), share)
    assert item.kept is kept
    if share is None:
        assert "does not rise" in item.why


# ----------------------------------------------------------------------------
# q3: MP2 while R falls
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("drive, kept", [(0.9, True), (0.9001, False)])
def test_q3_mp2_off_at_the_fall_of_r(drive, kept):
    assert st.q3(point(MP2=(drive, 0.9))).kept is kept


def test_q3_without_a_fall_of_r_is_not_kept():
    item = st.q3(None)
    assert not item.kept and "does not fall" in item.why


# ----------------------------------------------------------------------------
# q4: the diodes inside the loop, from the netlist
# ----------------------------------------------------------------------------

READINGS = study.load_readings()


@pytest.mark.parametrize("name, kept", [
    ("scc_r04", True),      # coupled below the diodes
    ("scc_r28", False),     # coupled above them
    ("scc_r41", False),
    ("scc_r105", True),     # MP1 in series between the header and MP5
    ("scc_r113", True),     # MP1 in series between MP5 and the diode
])
def test_q4_from_the_netlist(name, kept):
    assert st.q4(READINGS[name]["text"]).kept is kept


def test_q4_without_a_diode_is_not_kept():
    text = READINGS["scc_r04"]["text"].replace("XMP7 L  L    LT", "XMP7 L  R    LT")
    item = st.q4(text)
    assert not item.kept and "MP7 is not a diode" in item.why


def test_q4_of_a_diode_off_the_branch_is_not_kept():
    text = READINGS["scc_r04"]["text"].replace("XMP7 L  L    LT", "XMP7 L  L    HL")
    item = st.q4(text)
    assert not item.kept and "MP7 not in series below MP5" in item.why


def test_q4_of_a_netlist_without_mp8_fails():
    text = "\n".join(line for line in READINGS["scc_r04"]["text"].split("\n")
                     if not line.startswith("XMP8"))
    with pytest.raises(st.StatementError, match="MP8"):
        st.q4(text)


# ----------------------------------------------------------------------------
# q5: the header drop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("hl, kept", [(1.7, True), (1.7001, False)])
def test_q5_drop_of_a_tenth_of_a_volt(hl, kept):
    assert st.q5(point({"hl": hl}), point()).kept is kept


@pytest.mark.parametrize("high, low, named", [
    ({"hl": 1.75, "hr": 1.2}, {"hl": 1.2, "hr": 1.2}, "HL A high"),
    ({"hl": 1.2, "hr": 1.2}, {"hl": 1.2, "hr": 1.75}, "HR A low"),
])
def test_q5_names_the_least_drop_in_either_order(high, low, named):
    item = st.q5(point(high), point(low))
    assert not item.kept and named in item.why
    assert item.margin == pytest.approx(0.05 - 0.1)


# ----------------------------------------------------------------------------
# Charge into L
# ----------------------------------------------------------------------------

SHARE_TEXT = """.SUBCKT cell A VDDL VGND VPWR Y
XMP1 L  L    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=1
XMP2 R  R    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=1
XMP3 HL VGND VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=1
XMP4 HR VGND VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=1
XMP5 LT R    HL   VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=1
XMP6 RT L    HR   VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=1
XMP7 L  L    LT   VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=1
XMP8 R  R    RT   VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=1
XMN1 L  A    VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1 L=1
XMN2 R  VDDL A    VGND sky130_fd_pr__nfet_01v8_lvt W=1 L=1
.ENDS cell
"""


def share_probe(mp7, mp1, mn1):
    """Constant currents in A for 1 us: MP7 from LT and MP1 from VPWR into L, MN1 out of L."""
    time = np.linspace(0, 1e-6, 11)
    probe = {"time": time, "v(xdut.l)": np.full_like(time, 0.5), "v(xdut.lt)": np.full_like(time, 1.5),
             "v(vpwr)": np.full_like(time, 1.8), "v(vgnd)": np.zeros_like(time)}
    for name, model, current in (("mp7", "pfet_01v8_hvt", mp7), ("mp1", "pfet_01v8_hvt", mp1),
                                 ("mn1", "nfet_01v8_lvt", mn1)):
        probe[f"@m.xdut.x{name}.msky130_fd_pr__{model}[id]"] = np.full_like(time, current)
    return probe


@pytest.mark.parametrize("mp7, mp1, share", [(9e-9, 1e-9, 0.9), (1e-9, 9e-9, 0.1)])
def test_mp7_share_in_either_order(mp7, mp1, share):
    assert st.mp7_share(SHARE_TEXT, share_probe(mp7, mp1, 3e-9), 0, 1e-6) == pytest.approx(share)


def test_mp7_share_leaves_out_current_drawn_from_l():
    assert st.mp7_share(SHARE_TEXT, share_probe(5e-9, 0.0, 50e-9), 0, 1e-6) == pytest.approx(1.0)


def test_mp7_share_without_an_id_column_fails():
    probe = share_probe(9e-9, 1e-9, 0.0)
    del probe["@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_hvt[id]"]
    with pytest.raises(st.StatementError, match="no column"):
        st.mp7_share(SHARE_TEXT, probe, 0, 1e-6)


# ----------------------------------------------------------------------------
# A probed run
# ----------------------------------------------------------------------------

# The point of the planning facts' r04 search, with its 0.15 um lengths at 0.18 um
R04 = {"wn1": 1.66, "ln1": 0.225, "wn2": 4.225, "ln2": 0.555, "wp12": 0.865, "lp12": 0.22,
       "wp34": 0.555, "lp34": 0.52, "wp56": 0.7, "lp56": 0.195, "wp78": 1.04, "lp78": 0.18,
       "wno": 0.76, "lno": 0.18, "wpo": 1.165, "lpo": 0.285}


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_a_probe_without_a_column_fails(tmp_path):
    need_ngspice()
    study.simulate(tmp_path / "run", READINGS["scc_r04"], R04, "tt", "ideal", probe=True)
    probe = fig.read_wave(tmp_path / "run" / "probe.txt")
    del probe["v(xdut.hr)"]
    with pytest.raises(st.StatementError, match="v\\(xdut.hr\\)"):
        st.check(READINGS["scc_r04"]["text"], probe)


def test_a_probe_that_ends_early_fails():
    time = np.linspace(0, 2.9e-6, 30)
    with pytest.raises(st.StatementError, match="ends before"):
        st.check(READINGS["scc_r04"]["text"], {"time": time})


def test_an_unreadable_probe_fails(tmp_path):
    (tmp_path / "probe.txt").write_text("time v(a)\n0 0.1\n1e-9 garbled\n")
    with pytest.raises(study.StudyError, match="unparsed"):
        study.check_run(READINGS["scc_r04"]["text"], tmp_path)


def test_a_missing_probe_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no waveform"):
        study.check_run(READINGS["scc_r04"]["text"], tmp_path)


def ammeter_run(folder, reading, sizes):
    """The same run with 0 V sources in series with MP7's and MN1's drains, whose currents
    are written beside the probe."""
    text = reading["text"]
    text = text.replace("XMP7 L  L    LT", "XMP7 L7 L    LT").replace("XMN1 L  A ", "XMN1 L1 A ")
    text = text.replace("XMPO ", "VM7 L7 L 0\nVM1 L L1 0\nXMPO ", 1)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(study.cell_netlist({"text": text}, sizes))
    deck = study.run_deck(study.DECKS["ideal"], "tt")
    deck = deck.replace("wrdata inner.txt", "wrdata meters.txt v(a) v(xdut.l) v.xdut.vm7#branch "
                        "v.xdut.vm1#branch\nwrdata inner.txt", 1)
    (folder / "run.sp").write_text(deck)
    import subprocess
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, check=True)
    return fig.read_wave(folder / "meters.txt")


def test_mp7_charge_and_header_drop_against_a_second_reading(tmp_path):
    """MP7's and MN1's charge into L from the models' Id against 0 V sources in a second run
    of the same point, and the header drops against the states worked out by hand."""
    need_ngspice()
    reading = READINGS["scc_r04"]
    study.simulate(tmp_path / "run", reading, R04, "tt", "ideal", probe=True)
    probe = fig.read_wave(tmp_path / "run" / "probe.txt")
    meters = ammeter_run(tmp_path / "meters", reading, R04)

    # the window as the check takes it: A falling through VDDL/2 to L rising through VDDH/2
    start = fig.crossings(probe["time"], probe["v(a)"], 0.2, rising=False)
    start = start[(start > 1.9e-6) & (start < 2.5e-6)][0]
    end = fig.crossings(probe["time"], probe["v(xdut.l)"], 0.9, rising=True)
    end = end[(end > start) & (end < 2.5e-6)][0]
    currents = st.currents_into(reading["text"], probe, "l")
    charge = {name: fig.integral(probe["time"], current, start, end)
              for name, current in currents.items()}

    inside = (meters["time"] >= start) & (meters["time"] <= end)
    t = meters["time"][inside]
    mp7_fc = np.trapezoid(meters["v.xdut.vm7#branch"][inside], t) * 1e15
    mn1_fc = -np.trapezoid(meters["v.xdut.vm1#branch"][inside], t) * 1e15

    # The 0 V sources also carry the terminals' capacitive currents, which the models' Id
    # leaves out: a few per cent on MP7, and on MN1 the charge that A's fall couples
    # through its gate, against a channel that is already off.
    assert mp7_fc > 1.0
    assert charge["MP7"] * 1e15 == pytest.approx(mp7_fc, rel=0.1, abs=0)
    assert abs(charge["MN1"]) * 1e15 < 0.01 * mp7_fc
    assert abs(mn1_fc) < 0.5 * mp7_fc
    assert st.mp7_share(reading["text"], probe, start, end) == pytest.approx(1.0, abs=0.01)

    # Headers by hand: MP1 and MP2 sit beside the headers in r04, so the one whose gate node
    # is low bypasses its header. A held low leaves R low (MP2 on, no HR drop) and the drop
    # of a diode header at leakage current on HL, and A held high the reverse.
    for at, bypassed, dropped in ((2.5e-6, "hr", "hl"), (3.0e-6, "hl", "hr")):
        held = st.operating_point(reading["text"], probe, at - st.HELD_BEFORE)
        assert 1.8 - held["nodes"][bypassed] < 0.01
        assert 1.8 - held["nodes"][dropped] > 0.03
    item = st.check(reading["text"], probe)["q5"]
    assert not item.kept and item.margin == pytest.approx(-0.1, abs=0.01)


def test_the_library_schematic_keeps_every_item(tmp_path):
    """cells/lsup_scc_1.cdl, run as the study runs a point, keeps q1 to q5."""
    need_ngspice()
    text = (CASES.parents[1] / "cells" / "lsup_scc_1.cdl").read_text()
    block = re.search(r"^\.SUBCKT .*?^\.ENDS \S+\n", text, re.M | re.S).group(0)
    figures = study.simulate(tmp_path / "run", {"text": block}, {}, "tt", "ideal", probe=True)
    items = figures["items"]
    assert {name: item.kept for name, item in items.items()} == dict.fromkeys(items, True)
