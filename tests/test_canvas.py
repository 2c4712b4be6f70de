# ----------------------------------------------------------------------------
# test_canvas.py   wires, pin check and gdsfactory cell functions
# ----------------------------------------------------------------------------

import gdsfactory as gf
import klayout.db as kdb
import pytest

from safesize import pdk, rules
from safesize.canvas import Box, Canvas, Pin, PinError, check_pins
from safesize.cells import CELLS, FUNCTIONS, activate

RULE_OF = {"poly": "poly.1a", "li1": "li.1", "met1": "m1.1", "met2": "m2.1"}


# ----------------------------------------------------------------------------
# Wires through the cross-sections
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("section", sorted(RULE_OF))
def test_wire_takes_the_relaxed_width(relaxed, section):
    canvas = Canvas("wires", 10, relaxed)
    across, = canvas.wire(section, (0.5, 1.0), (3.0, 1.0))
    up, = canvas.wire(section, (0.5, 1.0), (0.5, 3.0))
    assert across.height == pytest.approx(relaxed[RULE_OF[section]])
    assert up.width == pytest.approx(relaxed[RULE_OF[section]])
    assert (across.x0, across.x1) == (0.5, 3.0)


def changed_table(tmp_path, rule, value):
    lines = rules.DEFAULT_TABLE.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] == rule:
            fields[4] = f"{value:.3f}"
            lines[index] = ",".join(fields)
    path = tmp_path / "rules.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_changed_rule_changes_the_wire(tmp_path):
    table = rules.Relaxed(rules.load(changed_table(tmp_path, "li.1", 0.25)))
    wire, = Canvas("wires", 10, table).wire("li1", (0.5, 1.0), (3.0, 1.0))
    assert wire.height == pytest.approx(0.25)


def strap_width(component):
    """Width of tap_1's li1 strap at y = 0.30 um, between the p+ tap and the VGND rail."""
    region = kdb.Region(component.begin_shapes_rec(component.kcl.layer(67, 20)))
    band = region & kdb.Region(kdb.Box(0, 290, 920, 310))
    return round(band.bbox().width() * 0.001, 3)


def test_changed_rule_reaches_the_drawn_cell(tmp_path):
    try:
        pdk.activate(changed_table(tmp_path, "li.1", 0.25))
        assert gf.get_cross_section("li1").width == pytest.approx(0.25)
        changed = strap_width(FUNCTIONS["tap_1"]())
    finally:
        activate()
    assert changed == pytest.approx(0.25)
    assert strap_width(FUNCTIONS["tap_1"]()) == pytest.approx(0.20)


def test_corner_is_filled_and_square_ends_reach_on(relaxed):
    canvas = Canvas("wires", 10, relaxed)
    across, up = canvas.wire("met1", (0.5, 1.0), (3.0, 1.0), (3.0, 2.0))
    assert across.x1 == pytest.approx(3.085) and up.y0 == pytest.approx(0.915)
    assert across.x0 == 0.5 and up.y1 == 2.0
    bus, = canvas.wire("met1", (0.5, 1.0), (3.0, 1.0), square=True)
    assert (bus.x0, bus.x1) == (pytest.approx(0.415), pytest.approx(3.085))


@pytest.mark.parametrize("points", [[(0.5, 1.0)], [(0.5, 1.0), (1.0, 1.5)], [(0.5, 1.0), (0.5, 1.0)]])
def test_wire_refuses_a_bad_path(relaxed, points):
    with pytest.raises(ValueError):
        Canvas("wires", 10, relaxed).wire("li1", *points)


# ----------------------------------------------------------------------------
# Signal pins on site centres
# ----------------------------------------------------------------------------

def pin_at(x, name="A"):
    return Pin(name, "li1", Box(x - 0.115, 2.1, x + 0.115, 2.33))


def test_pin_on_a_site_centre_is_accepted():
    check_pins("pins", [pin_at(0.69), pin_at(1.61, "Y")], 1.84)


@pytest.mark.parametrize("x", [0.685, 0.695])
def test_pin_just_off_a_centre_is_refused(x):
    with pytest.raises(PinError, match="not on a site centre"):
        check_pins("pins", [pin_at(x)], 1.84)


def test_pin_past_the_outline_is_refused():
    with pytest.raises(PinError, match="outline"):
        check_pins("pins", [Pin("A", "li1", Box(0.69 - 0.115, 3.9, 0.69 + 0.115, 4.2))], 1.84)


# ----------------------------------------------------------------------------
# gdsfactory cell functions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_function_has_a_port_on_each_pin(relaxed, name):
    component = FUNCTIONS[name]()
    assert component.name == name
    assert sorted(port.name for port in component.ports) == sorted(CELLS[name].PORTS)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_registry_gives_each_cell_by_its_name(name):
    activate()
    assert gf.get_component(name) is FUNCTIONS[name]()


def test_layers_and_cross_sections_alone_register_no_cell(tmp_path):
    try:
        pdk.activate(changed_table(tmp_path, "li.1", 0.25))
        assert gf.get_active_pdk().cells == {}
        activate(changed_table(tmp_path, "li.1", 0.25))
        assert sorted(gf.get_active_pdk().cells) == sorted(CELLS)
    finally:
        activate()


def test_sizes_give_a_cell_of_their_own(relaxed):
    short = ("pfet_01v8_hvt", 0.55, 4.0, 1)
    component = FUNCTIONS["lsup_dcvs_1"](sizes={"MP1": short, "MP2": short})
    assert component.name != "lsup_dcvs_1"
    assert component.dbbox().width() < FUNCTIONS["lsup_dcvs_1"]().dbbox().width()
