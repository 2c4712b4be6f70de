# ----------------------------------------------------------------------------
# test_drawable.py   row fit of lsup_scc_1 sizes
# ----------------------------------------------------------------------------

import math

import pytest

from safesize import drawable

# All single fingers at the least length
SMALL = {
    "wn1":  1.0,  "ln1":  0.18,
    "wn2":  1.0,  "ln2":  0.18,
    "wp12": 0.5,  "lp12": 0.18,
    "wp34": 0.5,  "lp34": 0.18,
    "wp56": 0.8,  "lp56": 0.18,
    "wp78": 0.5,  "lp78": 0.18,
    "wno":  0.42, "lno":  0.18,
    "wpo":  0.9,  "lpo":  0.18,
}

LIMIT = 52 * 0.46


def small_need():
    """Need of SMALL from the relaxed rule values of tech/rules.csv: (row, NMOS band, PMOS band)."""
    stacked = 2 * 0.08 + 0.17                  # licon.11, licon.1
    side_by_side = 2 * 0.08 + 2 * 0.17 + 0.20  # licon.11, licon.1, licon.2
    wide = 0.18 + 2 * stacked                  # fingers of 0.70 um and over
    narrow = 0.18 + 2 * side_by_side           # fingers under 0.70 um
    nmos = 2 * wide + narrow                   # MN1, MN2, MNO
    pmos = 6 * narrow + 2 * wide + wide        # MP1-4, MP7-8, MP5-6, MPO
    fixed = 0.15 + 0.15 + 2 * 0.46             # half difftap.3 at each edge, two sites
    pad = 2 * 0.17 + 0.20 + 2 * 0.11           # licon.1, licon.2, npc.5
    gates = 3 * (pad + 2 * 0.30)               # each NMOS pad with npc.2 at both sides
    return pmos + 8 * 0.30 + fixed + gates, nmos + 2 * 0.30 + fixed, pmos + 8 * 0.30 + fixed


def test_small_point_need_matches_hand_calculation():
    need, nmos, pmos = small_need()
    fit = drawable.row(SMALL)
    assert fit.admitted and fit.reason == ""
    assert fit.need_um == pytest.approx(need) == pytest.approx(19.70)
    assert fit.nmos_um == pytest.approx(nmos) and fit.pmos_um == pytest.approx(pmos)
    assert fit.limit_um == pytest.approx(23.92)
    assert fit.slack_um == pytest.approx(LIMIT - need)
    assert [device.nf for device in fit.devices] == [1] * 12
    assert fit.devices[2].diffusion_um == pytest.approx(1.58)
    assert fit.devices[6].diffusion_um == pytest.approx(0.84)


def test_need_at_the_limit_is_admitted_and_one_step_over_refused():
    need, _, _ = small_need()
    lpo = round(0.18 + (LIMIT - need), 3)
    fit = drawable.row(dict(SMALL, lpo=lpo))
    assert fit.admitted and fit.need_um == pytest.approx(LIMIT) and fit.slack_um == pytest.approx(0)

    fit = drawable.row(dict(SMALL, lpo=round(lpo + 0.005, 3)))
    assert not fit.admitted
    assert fit.reason == "the row needs 23.925 um, over 23.92 um"


def test_least_length():
    assert drawable.admits(dict(SMALL, lp56=0.18))
    fit = drawable.row(dict(SMALL, lp56=0.175))
    assert not fit.admitted and fit.reason == "MP5 length 0.175 um is under 0.18 um"
    fit = drawable.row(dict(SMALL, lp56=0.1825))
    assert fit.reason == "MP5 length 0.1825 um is off the 0.005 um grid"


@pytest.mark.parametrize("key, one, two, snapped", [
    ("wp78", 0.92,  0.925, 0.93),
    ("wn1",  1.51,  1.515, 1.52),
    ("wno",  1.635, 1.64,  1.64),
])
def test_finger_count_from_the_band(key, one, two, snapped):
    index = [width for _, _, width, _ in drawable.DEVICES].index(key)
    assert drawable.row(dict(SMALL, **{key: one})).devices[index].nf == 1
    assert drawable.row(dict(SMALL, **{key: two})).devices[index].nf == 2
    assert drawable.snap_widths(dict(SMALL, **{key: two}))[key] == snapped


