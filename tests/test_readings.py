# ----------------------------------------------------------------------------
# test_readings.py   generator of the SCC readings file
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES
from safesize import readings, study

ROOT      = Path(__file__).parent.parent
COMMITTED = ROOT / "benches/scc_readings.cdl"
FIRST     = CASES / "study/readings_r01_r48.cdl"

ROW   = re.compile(r"^\* (scc_r\d+)  +(\S+) +(\S+) +(\S+) +(\S+)\s*$", re.M)
BLOCK = re.compile(r"^(\* (scc_r\d+): .*?^\.ENDS \2\n)", re.M | re.S)

DEVICES = ("XMP1", "XMP2", "XMP3", "XMP4", "XMP5", "XMP6", "XMP7", "XMP8", "XMN1", "XMN2",
           "XMPO", "XMNO")
NODES   = {"A", "VDDL", "VGND", "VPWR", "Y", "L", "R", "LT", "RT", "HL", "HR", "SL", "SR"}
SERIES  = ("SL", "SR")


def blocks(text):
    """Comment lines and subcircuit of each reading, by name, in the file's order."""
    return {name: block for block, name in BLOCK.findall(text)}


def devices(block):
    """Drain, gate, source and bulk of each device line."""
    return {words[0]: tuple(words[1:5]) for words in
            (line.split() for line in block.split("\n") if line.startswith("XM"))}


def problems(block):
    """What is wrong with one subcircuit: its devices, its node names, its series nodes."""
    found = []
    nets = devices(block)
    if sorted(nets) != sorted(DEVICES):
        found.append(f"devices {sorted(nets)}")
    ports = re.search(r"^\.SUBCKT \S+ (.*)$", block, re.M).group(1).split()
    names = [word for word in ports if "=" not in word]
    for net in names + [net for four in nets.values() for net in four]:
        if net not in NODES:
            found.append(f"node {net}")
    for node in SERIES:
        channels = sum(1 for drain, _, source, _ in nets.values() for net in (drain, source)
                       if net == node)
        present = any(node in four for four in nets.values())
        if present and channels != 2:
            found.append(f"{node} channel terminals {channels}")
    return found


def run(*options):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "safesize.readings", *options], cwd=ROOT,
                          capture_output=True, text=True, env=env)


# ----------------------------------------------------------------------------
# Committed file and generator
# ----------------------------------------------------------------------------

def test_committed_file_is_the_generator_output():
    assert COMMITTED.read_text() == readings.text()


def test_header_names_the_generator():
    head = COMMITTED.read_text().split("\n")[:6]
    assert any("make scc-readings (src/safesize/readings.py)" in line for line in head)


def test_check_passes_on_the_committed_file():
    assert readings.main(["--check", "--output", str(COMMITTED)]) == 0


def test_check_passes_on_an_exact_copy(tmp_path):
    copy = tmp_path / "scc_readings.cdl"
    copy.write_text(COMMITTED.read_text())
    assert readings.main(["--check", "--output", str(copy)]) == 0


def test_check_fails_on_one_byte_more(tmp_path):
    copy = tmp_path / "scc_readings.cdl"
    copy.write_text(COMMITTED.read_text() + "\n")
    assert readings.main(["--check", "--output", str(copy)]) == 1


def test_check_fails_on_a_changed_net(tmp_path):
    copy = tmp_path / "scc_readings.cdl"
    copy.write_text(COMMITTED.read_text().replace("XMP1 SL L    VPWR", "XMP1 SL R    VPWR", 1))
    assert readings.main(["--check", "--output", str(copy)]) == 1


def test_check_of_a_missing_file_fails(tmp_path):
    assert readings.main(["--check", "--output", str(tmp_path / "absent.cdl")]) == 2


def test_written_file_is_the_generator_output(tmp_path):
    out = tmp_path / "scc_readings.cdl"
    assert readings.main(["--output", str(out)]) == 0
    assert out.read_text() == COMMITTED.read_text()


def test_a_garbled_option_fails():
    result = run("--chek")
    assert result.returncode != 0
    assert "unrecognized arguments: --chek" in result.stderr


def test_an_unwritable_output_fails(tmp_path):
    result = run("--output", str(tmp_path / "absent" / "scc_readings.cdl"))
    assert result.returncode != 0
    assert "absent" in result.stderr


def test_a_folder_as_output_fails(tmp_path):
    result = run("--output", str(tmp_path))
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Numbering and table
# ----------------------------------------------------------------------------

HEADERS    = ("gnd", "own", "other", "diode")
COUPLES    = ("below", "above")
PARALLEL   = ("header", "pullup", "node")
SERIES_AT  = ("above_header", "below_header", "above_diode")
FIRST_SET  = ("own", "other")
TOP_SET    = ("own_top", "other_top")


def in_order(places, gates):
    return [(header, place, gate, couple) for couple in COUPLES for gate in gates
            for place in places for header in HEADERS]


def test_192_readings_numbered_in_order():
    text = COMMITTED.read_text()
    expected = [f"scc_r{number:02d}" for number in range(1, 193)]
    assert [row[0] for row in ROW.findall(text)] == expected
    assert list(blocks(text)) == expected
    assert list(study.load_readings(COMMITTED)) == expected


def test_table_rows_follow_the_axes():
    rows = [tuple(row[1:]) for row in ROW.findall(COMMITTED.read_text())]
    assert rows == (in_order(PARALLEL, FIRST_SET) + in_order(PARALLEL, TOP_SET)
                    + in_order(SERIES_AT, FIRST_SET + TOP_SET))


