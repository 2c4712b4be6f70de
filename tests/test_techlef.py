# ----------------------------------------------------------------------------
# test_techlef.py   router technology LEF against the rule table
# ----------------------------------------------------------------------------

import csv
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from safesize import rules, techlef

TABLE = Path(__file__).resolve().parents[1] / "tech" / "rules.csv"
EPSILON = 1e-6

# Routing layers: direction, pitch, width, spacing and area rules
ROUTING = {
    "li1":  ("VERTICAL",   0.46, "li.1", "li.3", "li.6"),
    "met1": ("HORIZONTAL", 0.34, "m1.1", "m1.2", "m1.6"),
    "met2": ("VERTICAL",   0.46, "m2.1", "m2.2", "m2.6"),
    "met3": ("HORIZONTAL", 0.68, "m3.1", "m3.2", "m3.6"),
}

# Cut layers: metal below, metal above, cut size and spacing rules
CUTS = {
    "mcon": ("li1",  "met1", "ct.1",    "ct.2"),
    "via":  ("met1", "met2", "via.1a",  "via.2"),
    "via2": ("met2", "met3", "via2.1a", "via2.2"),
}

# Metal around a cut: margin on every side, margin along the routing direction
ENCLOSURES = {
    ("li1",  "mcon"): ("ct.4",   "ct.4"),
    ("met1", "mcon"): ("m1.4",   "m1.5"),
    ("met1", "via"):  ("via.4a", "via.5a"),
    ("met2", "via"):  ("m2.4",   "m2.5"),
    ("met2", "via2"): ("via2.4", "via2.5"),
    ("met3", "via2"): ("m3.4",   "m3.4"),
}


# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------

def parse(text):
    """Layers as {name: {keyword: value}}, vias as {name: (default, {layer: [rect]})}."""
    layers, vias = {}, {}
    keywords = shapes = None
    for line in text.splitlines():
        words = [word for word in line.split() if word != ";"]
        if not words or words[0].startswith("#"):
            continue

        # Via blocks
        if shapes is not None:
            if words[0] == "END":
                shapes = None
            elif words[0] == "LAYER":
                rects = shapes.setdefault(words[1], [])
            elif words[0] == "RECT":
                rects.append(tuple(float(word) for word in words[1:5]))
            continue

        # Layer blocks
        if keywords is not None:
            if words[0] == "END":
                keywords = None
            else:
                keywords[words[0]] = " ".join(words[1:])
            continue

        if words[0] == "LAYER":
            keywords = layers.setdefault(words[1], {})
        elif words[0] == "VIA":
            shapes = {}
            vias[words[1]] = ("DEFAULT" in words[2:], shapes)
    return layers, vias


def lef_of(table_path):
    return techlef.text(rules.load(table_path))


def cut_layer(shapes):
    (name,) = [layer for layer in shapes if layer in CUTS]
    return name


def cut_box(cuts):
    return (min(cut[0] for cut in cuts), min(cut[1] for cut in cuts),
            max(cut[2] for cut in cuts), max(cut[3] for cut in cuts))


def changed_copy(tmp_path, rule, relaxed=None, drop=False):
    """A copy of the project table with one rule's relaxed value changed, or its row left out."""
    with open(TABLE, newline="") as handle:
        rows = list(csv.reader(handle))
    found = [row for row in rows[1:] if row and row[0].strip() == rule]
    assert len(found) == 1
    if drop:
        rows.remove(found[0])
    else:
        found[0][4] = relaxed
    path = tmp_path / f"rules_{rule}.csv"
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)
    return path


@pytest.fixture(scope="module")
def table():
    return rules.load(TABLE)


@pytest.fixture(scope="module")
def parsed(table):
    return parse(techlef.text(table))


def relaxed_of(table, name):
    return table[name].relaxed


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

def test_default_vias_hold_two_cuts(parsed, table):
    _, vias = parsed
    for name, (default, shapes) in vias.items():
        layer = cut_layer(shapes)
        below, above, size_rule, spacing_rule = CUTS[layer]
        assert set(shapes) == {below, layer, above}, name
        cuts = sorted(shapes[layer])
        assert len(cuts) == (2 if default else 1), name

        size = relaxed_of(table, size_rule)
        for x0, y0, x1, y1 in cuts:
            assert x1 - x0 == pytest.approx(size, abs=EPSILON), name
            assert y1 - y0 == pytest.approx(size, abs=EPSILON), name
        if default:
            first, second = cuts
            gap_x, gap_y = second[0] - first[2], second[1] - first[3]
            if name.endswith("_2H"):
                assert first[1] == second[1], name
                assert gap_x == pytest.approx(relaxed_of(table, spacing_rule), abs=EPSILON), name
            else:
                assert name.endswith("_2V") and first[0] == second[0], name
                assert gap_y == pytest.approx(relaxed_of(table, spacing_rule), abs=EPSILON), name


# Only mcon keeps a single-cut via, for the router's pin access on li1
def test_every_cut_layer_has_each_via_form(parsed):
    _, vias = parsed
    for layer in CUTS:
        own = {name: default for name, (default, shapes) in vias.items() if cut_layer(shapes) == layer}
        forms = {name.rsplit("_", 1)[1]: default for name, default in own.items()}
        expected = {"2H": True, "2V": True, "1": False} if layer == "mcon" else {"2H": True, "2V": True}
        assert forms == expected, layer


def test_no_single_cut_via_but_the_pin_via(parsed):
    _, vias = parsed
    single = [name for name, (_, shapes) in vias.items() if len(shapes[cut_layer(shapes)]) == 1]
    assert single == ["L1M1_1"]


# ----------------------------------------------------------------------------
# Layers against the rule table
# ----------------------------------------------------------------------------