@pytest.mark.parametrize("key, least, under, reason", [
    ("wp78", 0.47, 0.465, "MP7 finger width 0.465 um is under 0.47 um"),
    ("wno",  0.42, 0.415, "MNO finger width 0.415 um is under 0.42 um"),
])
def test_least_finger_width(key, least, under, reason):
    assert drawable.admits(dict(SMALL, **{key: least}))
    assert drawable.row(dict(SMALL, **{key: under})).reason == reason


def test_off_grid_width_is_refused_and_snapped():
    sizes = dict(SMALL, wn2=3.025)
    fit = drawable.row(sizes)
    assert not fit.admitted
    assert fit.reason == "MN2 width 3.025 um is not 3 fingers of 1.01 um"

    snapped = drawable.snap_widths(sizes)
    assert snapped == dict(sizes, wn2=3.03)
    assert drawable.admits(snapped)


def test_snap_widths_is_idempotent():
    for width in [0.42, 0.925, 1.515, 3.025, 3.685, 4.725, 11.997]:
        sizes = {key: (width if key.startswith("w") else value) for key, value in SMALL.items()}
        once = drawable.snap_widths(sizes)
        assert drawable.snap_widths(once) == once
        assert "fingers of" not in drawable.row(once).reason

    # one finger fewer after the first rounding
    assert drawable.snap_widths(dict(SMALL, wpo=3.685))["wpo"] == 3.68


@pytest.mark.parametrize("change", [
    {"lpo": None},
    {"wn1": math.nan},
    {"lp34": math.inf},
    {"wp56": 0.0},
    {"ln2": "wide"},
])
def test_missing_or_garbled_size_fails(change):
    sizes = dict(SMALL)
    for key, value in change.items():
        if value is None:
            del sizes[key]
        else:
            sizes[key] = value
    with pytest.raises(drawable.DrawError):
        drawable.row(sizes)
    with pytest.raises(drawable.DrawError):
        drawable.snap_widths(sizes)


@pytest.mark.parametrize("key, value, expected", [
    ("lp56", 0.15, -0.03), ("lp56", 0.18, None), ("wp78", 0.465, -0.005),
])
def test_shortfall_names_the_shortest_size(key, value, expected):
    sizes = dict(SMALL, **{key: value})
    found = drawable.shortfall(sizes)
    if expected is None:
        assert found >= 0
    else:
        assert found == pytest.approx(expected, abs=1e-9)


def test_multi_finger_nmos_takes_its_gates_along_the_contact_row():
    """MN2 of two 1.5 um fingers: its bar spans 2 x 0.5 + 0.33 um, wider than its 0.76 um pad."""
    short = drawable.row(dict(SMALL, wn2=3.0, ln2=0.18))
    long = drawable.row(dict(SMALL, wn2=3.0, ln2=0.5))
    assert short.devices[1].footprint_um == pytest.approx(0.76)
    assert long.devices[1].footprint_um == pytest.approx(2 * 0.5 + 0.33)
    assert long.need_um - short.need_um == pytest.approx(1.33 - 0.76)



def test_narrow_fingers_take_side_by_side_columns():
    """Every PMOS one 0.47 um finger, MP1-MP4 1.0 um and MP5-MP8 0.5 um long: each column is
    0.70 um, so the row needs 26.48 um and is refused."""
    sizes = dict(SMALL, wp12=0.47, wp34=0.47, wp56=0.47, wp78=0.47, wpo=0.47, wn1=0.42,
                 wn2=0.42, lp12=1.0, lp34=1.0, lp56=0.5, lp78=0.5)
    pmos = 4 * (1.0 + 1.4) + 4 * (0.5 + 1.4) + (0.18 + 1.4) + 8 * 0.30
    need = pmos + 0.30 + 2 * 0.46 + 3 * (0.76 + 0.60)
    fit = drawable.row(sizes)
    assert fit.need_um == pytest.approx(need) == pytest.approx(26.48)
    assert not fit.admitted