@pytest.mark.parametrize("name, row", [
    ("scc_r48",  ("diode", "node", "other", "above")),
    ("scc_r49",  ("gnd", "header", "own_top", "below")),
    ("scc_r96",  ("diode", "node", "other_top", "above")),
    ("scc_r97",  ("gnd", "above_header", "own", "below")),
    ("scc_r192", ("diode", "above_diode", "other_top", "above")),
])
def test_rows_at_the_ends_of_each_block(name, row):
    reading = study.load_readings(COMMITTED)[name]
    assert tuple(reading[key] for key in ("header", "place", "gate", "couple")) == row


def test_first_48_are_the_first_release():
    first = blocks(FIRST.read_text())
    now = blocks(COMMITTED.read_text())
    assert len(first) == 48
    assert first == {name: now[name] for name in first}


# ----------------------------------------------------------------------------
# Nets of the new readings
# ----------------------------------------------------------------------------

# Drain, gate, source and bulk of MP1, MP3 and MP5, written out by hand
NETS = {
    "scc_r49":  (("HL", "LT", "VPWR", "VPWR"), ("HL", "VGND", "VPWR", "VPWR"),
                 ("LT", "R", "HL", "VPWR")),
    "scc_r66":  (("LT", "RT", "HL", "VPWR"), ("HL", "L", "VPWR", "VPWR"),
                 ("LT", "R", "HL", "VPWR")),
    "scc_r96":  (("L", "RT", "VPWR", "VPWR"), ("HL", "HL", "VPWR", "VPWR"),
                 ("LT", "RT", "HL", "VPWR")),
    "scc_r97":  (("SL", "L", "VPWR", "VPWR"), ("HL", "VGND", "SL", "VPWR"),
                 ("LT", "R", "HL", "VPWR")),
    "scc_r100": (("SL", "L", "VPWR", "VPWR"), ("HL", "HL", "SL", "VPWR"),
                 ("LT", "R", "HL", "VPWR")),
    "scc_r152": (("SL", "L", "HL", "VPWR"), ("HL", "HL", "VPWR", "VPWR"),
                 ("LT", "RT", "SL", "VPWR")),
    "scc_r130": (("LT", "LT", "SL", "VPWR"), ("HL", "L", "VPWR", "VPWR"),
                 ("SL", "R", "HL", "VPWR")),
    "scc_r183": (("SL", "RT", "VPWR", "VPWR"), ("HL", "R", "SL", "VPWR"),
                 ("LT", "RT", "HL", "VPWR")),
    "scc_r192": (("LT", "RT", "SL", "VPWR"), ("HL", "HL", "VPWR", "VPWR"),
                 ("SL", "RT", "HL", "VPWR")),
}


@pytest.mark.parametrize("name", NETS)
def test_nets_of_mp1_mp3_mp5(name):
    nets = devices(blocks(COMMITTED.read_text())[name])
    assert (nets["XMP1"], nets["XMP3"], nets["XMP5"]) == NETS[name]


@pytest.mark.parametrize("name, left, right", [
    ("scc_r97",  ("SL", "L", "VPWR", "VPWR"), ("SR", "R", "VPWR", "VPWR")),
    ("scc_r130", ("LT", "LT", "SL", "VPWR"),  ("RT", "RT", "SR", "VPWR")),
    ("scc_r183", ("SL", "RT", "VPWR", "VPWR"), ("SR", "LT", "VPWR", "VPWR")),
])
def test_mp2_mirrors_mp1(name, left, right):
    nets = devices(blocks(COMMITTED.read_text())[name])
    assert (nets["XMP1"], nets["XMP2"]) == (left, right)


def test_every_reading_has_the_twelve_devices_known_nodes_and_series_nodes():
    found = {name: problems(block) for name, block in blocks(COMMITTED.read_text()).items()}
    assert {name: issues for name, issues in found.items() if issues} == {}


def test_series_nodes_only_in_series_places():
    loaded = study.load_readings(COMMITTED)
    for name, block in blocks(COMMITTED.read_text()).items():
        present = {node for four in devices(block).values() for node in four} & set(SERIES)
        expected = set(SERIES) if loaded[name]["place"] in SERIES_AT else set()
        assert present == expected, name


# ----------------------------------------------------------------------------
# The subcircuit check above, just past each of its limits
# ----------------------------------------------------------------------------

def good_block():
    return blocks(COMMITTED.read_text())["scc_r97"]


def test_check_passes_a_good_series_reading():
    assert problems(good_block()) == []


def test_check_finds_a_missing_device():
    block = "\n".join(line for line in good_block().split("\n") if not line.startswith("XMNO"))
    assert problems(block) == ["devices " + str(sorted(set(DEVICES) - {"XMNO"}))]


def test_check_finds_an_unknown_node():
    block = good_block().replace("XMP1 SL L    VPWR", "XMP1 SL XL   VPWR")
    assert problems(block) == ["node XL"]


def test_check_finds_a_series_node_on_three_channels():
    block = good_block().replace("XMP5 LT R    HL", "XMP5 LT R    SL")
    assert problems(block) == ["SL channel terminals 3"]


def test_check_finds_a_series_node_on_one_channel():
    block = good_block().replace("XMP3 HL VGND SL", "XMP3 HL VGND HL")
    assert problems(block) == ["SL channel terminals 1"]