def test_routing_layers_follow_the_table(parsed, table):
    layers, _ = parsed
    for name, (direction, pitch, width, spacing, area) in ROUTING.items():
        keywords = layers[name]
        assert keywords["TYPE"] == "ROUTING"
        assert keywords["DIRECTION"] == direction
        assert float(keywords["PITCH"]) == pytest.approx(pitch, abs=EPSILON), name
        assert float(keywords["WIDTH"]) == pytest.approx(relaxed_of(table, width), abs=EPSILON), name
        assert float(keywords["SPACING"]) == pytest.approx(relaxed_of(table, spacing), abs=EPSILON), name
        assert float(keywords["AREA"]) == pytest.approx(relaxed_of(table, area), abs=EPSILON), name


def test_cut_layers_follow_the_table(parsed, table):
    layers, _ = parsed
    for name, (_, _, size, spacing) in CUTS.items():
        keywords = layers[name]
        assert keywords["TYPE"] == "CUT"
        assert float(keywords["WIDTH"]) == pytest.approx(relaxed_of(table, size), abs=EPSILON), name
        assert float(keywords["SPACING"]) == pytest.approx(relaxed_of(table, spacing), abs=EPSILON), name
    assert set(layers) == set(ROUTING) | set(CUTS)


def test_via_metal_is_exactly_the_enclosure(parsed, table):
    _, vias = parsed
    for name, (_, shapes) in vias.items():
        layer = cut_layer(shapes)
        cx0, cy0, cx1, cy1 = cut_box(shapes[layer])
        for metal in CUTS[layer][:2]:
            (rect,) = shapes[metal]
            left, bottom = cx0 - rect[0], cy0 - rect[1]
            right, top = rect[2] - cx1, rect[3] - cy1
            every_side, one_side = (relaxed_of(table, rule) for rule in ENCLOSURES[metal, layer])
            label = f"{name} {metal}"

            # At least the enclosure, and the one-side margin on both ends of one axis
            assert min(left, right, bottom, top) >= every_side - EPSILON, label
            assert min(left, right) >= one_side - EPSILON or min(bottom, top) >= one_side - EPSILON, label

            # No larger than needed, with the wider margin along the routing direction
            if ROUTING[metal][0] == "HORIZONTAL":
                along, across = (left, right), (bottom, top)
            else:
                along, across = (bottom, top), (left, right)
            assert along == pytest.approx((one_side, one_side), abs=EPSILON), label
            assert across == pytest.approx((every_side, every_side), abs=EPSILON), label


# ----------------------------------------------------------------------------
# Changed tables
# ----------------------------------------------------------------------------

def test_spacing_change_reaches_one_line(tmp_path, table):
    raised = f"{relaxed_of(table, 'm2.2') + 0.005:.3f}"
    before = lef_of(TABLE).splitlines()
    after = lef_of(changed_copy(tmp_path, "m2.2", raised)).splitlines()
    assert len(before) == len(after)

    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(changed) == 1
    (index,) = changed
    assert after[index].split() == ["SPACING", raised, ";"]
    opening = max(line for line in range(index) if after[line].startswith("LAYER "))
    assert after[opening] == "LAYER met2"


def test_cut_spacing_change_moves_the_cuts(tmp_path, table):
    spacing = relaxed_of(table, "via2.2") + 0.005
    _, before = parse(lef_of(TABLE))
    _, after = parse(lef_of(changed_copy(tmp_path, "via2.2", f"{spacing:.3f}")))

    for name, (default, shapes) in after.items():
        if cut_layer(shapes) != "via2":
            assert (default, shapes) == before[name], name
            continue
        if not default:
            continue
        assert shapes["via2"] != before[name][1]["via2"], name
        first, second = sorted(shapes["via2"])
        gap = second[0] - first[2] if name.endswith("_2H") else second[1] - first[3]
        assert gap == pytest.approx(spacing, abs=EPSILON), name


# ----------------------------------------------------------------------------
# Refused tables
# ----------------------------------------------------------------------------

def refused(tmp_path, capsys, table_path, words):
    out = tmp_path / "lef" / "safesize_tech.lef"
    status = techlef.main(["--rules", str(table_path), "--out", str(out)])
    error = capsys.readouterr().err
    assert status != 0
    assert words in error
    assert not out.exists()


def test_missing_table_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, tmp_path / "absent.csv", "missing")


def test_garbled_number_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, changed_copy(tmp_path, "m2.2", "wide"), "m2.2")


def test_missing_stack_rule_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, changed_copy(tmp_path, "m3.6", drop=True), "m3.6")


# ----------------------------------------------------------------------------
# Header and OpenROAD
# ----------------------------------------------------------------------------

def test_header_names_the_generator():
    first = lef_of(TABLE).splitlines()[0]
    assert first.startswith("#")
    assert "src/safesize/techlef.py" in first


OPENROAD_SCRIPT = """\
read_lef {lef}
set tech [[ord::get_db] getTech]
set count 0
foreach layer [$tech getLayers] {{
    if {{[lsearch {{ROUTING CUT}} [$layer getType]] >= 0}} {{ incr count }}
}}
puts "safesize layers $count vias [llength [$tech getVias]]"
"""


def test_openroad_reads_the_lef(tmp_path):
    # Fails, never skips, when the tool is missing
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"

    lef = tmp_path / "safesize_tech.lef"
    assert techlef.main(["--rules", str(TABLE), "--out", str(lef)]) == 0
    script = tmp_path / "read_tech.tcl"
    script.write_text(OPENROAD_SCRIPT.format(lef=lef))

    run = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "[ERROR" not in log, log
    found = re.search(r"safesize layers (\d+) vias (\d+)", log)
    assert found, log
    assert (int(found.group(1)), int(found.group(2))) == (7, 7)
